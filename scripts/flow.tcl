# ------------------------------------------------------------------------------
# flow.tcl   Stock OpenROAD flow of the test sequencer, with its checks
# ------------------------------------------------------------------------------
#
# usage: tclsh scripts/flow.tcl
# The flow runs in build/flow, which is emptied first.

namespace eval flow {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

proc flow::text {path} {
    if {![file readable $path]} {
        error "flow: no report $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# ------------------------------------------------------------------------------
# Report parsing
# ------------------------------------------------------------------------------

# Worst slack of a report_checks report, over every path group in it
proc flow::slack {text} {
    if {[regexp -line {^\s*No paths found\.\s*$} $text]} {
        error "flow: no constrained path in the timing report"
    }
    set startpoints [regexp -all -line {^\s*Startpoint:} $text]
    set slacks {}
    foreach line [regexp -all -inline -line {^.*\mslack\M.*$} $text] {
        if {![regexp {^\s*(-?[0-9]+(?:\.[0-9]+)?)\s+slack \((?:MET|VIOLATED)\)\s*$} $line -> value]} {
            error "flow: garbled slack line '[string trim $line]'"
        }
        lappend slacks $value
    }
    if {[llength $slacks] == 0} {
        error "flow: no slack in the timing report"
    }
    if {[llength $slacks] != $startpoints} {
        error "flow: [llength $slacks] slacks for $startpoints paths in the timing report"
    }
    return [tcl::mathfunc::min {*}$slacks]
}

# Violations left by the detailed router, from its log and its DRC report. The
# log must show the routing finished, and the larger of the two counts is kept.
proc flow::drc_count {log report} {
    if {![regexp -line {^\[INFO DRT-0198\] Complete detail routing\.} $log]} {
        error "flow: detailed routing did not finish"
    }
    set counts [regexp -all -inline -line {^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$} $log]
    if {[llength $counts] == 0} {
        error "flow: no violation count in the routing log"
    }
    set logged [lindex $counts end]

    set listed [regexp -all -line {^\s*violation type:} $report]
    if {$listed == 0 && [string trim $report] ne ""} {
        error "flow: garbled DRC report"
    }
    return [expr {max($logged, $listed)}]
}

# Antenna nets and unrouted nets from the log of one check session
proc flow::antenna_count {log} {
    set counts [regexp -all -inline -line {^\[INFO ANT-0002\] Found (\d+) net violations\.\s*$} $log]
    if {[llength $counts] != 2} {
        error "flow: expected one antenna net count, found [expr {[llength $counts] / 2}]"
    }
    return [lindex $counts 1]
}

proc flow::unrouted_count {log} {
    set counts [regexp -all -inline -line {^unrouted nets (\d+) of (\d+)\s*$} $log]
    if {[llength $counts] != 3} {
        error "flow: expected one unrouted net count, found [expr {[llength $counts] / 3}]"
    }
    lassign $counts - unrouted total
    if {$total == 0} {
        error "flow: the final database has no signal nets"
    }
    return $unrouted
}

# Figures from the reports of every corner, as a name and value list. Each
# corner is a dict with setup, hold and log texts; drc is the router's count.
proc flow::figures {corners drc} {
    if {[llength $corners] == 0} {
        error "flow: no corner was checked"
    }
    set setup {}
    set hold {}
    set antennas {}
    set unrouted {}
    foreach corner $corners {
        lappend setup [slack [dict get $corner setup]]
        lappend hold [slack [dict get $corner hold]]
        lappend antennas [antenna_count [dict get $corner log]]
        lappend unrouted [unrouted_count [dict get $corner log]]
    }
    set violations [expr {$drc + [tcl::mathfunc::max {*}$antennas] + [tcl::mathfunc::max {*}$unrouted]}]
    return [list \
        setup_slack_ns [tcl::mathfunc::min {*}$setup] \
        hold_slack_ns  [tcl::mathfunc::min {*}$hold] \
        violations     $violations]
}

# ------------------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------------------

# Settings of the flow as it resolves them, as a dict
proc flow::settings {work names} {
    variable root
    set arguments [list make -s -f $::env(FLOW_HOME)/Makefile \
        DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$work]
    foreach name $names {
        lappend arguments print-$name
    }
    if {[catch {exec {*}$arguments 2>@1} output]} {
        error "flow: make could not read the settings: $output"
    }
    set settings {}
    foreach name $names {
        if {![regexp -line "^$name: (.*)\$" $output -> value] || [string trim $value] eq ""} {
            error "flow: setting $name is empty"
        }
        dict set settings $name [string trim $value]
    }
    return $settings
}

proc flow::run {work} {
    variable root
    set log [file join $work make.log]
    set status [catch {exec /usr/bin/time -f "flow time: wall %e s, user %U s, system %S s" \
        make -f $::env(FLOW_HOME)/Makefile DESIGN_CONFIG=[file join $root flow config.mk] \
        WORK_HOME=$work >& $log} output]
    set lines [split [string trim [text $log]] "\n"]
    puts stderr [lindex $lines end]
    if {$status} {
        error "flow: the flow failed (log $log): [lindex $lines end-1]"
    }
}

# OpenROAD session on the final database with one Liberty corner
set flow::session {
cd $::env(CHECK_FOLDER)
read_db $::env(CHECK_ODB)
foreach lib $::env(CHECK_LIBS) {
    read_liberty $lib
}
read_sdc $::env(CHECK_SDC)
set_propagated_clock [all_clocks]

# parasitics
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(CHECK_RCX)
write_spef $::env(CHECK_CORNER).spef
read_spef $::env(CHECK_CORNER).spef

# slack, antennas, unrouted nets
report_checks -path_delay max -format full_clock_expanded -digits 4 > $::env(CHECK_CORNER)_setup.rpt
report_checks -path_delay min -format full_clock_expanded -digits 4 > $::env(CHECK_CORNER)_hold.rpt
check_antennas -report_file $::env(CHECK_CORNER)_antennas.rpt

set total 0
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
    if {[$net getSigType] in {POWER GROUND}} {
        continue
    }
    if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} {
        continue
    }
    incr total
    if {[$net getWire] eq "NULL"} {
        incr unrouted
    }
}
puts "unrouted nets $unrouted of $total"
}

proc flow::check {folder corner settings} {
    variable root
    variable session
    set script [file join $folder check.tcl]
    set handle [open $script w]
    puts -nonewline $handle $session
    close $handle

    set log [file join $folder $corner.log]
    set environment [list \
        CHECK_FOLDER=$folder \
        CHECK_CORNER=$corner \
        CHECK_ODB=[file join [dict get $settings RESULTS_DIR] 6_final.odb] \
        CHECK_LIBS=[dict get $settings [string toupper $corner]_LIB_FILES] \
        CHECK_SDC=[file join $root flow constraint.sdc] \
        CHECK_RCX=[dict get $settings RCX_RULES]]
    if {[catch {exec env {*}$environment openroad -no_init -no_splash -exit $script >& $log}]} {
        error "flow: OpenROAD check at $corner failed (log $log)"
    }
    return [dict create \
        setup [text [file join $folder ${corner}_setup.rpt]] \
        hold  [text [file join $folder ${corner}_hold.rpt]] \
        log   [text $log]]
}

# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

if {[file normalize [info script]] ne [file normalize $::argv0]} {
    return
}

proc main {} {
    foreach name {FLOW_HOME PDK_ROOT} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "flow: $name is not set"
        }
    }
    foreach tool {make yosys openroad klayout /usr/bin/time} {
        if {[auto_execok $tool] eq ""} {
            error "flow: no $tool on PATH"
        }
    }

    set work [file join $flow::root build flow]
    file delete -force $work
    file mkdir $work
    set settings [flow::settings $work {CORNERS SLOW_LIB_FILES FAST_LIB_FILES RCX_RULES RESULTS_DIR REPORTS_DIR LOG_DIR}]
    foreach corner [dict get $settings CORNERS] {
        foreach lib [dict get $settings [string toupper $corner]_LIB_FILES] {
            if {![file readable $lib]} {
                error "flow: no Liberty $lib"
            }
        }
    }

    flow::run $work
    if {![file exists [file join [dict get $settings RESULTS_DIR] 6_final.odb]]} {
        error "flow: no routed database 6_final.odb"
    }

    # router violations, then one session for each corner
    set drc [flow::drc_count \
        [flow::text [file join [dict get $settings LOG_DIR] 5_2_route.log]] \
        [flow::text [file join [dict get $settings REPORTS_DIR] 5_route_drc.rpt]]]
    set folder [file join $work check]
    file mkdir $folder
    set corners {}
    foreach corner [dict get $settings CORNERS] {
        lappend corners [flow::check $folder $corner $settings]
    }
    return [flow::figures $corners $drc]
}

if {[catch main figures]} {
    puts stderr $figures
    exit 1
}
foreach {name value} $figures {
    puts "$name = $value"
}
exit 0
