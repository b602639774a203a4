# ------------------------------------------------------------------------------
# compare.tcl   Netgen comparison of leaf schematics against a revision
# ------------------------------------------------------------------------------
#
# usage: tclsh scripts/compare.tcl REVISION [--against REVISION] CELL ...
# Without --against the second netlist is the working schematic's.

namespace eval compare {}

# Verdict of one netgen run from its console output and comparison log, as
# {verdict DEVICES1 DEVICES2 NETS1 NETS2}. Output without both count lines
# or without a final result is an error, never a match.
proc compare::verdict {text} {
    if {![regexp {Circuit 1 contains (\d+) devices, Circuit 2 contains (\d+) devices} $text -> devices1 devices2]} {
        error "compare: no device counts in the netgen output"
    }
    if {![regexp {Circuit 1 contains (\d+) nets,\s*Circuit 2 contains (\d+) nets} $text -> nets1 nets2]} {
        error "compare: no net counts in the netgen output"
    }
    if {![regexp {Final result:} $text]} {
        error "compare: no final result in the netgen output"
    }

    set verdict "netlists match uniquely"
    if {![regexp {Final result:\s*Circuits match uniquely\.} $text]
            || ![regexp {Netlists match uniquely\.} $text]
            || [regexp -nocase {property errors|do not match|failed pin matching|mismatch} $text]
            || $devices1 != $devices2 || $nets1 != $nets2 || $devices1 == 0} {
        set verdict "mismatch"
    }
    return [list $verdict $devices1 $devices2 $nets1 $nets2]
}

proc compare::text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Netlist one schematic with an rc file into folder/CELL.spice
proc compare::netlist {rcfile schematic folder cell} {
    set netlist [file join $folder $cell.spice]
    file delete -force $netlist
    if {[catch {exec xschem -n -s -q -x --rcfile $rcfile --netlist_path $folder \
            --netlist_filename $cell.spice $schematic 2>@1} output]} {
        error "xschem failed on $schematic: $output"
    }
    if {![file exists $netlist]} {
        error "xschem wrote no netlist for $schematic"
    }
    if {![regexp -line "^\\.subckt $cell " [compare::text $netlist]]} {
        error "$netlist has no subcircuit $cell"
    }
    return $netlist
}

# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

if {[file normalize [info script]] ne [file normalize $::argv0]} {
    return
}

set usage "usage: tclsh scripts/compare.tcl REVISION \[--against REVISION\] CELL ..."
set against ""
if {[lindex $argv 1] eq "--against"} {
    set against [lindex $argv 2]
    set argv [lreplace $argv 1 2]
}
if {[llength $argv] < 2 || [string match -* [lindex $argv 1]]} {
    puts stderr $usage
    exit 2
}
set revision [lindex $argv 0]
set cells [lrange $argv 1 end]
set root [file dirname [file dirname [file normalize [info script]]]]

foreach tool {git xschem netgen} {
    if {[auto_execok $tool] eq ""} {
        puts stderr "compare: no $tool on PATH"
        exit 2
    }
}
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
    puts stderr "compare: PDK_ROOT is not set"
    exit 2
}
set setup [file join $env(PDK_ROOT) sky130A libs.tech netgen sky130A_setup.tcl]
if {![file readable $setup]} {
    puts stderr "compare: no netgen setup $setup"
    exit 2
}
proc commit_of {root revision} {
    if {[catch {exec git -C $root rev-parse --short --verify --quiet $revision^{commit}} commit]} {
        puts stderr "compare: '$revision' is no revision"
        exit 2
    }
    return $commit
}
set commit [commit_of $root $revision]
if {$against ne ""} {
    set against_commit [commit_of $root $against]
}

# xschem exits 1 without a netlist when HOME has no .xschem folder
if {![info exists env(HOME)] || $env(HOME) eq ""} {
    puts stderr "compare: HOME is not set"
    exit 2
}
file mkdir [file join $env(HOME) .xschem]

# The rc file is copied beside the old schematic, so that its library path
# finds the old symbol and not the one in xschem/.
set base [file join $root build compare]
set old [file join $base $commit]
set new [file join $base [expr {$against eq "" ? "work" : "$against_commit"}]]
file delete -force $old $new
file mkdir $old $new
file copy [file join $root xschem xschemrc] [file join $old xschemrc]
if {$against ne ""} {
    file copy [file join $root xschem xschemrc] [file join $new xschemrc]
}

# The schematic and symbol of a cell at a revision, into a folder
proc checkout {root commit revision folder cell} {
    foreach extension {sch sym} {
        if {[catch {exec git -C $root show $commit:xschem/$cell.$extension > [file join $folder $cell.$extension]} message]} {
            error "no xschem/$cell.$extension at $revision: $message"
        }
    }
}

set failed 0
foreach cell $cells {
    if {[catch {
        checkout $root $commit $revision $old $cell
        if {$against eq ""} {
            set rcfile [file join $root xschem xschemrc]
            set schematic [file join $root xschem $cell.sch]
            if {![file exists $schematic]} {
                error "no schematic $schematic"
            }
        } else {
            checkout $root $against_commit $against $new $cell
            set rcfile [file join $new xschemrc]
            set schematic [file join $new $cell.sch]
        }
        set before [compare::netlist [file join $old xschemrc] [file join $old $cell.sch] $old $cell]
        set after [compare::netlist $rcfile $schematic $new $cell]

        set log [file join $base $cell.lvs]
        set console [file join $base $cell.out]
        file delete -force $log $console
        if {[catch {exec netgen -batch lvs "$before $cell" "$after $cell" $setup $log > $console 2>@1} message]} {
            error "netgen failed: $message"
        }
        if {![file exists $log]} {
            error "netgen wrote no comparison log"
        }
        compare::verdict "[compare::text $console]\n[compare::text $log]"
    } result]} {
        puts [format "%-12s failed: %s" $cell $result]
        incr failed
        continue
    }

    lassign $result verdict devices1 devices2 nets1 nets2
    puts [format "%-12s %-24s devices %3d / %-3d  nets %3d / %d" \
        $cell $verdict $devices1 $devices2 $nets1 $nets2]
    if {$verdict ne "netlists match uniquely"} {
        incr failed
    }
}
exit [expr {$failed > 0}]
