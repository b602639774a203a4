# ------------------------------------------------------------------------------
# test_logic.tcl   Sequencer testbench and flow report parsing
# ------------------------------------------------------------------------------

source [file join $root scripts logic.tcl]
source [file join $root scripts flow.tcl]

proc case_text {name} {
    global root
    return [flow::text [file join $root tests cases $name]]
}

# The paths of a report_checks report, in reverse order
proc reversed_paths {text} {
    set paths {}
    foreach start [lreverse [regexp -all -indices -inline -line {^Startpoint:} $text]] {
        set first [lindex $start 0]
        lappend paths [string range $text $first end]
        set text [string range $text 0 [expr {$first - 1}]]
    }
    return [join $paths ""]
}

# Exit status and output of a script run with a PATH
proc run_script {script path} {
    global root
    set command [list env PATH=$path SIGNOFF_DIR=[file join $root build tests logic main] \
        [info nameofexecutable] [file join $root scripts $script]]
    if {[catch {exec {*}$command 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "$script did not run: $output"
        }
        return [list [lindex $code 2] $output]
    }
    return [list 0 $output]
}

proc corner {setup hold log} {
    return [dict create setup [case_text $setup] hold [case_text $hold] log $log]
}

# ------------------------------------------------------------------------------
# Reset test
# ------------------------------------------------------------------------------

test logic_unknown_outputs_known {
    near [logic::unknown_outputs [case_text logic_reset.txt]] 5 0
    near [logic::unknown_outputs [string map {"outputs 5" "outputs 0"} [case_text logic_reset.txt]]] 0 0
}

test logic_unknown_outputs_refused {
    set text [case_text logic_reset.txt]
    fails {logic::unknown_outputs ""} "*expected one reset summary line, found 0*"
    fails {logic::unknown_outputs "$text$text"} "*expected one reset summary line, found 2*"
    fails {logic::unknown_outputs [string map {"outputs 5" "outputs x"} $text]} "*garbled*"
    fails {logic::unknown_outputs [string map {"samples 50" "samples"} $text]} "*garbled*"
    fails {logic::unknown_outputs [string map {"cases 32" "cases 0"} $text]} "*checked nothing*"
    fails {logic::unknown_outputs [string map {"samples 50" "samples 0"} $text]} "*checked nothing*"
    fails {logic::unknown_outputs [string map {"outputs 5" "outputs 97"} $text]} "*more outputs*"
}

test logic_failures_known {
    set text "FAIL at 71.00 ns: strobe 0 after edge 6\nFAIL at 81.00 ns: strobe 1 after edge 7\nsequencer: checks 232 failures 2\n"
    near [logic::failures $text] 2 0
    near [logic::failures "readback at 0.610 V\nsequencer: checks 232 failures 0\n"] 0 0
}

test logic_failures_refused {
    fails {logic::failures ""} "*expected one sequencer summary line, found 0*"
    fails {logic::failures "sequencer: checks 10 failures 0\nsequencer: checks 10 failures 0"} "*found 2*"
    fails {logic::failures "sequencer: checks 10 failures many"} "*garbled*"
    fails {logic::failures "sequencer: checks 0 failures 0"} "*checked nothing*"
    fails {logic::failures "FAIL at 1 ns: code\nsequencer: checks 10 failures 0"} "*disagrees*"
}

test logic_simulation_failures {
    set folder [file join $root build tests logic]
    file mkdir $folder
    fails {logic::simulate $folder logic_broken tests/cases/logic_broken.sv} "*iverilog failed on logic_broken*"
    fails {logic::simulate $folder logic_fatal tests/cases/logic_fatal.sv} "*vvp failed on logic_fatal*"
    fails {logic::simulate $folder logic_no_finish tests/cases/logic_no_finish.sv} "*did not reach*"
    fails {logic::simulate $folder logic_missing tests/cases/logic_missing.sv} "*no source*"
}

test logic_script_without_tools {
    lassign [run_script logic.tcl /nonexistent] status output
    near $status 1 0
    if {[string match "*unknown_outputs =*" $output]} {
        error "figure printed: $output"
    }
}

# ------------------------------------------------------------------------------
# Slack
# ------------------------------------------------------------------------------

test flow_slack_known {
    near [flow::slack [case_text flow_setup.rpt]] 3.8964 1e-9
    near [flow::slack [case_text flow_hold.rpt]] 0.1572 1e-9
    near [flow::slack [case_text flow_hold_violated.rpt]] -0.1028 1e-9
}

test flow_slack_worst_both_orders {
    set setup [case_text flow_setup.rpt]
    near [flow::slack [reversed_paths $setup]] 3.8964 1e-9
    set hold "[case_text flow_hold.rpt][case_text flow_hold_violated.rpt]"
    near [flow::slack $hold] -0.1028 1e-9
    near [flow::slack [reversed_paths $hold]] -0.1028 1e-9
}

test flow_slack_refused {
    set text [case_text flow_setup.rpt]
    fails {flow::slack ""} "*no slack*"
    fails {flow::slack "No paths found.\n"} "*no constrained path*"
    fails {flow::slack [string map {"3.8964   slack" "nan   slack"} $text]} "*garbled slack*"
    fails {flow::slack [string map {"3.8964   slack (MET)" "slack (MET)"} $text]} "*garbled slack*"
    fails {flow::slack [string map {"3.8964   slack (MET)" ""} $text]} "*2 slacks for 3 paths*"
}

# ------------------------------------------------------------------------------
# Violations
# ------------------------------------------------------------------------------

test flow_drc_known {
    set log [case_text flow_route.txt]
    set report [case_text flow_route_drc.rpt]
    near [flow::drc_count $log $report] 2 0
    near [flow::drc_count [string map {"violations = 2." "violations = 0."} $log] ""] 0 0
    near [flow::drc_count [string map {"violations = 2." "violations = 0."} $log] $report] 2 0
    near [flow::drc_count [string map {"violations = 2." "violations = 6."} $log] $report] 6 0
}

test flow_drc_refused {
    set log [case_text flow_route.txt]
    fails {flow::drc_count "" ""} "*did not finish*"
    fails {flow::drc_count [string map {"Complete detail routing" "Start detail routing"} $log] ""} "*did not finish*"
    fails {flow::drc_count [regsub -all -line {^\[INFO DRT-0199\].*$} $log ""] ""} "*no violation count*"
    fails {flow::drc_count $log "bbox on met1\n"} "*garbled DRC report*"
    fails {flow::text [file join $root tests cases no_such_report.rpt]} "*no report*"
}

test flow_antenna_unrouted_known {
    set log [case_text flow_check.txt]
    near [flow::antenna_count $log] 3 0
    near [flow::unrouted_count $log] 4 0
}

test flow_antenna_unrouted_refused {
    set log [case_text flow_check.txt]
    fails {flow::antenna_count ""} "*found 0*"
    fails {flow::antenna_count "$log$log"} "*found 2*"
    fails {flow::antenna_count [string map {"Found 3 net" "Found net"} $log]} "*found 0*"
    fails {flow::unrouted_count ""} "*found 0*"
    fails {flow::unrouted_count [string map {"nets 4 of" "nets of"} $log]} "*found 0*"
    fails {flow::unrouted_count [string map {"of 42" "of 0"} $log]} "*no signal nets*"
}

# ------------------------------------------------------------------------------
# Figures over the corners
# ------------------------------------------------------------------------------

# slow has the worse setup and no antenna net, fast the worse hold and three
test flow_figures_both_orders {
    set check [case_text flow_check.txt]
    set slow [corner flow_setup.rpt flow_hold.rpt [string map {"Found 3 net" "Found 0 net"} $check]]
    set fast [corner flow_hold.rpt flow_hold_violated.rpt $check]
    set fast [dict replace $fast setup [string map {"3.8964   slack" "5.1200   slack"} [case_text flow_setup.rpt]]]
    foreach corners [list [list $slow $fast] [list $fast $slow]] {
        set figures [flow::figures $corners 1]
        near [dict get $figures setup_slack_ns] 3.8964 1e-9
        near [dict get $figures hold_slack_ns] -0.1028 1e-9
        near [dict get $figures violations] 8 0
    }
}

test flow_figures_refused {
    set check [case_text flow_check.txt]
    set slow [corner flow_setup.rpt flow_hold.rpt $check]
    fails {flow::figures {} 0} "*no corner*"
    fails {flow::figures [list $slow [dict replace $slow hold ""]] 0} "*no slack*"
    fails {flow::figures [list [dict replace $slow log ""] $slow] 0} "*antenna*"
}

test flow_script_without_tools {
    lassign [run_script flow.tcl /nonexistent] status output
    near $status 1 0
    if {[string match "*slack_ns =*" $output] || [string match "*violations =*" $output]} {
        error "figure printed: $output"
    }
}
