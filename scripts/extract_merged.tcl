# ------------------------------------------------------------------------------
# extract_merged.tcl   Extracted netlist with parallel devices merged
# ------------------------------------------------------------------------------
#
# usage: tclsh scripts/extract_merged.tcl CELL
# Reads build/layout/CELL.gds and writes build/layout/CELL.spice, with the
# port order of build/xschem/CELL.spice.

set root [file dirname [file dirname [file normalize [info script]]]]

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh scripts/extract_merged.tcl CELL"
    exit 2
}
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
    puts stderr "extract_merged: PDK_ROOT is not set"
    exit 2
}
set cell      [lindex $argv 0]
set folder    [file join $root build layout]
set gds       [file join $folder $cell.gds]
set schematic [file join $root build xschem $cell.spice]
set output    [file join $folder $cell.spice]
set work      [file join $folder $cell.extract]
set rcfile    [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]

foreach path [list $gds $schematic] {
    if {![file exists $path]} {
        puts stderr "extract_merged: no $path"
        exit 1
    }
}

# ------------------------------------------------------------------------------
# Magic: flatten, extract capacitance, one line per finger
# ------------------------------------------------------------------------------

file delete -force $work $output
file mkdir $work
set handle [open [file join $work extract.tcl] w]
puts $handle [join [list \
    "crashbackups stop" \
    "drc off" \
    "gds read [list $gds]" \
    "load $cell" \
    "select top cell" \
    "flatten ${cell}_flat" \
    "load ${cell}_flat" \
    "select top cell" \
    "extract do local" \
    "extract no resistance" \
    "extract all" \
    "ext2spice lvs" \
    "ext2spice cthresh 0" \
    "ext2spice -o flat.spice" \
    "quit -noprompt"] "\n"]
close $handle

cd $work
if {[catch {exec magic -dnull -noconsole -rcfile $rcfile extract.tcl < /dev/null >& extract.log}] \
        || ![file exists flat.spice]} {
    puts stderr "extract_merged: magic failed on $cell, see [file join $work extract.log]"
    exit 1
}

# ------------------------------------------------------------------------------
# Netlist lines
# ------------------------------------------------------------------------------

# SPICE lines with continuations joined and comments dropped
proc spice_lines {path} {
    set handle [open $path]
    set lines {}
    foreach line [split [read $handle] "\n"] {
        set line [string trim [lindex [split $line {$}] 0]]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+" && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    close $handle
    return $lines
}

set ports {}
foreach line [spice_lines $schematic] {
    if {[string tolower [lindex $line 0]] eq ".subckt" && [lindex $line 1] eq $cell} {
        set ports [lrange $line 2 end]
    }
}
if {![llength $ports]} {
    puts stderr "extract_merged: no .subckt $cell in $schematic"
    exit 1
}

# ------------------------------------------------------------------------------
# Parallel devices
# ------------------------------------------------------------------------------

# Devices of one model, nodes and size become one line with m. A MOS
# finger's drain and source are put in a fixed order, its areas with them,
# and the areas are averaged, so that the total junction is kept.
set areas      {ad as pd ps}
set groups     [dict create]
set order      {}
set capacitors {}
set nets       {}
foreach line [spice_lines flat.spice] {
    set kind [string toupper [string index $line 0]]
    if {$kind eq "C"} {
        lappend capacitors [lrange $line 1 3]
        lappend nets {*}[lrange $line 1 2]
        continue
    }
    if {$kind ne "X"} {
        continue
    }
    set first [lsearch -regexp $line {=}]
    if {$first < 0} {
        set first [llength $line]
    }
    set model [lindex $line [expr {$first - 1}]]
    set nodes [lrange $line 1 [expr {$first - 2}]]
    set values [dict create]
    foreach pair [lrange $line $first end] {
        lassign [split $pair =] key value
        dict set values [string tolower $key] $value
    }
    set count 1
    if {[dict exists $values m]} {
        set count [dict get $values m]
        dict unset values m
    }
    if {[llength $nodes] == 4 && [lindex $nodes 0] > [lindex $nodes 2]} {
        set nodes [list [lindex $nodes 2] [lindex $nodes 1] [lindex $nodes 0] [lindex $nodes 3]]
        foreach {a b} {ad as pd ps} {
            if {[dict exists $values $a] && [dict exists $values $b]} {
                set swap [dict get $values $a]
                dict set values $a [dict get $values $b]
                dict set values $b $swap
            }
        }
    }
    lappend nets {*}$nodes
    set size {}
    dict for {key value} $values {
        if {$key ni $areas} {
            lappend size $key=$value
        }
    }
    set key [list $model $nodes [lsort $size]]
    if {![dict exists $groups $key]} {
        lappend order $key
        dict set groups $key [dict create count 0 ad 0.0 as 0.0 pd 0.0 ps 0.0]
    }
    set group [dict get $groups $key]
    dict set group count [expr {[dict get $group count] + $count}]
    foreach area $areas {
        if {[dict exists $values $area]} {
            dict set group $area [expr {[dict get $group $area] + $count * [dict get $values $area]}]
        }
    }
    dict set groups $key $group
}

foreach port $ports {
    if {$port ni $nets} {
        puts stderr "extract_merged: port $port of $cell is on no device or capacitor"
        exit 1
    }
}

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

set handle [open $output w]
puts $handle "* $cell, extracted by Magic, parallel devices merged"
puts $handle ".subckt $cell $ports"
set index 0
foreach key $order {
    lassign $key model nodes size
    set group [dict get $groups $key]
    set count [dict get $group count]
    set line "X$index $nodes $model [join $size]"
    foreach area $areas {
        if {[dict get $group $area] > 0} {
            append line [format " %s=%.6g" $area [expr {[dict get $group $area] / $count}]]
        }
    }
    puts $handle "$line m=$count"
    incr index
}
set index 0
foreach capacitor $capacitors {
    puts $handle "C$index $capacitor"
    incr index
}
puts $handle ".ends $cell"
close $handle

puts "extract_merged: $cell, [llength $order] devices, [llength $capacitors] capacitors"
