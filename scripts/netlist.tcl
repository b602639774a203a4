# ------------------------------------------------------------------------------
# netlist.tcl   Leaf schematics to SPICE subcircuits
# ------------------------------------------------------------------------------
#
# usage: tclsh scripts/netlist.tcl OUTDIR CELL ...

set root [file dirname [file dirname [file normalize [info script]]]]

if {[llength $argv] < 2} {
    puts stderr "usage: tclsh scripts/netlist.tcl OUTDIR CELL ..."
    exit 2
}
set outdir [file normalize [lindex $argv 0]]
file mkdir $outdir

# xschem exits 1 without a netlist when HOME has no .xschem folder
if {![info exists env(HOME)] || $env(HOME) eq ""} {
    puts stderr "netlist: HOME is not set"
    exit 2
}
file mkdir [file join $env(HOME) .xschem]

set failed 0
foreach cell [lrange $argv 1 end] {
    set schematic [file join $root xschem $cell.sch]
    set netlist [file join $outdir $cell.spice]
    if {![file exists $schematic]} {
        puts stderr "netlist: no schematic $schematic"
        incr failed
        continue
    }
    file delete -force $netlist
    if {[catch {exec xschem -n -s -q -x --rcfile [file join $root xschem xschemrc] \
            --netlist_path $outdir --netlist_filename $cell.spice $schematic 2>@1} output]} {
        puts stderr "netlist: xschem failed on $cell\n$output"
        incr failed
        continue
    }

    # a netlist without its subcircuit line or with unconnected pins is no netlist
    set handle [open $netlist]
    set text [read $handle]
    close $handle
    if {![regexp -line "^\\.subckt $cell " $text]} {
        puts stderr "netlist: $netlist has no subcircuit $cell"
        incr failed
    } elseif {[regexp -nocase {\mnet\d+\M|\*\*FLOATING} $text]} {
        puts stderr "netlist: $cell has an unnamed or floating net"
        incr failed
    } else {
        puts "netlist: $cell"
    }
}
exit [expr {$failed > 0}]
