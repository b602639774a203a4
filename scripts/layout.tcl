# ------------------------------------------------------------------------------
# layout.tcl   Drawn cells from their Magic scripts into GDS
# ------------------------------------------------------------------------------
#
# usage: tclsh scripts/layout.tcl OUTDIR CELL ...

set root [file dirname [file dirname [file normalize [info script]]]]

if {[llength $argv] < 2} {
    puts stderr "usage: tclsh scripts/layout.tcl OUTDIR CELL ..."
    exit 2
}
if {![info exists env(PDK_ROOT)]} {
    puts stderr "layout: PDK_ROOT is not set"
    exit 2
}
set outdir [file normalize [lindex $argv 0]]
file mkdir $outdir
set env(GQ_LAYOUT_DIR) $outdir
set rcfile [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]

# Magic runs in OUTDIR, where it may leave files of its own
cd $outdir
set failed 0
foreach cell [lrange $argv 1 end] {
    set script [file join $root layout $cell.tcl]
    set gds [file join $outdir $cell.gds]
    set log [file join $outdir $cell.log]
    file delete -force $gds
    catch {exec magic -dnull -noconsole -rcfile $rcfile $script << "quit -noprompt\n" > $log 2>@1}
    if {![file exists $gds]} {
        puts stderr "layout: no $gds from $script, see $log"
        incr failed
        continue
    }
    puts "layout: $cell"
}
exit [expr {$failed > 0}]
