# ------------------------------------------------------------------------------
# sim.tcl   One bench at one corner, with its table
# ------------------------------------------------------------------------------
#
# usage: tclsh scripts/sim.tcl CONFIG BENCH CORNER

if {[llength $argv] != 3} {
    puts stderr "usage: tclsh scripts/sim.tcl CONFIG BENCH CORNER"
    exit 2
}
lassign $argv config bench corner

# names from the configuration and its limits, before anything runs
proc text {path} {
    if {![file readable $path]} {
        puts stderr "sim: no configuration $path"
        exit 2
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}
set benches {}
foreach {- name} [regexp -all -inline {\[\[bench\]\]\s*name\s*=\s*"(\w+)"} [text $config]] {
    lappend benches $name
}
set corners {}
set limits [file join [file dirname $config] geoquad.limits.toml]
foreach {- name} [regexp -all -inline {\[\[corner\]\]\s*name\s*=\s*"(\w+)"} [text $limits]] {
    lappend corners $name
}
if {$bench ni $benches} {
    puts stderr "sim: unknown bench '$bench'; benches: [join $benches {, }]"
    exit 2
}
if {$corner ni $corners} {
    puts stderr "sim: unknown corner '$corner'; corners: [join $corners {, }]"
    exit 2
}
foreach cell {gq_bias gq_vco gq_inject gq_ppf gq_selector gq_outamp gq_detector} {
    if {![file exists build/xschem/$cell.spice]} {
        puts stderr "sim: missing netlist build/xschem/$cell.spice; run make netlists"
        exit 2
    }
}

set status [catch {exec signoff sim $config $bench --corner $corner >@ stdout 2>@ stderr}]
set table [file join build signoff geoquad.sim.$bench spec table.md]
if {[file exists $table]} {
    set handle [open $table]
    puts "\nSchematic, corner $corner, bench $bench:\n[read $handle]"
    close $handle
}
exit $status
