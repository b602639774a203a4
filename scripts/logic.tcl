# ------------------------------------------------------------------------------
# logic.tcl   Icarus testbenches of the test sequencer
# ------------------------------------------------------------------------------
#
# usage: tclsh scripts/logic.tcl
# Runs in $SIGNOFF_DIR when set, else in build/logic.

namespace eval logic {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable design [list rtl/gq_sequencer.sv]
}

# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------

# Compile a testbench with the design and any models and run it in folder;
# returns its output. A compile error, a failed run or one that never reaches
# $finish is an error.
proc logic::simulate {folder top testbench {models {}}} {
    variable root
    variable design

    foreach tool {iverilog vvp} {
        if {[auto_execok $tool] eq ""} {
            error "logic: no $tool on PATH"
        }
    }
    set sources {}
    foreach path [list {*}$design {*}$models $testbench] {
        set source [file join $root $path]
        if {![file readable $source]} {
            error "logic: no source $source"
        }
        lappend sources $source
    }

    set image [file join $folder $top.vvp]
    file delete -force $image
    if {[catch {exec iverilog -g2012 -s $top -o $image {*}$sources 2>@1} output]} {
        error "logic: iverilog failed on $top: $output"
    }

    # vvp is stopped after ten minutes, so a zero-delay loop fails rather than hangs
    set log [file join $folder $top.log]
    set status [catch {exec timeout 600 vvp -n $image 2>@1} output]
    set handle [open $log w]
    puts $handle $output
    close $handle
    if {$status} {
        error "logic: vvp failed on $top (log $log): [lindex [split $output \n] end]"
    }
    if {![regexp {\$finish called} $output]} {
        error "logic: $top did not reach \$finish (log $log)"
    }
    return $output
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

# Unknown output count from the summary line of gq_sequencer_reset. Exactly one
# such line must be there, and a run that checked nothing is an error.
proc logic::unknown_outputs {text} {
    set lines [regexp -all -inline -line {^reset:.*$} $text]
    if {[llength $lines] != 1} {
        error "logic: expected one reset summary line, found [llength $lines]"
    }
    set line [string trim [lindex $lines 0]]
    if {![regexp {^reset: cases (\d+) samples (\d+) unknown outputs (\d+)$} $line -> cases samples unknown]} {
        error "logic: garbled reset summary '$line'"
    }
    if {$cases == 0 || $samples == 0} {
        error "logic: reset summary '$line' checked nothing"
    }
    if {$unknown > 3 * $cases} {
        error "logic: reset summary '$line' counts more outputs than the cases have"
    }
    return $unknown
}

proc logic::reset_test {folder} {
    set output [simulate $folder gq_sequencer_reset tb/gq_sequencer_reset.sv]
    return [list unknown_outputs [unknown_outputs $output]]
}

# Failure count from the summary line of gq_sequencer_tb, which must be there
# once and must have checked something; every FAIL line must be counted
proc logic::failures {text} {
    set lines [regexp -all -inline -line {^sequencer:.*$} $text]
    if {[llength $lines] != 1} {
        error "logic: expected one sequencer summary line, found [llength $lines]"
    }
    set line [string trim [lindex $lines 0]]
    if {![regexp {^sequencer: checks (\d+) failures (\d+)$} $line -> checks failures]} {
        error "logic: garbled sequencer summary '$line'"
    }
    if {$checks == 0} {
        error "logic: sequencer summary '$line' checked nothing"
    }
    set printed [llength [regexp -all -inline -line {^FAIL .*$} $text]]
    if {$printed != $failures || $failures > $checks} {
        error "logic: sequencer summary '$line' disagrees with its $printed FAIL lines"
    }
    return $failures
}

# Self-checking bench of the sequencer driving the real-number model
proc logic::model_bench {folder} {
    set models {model/gq_analog.sv model/geoquad.sv}
    set output [simulate $folder gq_sequencer_tb tb/gq_sequencer_tb.sv $models]
    return [list failures [failures $output]]
}

# Figures of every testbench, as a name and value list
proc logic::figures {folder} {
    set figures {}
    lappend figures {*}[reset_test $folder]
    lappend figures {*}[model_bench $folder]
    return $figures
}

# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

if {[file normalize [info script]] ne [file normalize $::argv0]} {
    return
}

if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set folder [file normalize $env(SIGNOFF_DIR)]
} else {
    set folder [file join $logic::root build logic]
}
file mkdir $folder

if {[catch {logic::figures $folder} figures]} {
    puts stderr $figures
    exit 1
}
foreach {name value} $figures {
    puts "$name = $value"
}
exit 0
