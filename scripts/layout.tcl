# ------------------------------------------------------------------------------
# layout.tcl   Drawn cells from their Magic scripts
# ------------------------------------------------------------------------------
#
# usage: tclsh scripts/layout.tcl CELL ...

set root [file dirname [file dirname [file normalize [info script]]]]

if {[llength $argv] < 1} {
    puts stderr "usage: tclsh scripts/layout.tcl CELL ..."
    exit 2
}
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
    puts stderr "layout: PDK_ROOT is not set"
    exit 2
}
set rcfile [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
set folder [file join $root build layout]
file mkdir $folder

set failed 0
foreach cell $argv {
    set script [file join $root layout $cell.tcl]
    set gds [file join $folder $cell.gds]
    set log [file join $folder $cell.log]
    if {![file exists $script]} {
        puts stderr "layout: no script $script"
        incr failed
        continue
    }

    # a GDS left from an earlier run must not pass for this one
    file delete -force $gds
    cd $root
    if {[catch {exec magic -dnull -noconsole -rcfile $rcfile $script << "quit -noprompt\n" >& $log}]} {
        puts stderr "layout: magic failed on $cell, see $log"
        incr failed
        continue
    }
    if {![file exists $gds] || [file size $gds] == 0} {
        puts stderr "layout: magic wrote no $gds, see $log"
        incr failed
        continue
    }
    puts "layout: $cell"
}
exit [expr {$failed > 0}]
