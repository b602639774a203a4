# ------------------------------------------------------------------------------
# cputime.tcl   Simulation time of each bench in a signoff run
# ------------------------------------------------------------------------------
#
# usage: tclsh scripts/cputime.tcl RUN_FOLDER
# Each run folder's time is taken from its deck's write to its log's last
# write (a command bench's, from its command line's); every ngspice run is one
# thread, so this is its CPU time when the machine is not oversubscribed.

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh scripts/cputime.tcl RUN_FOLDER"
    exit 2
}
set spec [file join [lindex $argv 0] spec]
if {![file isdirectory $spec]} {
    puts stderr "cputime: no folder $spec"
    exit 1
}

set total 0
puts "| Bench | Runs | Minutes |"
puts "|---|---|---|"
foreach bench [lsort [glob -nocomplain -type d -directory $spec *]] {
    set runs 0
    set seconds 0
    foreach run [glob -nocomplain -type d -directory $bench *] {
        set deck [file join $run run.sp]
        set log [file join $run run.log]
        if {![file exists $deck]} {
            # a command bench: from its command line's write to its log's
            set deck [file join $run command.log.cmd]
            set log [file join $run command.log]
        }
        if {[file exists $deck] && [file exists $log]} {
            incr runs
            incr seconds [expr {[file mtime $log] - [file mtime $deck]}]
        }
    }
    set total [expr {$total + $seconds}]
    puts [format "| %s | %d | %.1f |" [file tail $bench] $runs [expr {$seconds / 60.0}]]
}
puts [format "| all | | %.1f |" [expr {$total / 60.0}]]
