# ------------------------------------------------------------------------------
# test_decks.tcl   Control-section code and post figures on known signals
# ------------------------------------------------------------------------------

set cases [file join $root tests cases]
set scratch [file join $root build tests]
file mkdir $scratch

# Run a case deck with its parameters replaced; returns the raw records
proc run_case {name {changes {}}} {
    global root cases scratch
    set handle [open [file join $cases $name.sp]]
    set text [read $handle]
    close $handle
    set text [string map [list ../../benches/lib [file join $root benches lib] {*}$changes] $text]
    set deck [file join $scratch $name.sp]
    set log [file join $scratch $name.log]
    set handle [open $deck w]
    puts $handle $text
    close $handle
    if {[catch {exec ngspice -b $deck >& $log}]} {
        error "ngspice failed on $name, see $log"
    }
    return [measure::read_raw $log]
}

# Run post.tcl on raw lines; returns {name value} of its figures
proc run_post {bench lines} {
    global root scratch
    set log [file join $scratch post_$bench.log]
    set handle [open $log w]
    puts $handle [join $lines "\n"]
    close $handle
    set output [exec tclsh [file join $root scripts post.tcl] $bench $log]
    set figures [dict create]
    foreach line [split $output "\n"] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

# ------------------------------------------------------------------------------
# Centring search
# ------------------------------------------------------------------------------

test centre_known_curve {
    set centre [measure::centre [run_case centre_known]]
    near [dict get $centre centred] 1 0
    near [dict get $centre vcentre] 0.864 0.002
    near [dict get $centre slope] 2.7778e8 3e6
    near [dict get $centre free_hz] 2.44e9 0.5e6
}

test centre_s_curve {
    set centre [measure::centre [run_case centre_scurve]]
    near [dict get $centre centred] 1 0
    near [dict get $centre vcentre] 0.754 0.002
    near [dict get $centre free_hz] 2.48e9 0.5e6
    if {[dict get $centre passes] > 8} {
        error "took [dict get $centre passes] runs, expected at most 8"
    }
}

test centre_out_of_reach {
    set centre [measure::centre [run_case centre_known {2.44e9 2.9e9}]]
    near [dict get $centre centred] 0 0
    set centre [measure::centre [run_case centre_known {2.44e9 2.1e9}]]
    near [dict get $centre centred] 0 0
}

test centre_dead_oscillator {
    set centre [measure::centre [run_case centre_known {amp=0.5 amp=0}]]
    near [dict get $centre centred] 0 0
    near [dict get $centre free_hz] 0 0
}

test centre_weak_oscillator {
    set centre [measure::centre [run_case centre_known {amp=0.5 amp=0.05}]]
    near [dict get $centre centred] 0 0
    near [dict get $centre free_vppd] 0.1 0.01
}

# The same curves, searched inside one run
set in_one_run [list centre.inc centre_run.inc "setplot const" "setplot const\nlet run_stop = 600n"]

test centre_run_known_curve {
    set centre [measure::centre [run_case centre_known $in_one_run]]
    near [dict get $centre centred] 1 0
    near [dict get $centre vcentre] 0.864 0.002
    near [dict get $centre free_hz] 2.44e9 0.5e6
}

test centre_run_s_curve {
    set centre [measure::centre [run_case centre_scurve $in_one_run]]
    near [dict get $centre centred] 1 0
    near [dict get $centre vcentre] 0.754 0.002
    near [dict get $centre free_hz] 2.48e9 0.5e6
    if {[dict get $centre passes] > 8} {
        error "took [dict get $centre passes] passes, expected at most 8"
    }
}

test centre_run_out_of_reach {
    set centre [measure::centre [run_case centre_known [list {*}$in_one_run 2.44e9 2.9e9]]]
    near [dict get $centre centred] 0 0
    set centre [measure::centre [run_case centre_known [list {*}$in_one_run 2.44e9 2.1e9]]]
    near [dict get $centre centred] 0 0
}

test centre_run_dead_oscillator {
    set centre [measure::centre [run_case centre_known [list {*}$in_one_run amp=0.5 amp=0]]]
    near [dict get $centre centred] 0 0
    near [dict get $centre free_hz] 0 0
}

# ------------------------------------------------------------------------------
# Phasor and staircase
# ------------------------------------------------------------------------------

test phasor_known_signals {
    set table [measure::phasors [run_case phasor_known]]
    lassign [measure::phasor $table ref] - - cosine sine
    set reference [measure::phase $cosine $sine]
    lassign [measure::phasor $table lo_a] start stop cosine sine
    near [measure::wrap [expr {[measure::phase $cosine $sine] - $reference}]] 30 0.05
    near [measure::amplitude $start $stop $cosine $sine] 0.8 0.004
    lassign [measure::phasor $table lo_b] start stop cosine sine
    near [measure::wrap [expr {[measure::phase $cosine $sine] - $reference}]] -150 0.05
    near [measure::amplitude $start $stop $cosine $sine] 0.2 0.001
}

test staircase_levels {
    set levels [measure::records [run_case stair_known] level]
    foreach record $levels expected {0.5 0.5 0.6 0.7} {
        near [lindex $record 1] $expected 1e-3
    }
}

# ------------------------------------------------------------------------------
# Post figures
# ------------------------------------------------------------------------------

# Raw phasor lines of windows whose LO leads the reference by the phases given
proc raw_windows {phases} {
    set lines {}
    foreach {prefix phase} $phases {
        lappend lines "raw phasor ${prefix}_lo 0 1e-08 [integrals 0.8 [expr {$phase - 90}] 1e-8]"
        lappend lines "raw phasor ${prefix}_ref 0 1e-08 [integrals 0.2 -90 1e-8]"
    }
    return $lines
}

set centred_line "raw centre 0.9 2.44e9 1.1 2.5e8 1 4"

test post_quadrant_known {
    set lines [list $centred_line "raw swing 0 1.0" "raw swing 1 0.5" "raw swing 2 0.9" "raw swing 3 0.8" \
                   "raw idd 0.0 -8.5e-3" "raw out_peak 1.7 1.75"]
    set lines [lreplace $lines 5 5 "raw idd -8.5e-3"]
    lappend lines {*}[raw_windows {k0a 170 k0b 170 k1a -97 k1b -97 k2a -10 k2b -10 k3a 80 k3b 80}]
    set figures [run_post quadrant $lines]
    near [dict get $figures step_error_deg] 3 1e-3
    near [dict get $figures swing_min_vppd] 0.5 1e-6
    near [dict get $figures swing_spread_db] 6.0206 1e-3
    near [dict get $figures idd_ma] 8.5 1e-6
    near [dict get $figures out_peak_v] 1.75 1e-6
}

test post_quadrant_unlocked_prints_no_phase {
    set lines [list $centred_line "raw swing 0 1.0" "raw swing 1 1.0" "raw swing 2 1.0" "raw swing 3 1.0" \
                   "raw idd -8.5e-3" "raw out_peak 1.7 1.75"]
    lappend lines {*}[raw_windows {k0a 170 k0b 170 k1a -100 k1b -80 k2a -10 k2b -10 k3a 80 k3b 80}]
    set figures [run_post quadrant $lines]
    if {[dict get $figures step_error_deg] ne "nan"} { error "an unlocked code gave a step error" }
}

# Quadrant lines with the fine-phase readings: side 0 at -50 and side 1 at
# +50 degrees from the centre's codes, with the swings given for each side
proc fine_lines {low_swings high_swings {high_drift 0}} {
    global centred_line
    set lines [list $centred_line "raw swing 0 1.0" "raw swing 1 1.0" "raw swing 2 1.0" "raw swing 3 1.0" \
                   "raw idd -8.5e-3" "raw out_peak 1.7 1.75"]
    set windows {k0a 170 k0b 170 k1a -100 k1b -100 k2a -10 k2b -10 k3a 80 k3b 80}
    foreach code {0 1 2 3} centre {170 -100 -10 80} low $low_swings high $high_swings {
        lappend windows f0k${code}a [expr {$centre - 50}] f0k${code}b [expr {$centre - 50}]
        lappend windows f1k${code}a [expr {$centre + 50}] f1k${code}b [expr {$centre + 50 + $high_drift}]
        lappend lines "raw fine_swing 0 $code $low" "raw fine_swing 1 $code $high"
    }
    lappend lines {*}[raw_windows $windows]
    return $lines
}

test post_fine_swing_known {
    set figures [run_post quadrant [fine_lines {0.8 0.7 0.8 0.8} {0.6 0.6 0.3 0.6}]]
    near [dict get $figures fine_swing_min_vppd] 0.3 1e-6
    near [dict get $figures fine_swing_spread_db] 6.0206 1e-3
    near [dict get $figures swing_min_vppd] 1.0 1e-6
}

test post_fine_swing_worst_either_side {
    set figures [run_post quadrant [fine_lines {0.4 0.8 0.8 0.8} {0.6 0.6 0.6 0.6}]]
    near [dict get $figures fine_swing_min_vppd] 0.4 1e-6
    near [dict get $figures fine_swing_spread_db] 6.0206 1e-3
    set figures [run_post quadrant [fine_lines {0.6 0.6 0.6 0.6} {0.8 0.8 0.8 0.4}]]
    near [dict get $figures fine_swing_min_vppd] 0.4 1e-6
    near [dict get $figures fine_swing_spread_db] 6.0206 1e-3
}

test post_fine_swing_unlocked_is_nan {
    set figures [run_post quadrant [fine_lines {0.8 0.8 0.8 0.8} {0.6 0.6 0.6 0.6} 5]]
    foreach name {fine_swing_min_vppd fine_swing_spread_db} {
        if {[dict get $figures $name] ne "nan"} { error "$name printed for an unlocked side" }
    }
}

test post_fine_swing_absent_without_lines {
    set lines [list $centred_line "raw swing 0 1.0" "raw swing 1 1.0" "raw swing 2 1.0" "raw swing 3 1.0" \
                   "raw idd -8.5e-3" "raw out_peak 1.7 1.75"]
    lappend lines {*}[raw_windows {k0a 170 k0b 170 k1a -100 k1b -100 k2a -10 k2b -10 k3a 80 k3b 80}]
    if {[dict exists [run_post quadrant $lines] fine_swing_min_vppd]} {
        error "a run without fine readings printed their figure"
    }
}

test post_fine_swing_bad_input_fails {
    set lines [fine_lines {0.8 0.8 0.8 0.8} {0.6 0.6 0.6 0.6}]
    set index [lsearch $lines "raw fine_swing 1 2 *"]
    fails {run_post quadrant [lreplace $lines $index $index]} "*no fine_swing line for side 1 code 2*"
    fails {run_post quadrant [linsert $lines 0 "raw fine_swing 0 1 0.8"]} "*side 0 code 1 printed twice*"
    fails {run_post quadrant [linsert $lines 0 "raw fine_swing 2 1 0.8"]} "*side 0 or 1*"
    fails {run_post quadrant [lreplace $lines $index $index "raw fine_swing 1 2"]} "*needs SIDE CODE VPPD*"
    fails {run_post quadrant [lreplace $lines $index $index "raw fine_swing 1 2 0.6x"]} "*garbled*"
    set window [lsearch $lines "raw phasor f1k3b_lo *"]
    fails {run_post quadrant [lreplace $lines $window $window]} "*f1k3b_lo*"
}

test post_not_centred_fails_every_figure {
    set figures [run_post settling [list "raw centre 0.9 0 0 0 0 1"]]
    foreach name {code_error_deg control_error_deg} {
        if {[dict get $figures $name] ne "nan"} { error "$name printed without a centre" }
    }
}

test post_settling_known {
    set lines [list $centred_line {*}[raw_windows {code50 31.5 codefinala 30 codefinalb 30 \
                   control50 -38 controlfinala -40 controlfinalb -40}]]
    set figures [run_post settling $lines]
    near [dict get $figures code_error_deg] 1.5 1e-3
    near [dict get $figures control_error_deg] 2 1e-3
}

# Phases of a finerange staircase of up and down steps: the centre at 10
# degrees, the up side climbing by up_rate a step and the down side falling by
# down_rate, each side unlocking (a drifting window) at its step `slip`, or
# never where slip is 0
proc stair_phases {up_steps down_steps up_rate down_rate up_slip down_slip} {
    set phases {}
    set first [expr {$up_steps + 1}]
    for {set setting 0} {$setting <= $first + $down_steps} {incr setting} {
        set drift 0
        if {$setting <= $up_steps} {
            set phase [expr {10 + $up_rate * $setting}]
            if {$up_slip > 0 && $setting >= $up_slip} {
                set drift 10
            }
        } elseif {$setting == $first} {
            set phase 10
        } else {
            set step [expr {$setting - $first}]
            set phase [expr {10 - $down_rate * $step}]
            if {$down_slip > 0 && $step >= $down_slip} {
                set drift 10
            }
        }
        lappend phases n${setting}a [expr {$phase - $drift}] n${setting}b $phase
    }
    return [raw_windows $phases]
}

proc finerange_output {lines} {
    global root scratch
    set log [file join $scratch post_finerange_output.log]
    set handle [open $log w]
    puts $handle [join $lines "\n"]
    close $handle
    return [exec tclsh [file join $root scripts post.tcl] finerange $log]
}

test post_finerange_known {
    set phases {}
    for {set setting 0} {$setting <= 17} {incr setting} {
        if {$setting <= 8} {
            set phase [expr {$setting <= 6 ? 10 + 7 * $setting : 10 + 42 + 50 * ($setting - 6)}]
        } elseif {$setting == 9} {
            set phase 10
        } else {
            set phase [expr {10 - 6 * ($setting - 9)}]
        }
        set drift [expr {$setting == 7 ? 10 : 0}]
        lappend phases n${setting}a [expr {$phase - $drift}] n${setting}b $phase
    }
    set figures [run_post finerange [list $centred_line "raw stair 8 8" {*}[raw_windows $phases]]]
    near [dict get $figures range_deg] 42 1e-3
}

test post_finerange_uneven_stairs {
    # up: 8 a step, slips at step 4, so 24; down: 5 a step over 7 steps, 35
    set lines [list $centred_line "raw stair 5 7" {*}[stair_phases 5 7 8 5 4 0]]
    near [dict get [run_post finerange $lines] range_deg] 24 1e-3
    # the sides swapped: up 5 a step over 7 steps, down 8 a step slipping at 4
    set lines [list $centred_line "raw stair 7 5" {*}[stair_phases 7 5 5 8 0 4]]
    near [dict get [run_post finerange $lines] range_deg] 24 1e-3
    # the down side ending later than the up side is read to its end
    set lines [list $centred_line "raw stair 3 9" {*}[stair_phases 3 9 20 4 0 0]]
    near [dict get [run_post finerange $lines] range_deg] 36 1e-3
}

test post_finerange_edge_not_reached {
    set output [finerange_output [list $centred_line "raw stair 4 6" {*}[stair_phases 4 6 9 7 3 0]]]
    if {![string match "*down: lock edge not reached*" $output]} {
        error "no plain line for the unreached down edge in: $output"
    }
    if {[string match "*up: lock edge not reached*" $output]} {
        error "the up side slipped, yet its edge is called unreached: $output"
    }
    if {![regexp {range_deg = 18(\.0+)?\n} "$output\n"]} {
        error "range_deg is not the up side's 18 degrees: $output"
    }
}

test post_finerange_stair_line {
    set windows [stair_phases 4 6 9 7 3 0]
    fails {run_post finerange [list $centred_line {*}$windows]} "*"
    fails {run_post finerange [list $centred_line "raw stair 4" {*}$windows]} "*"
    fails {run_post finerange [list $centred_line "raw stair four 6" {*}$windows]} "*"
    fails {run_post finerange [list $centred_line "raw stair 4 6" "raw stair 4 6" {*}$windows]} "*"
}

test post_readback_known {
    set lines [list $centred_line "raw theta_det -90"]
    foreach place {0 1 2} phase {-25 20 65} {
        foreach code {0 1 2 3} value [readings $phase -90] {
            lappend lines "raw reading $place $code $value"
            set normal [measure::wrap [expr {$phase + 90 * $code}]]
            lappend lines {*}[raw_windows [list r${place}n${code}a $normal r${place}n${code}b $normal \
                                             r${place}t${code} [expr {$normal + ($place == 2 ? 0.8 : 0.3)}]]]
        }
    }
    set figures [run_post readback $lines]
    near [dict get $figures error_deg] 0 1e-3
    near [dict get $figures mode_shift_deg] 0.8 1e-3
}

test post_selector_step_known {
    set figures [run_post selector_step [raw_windows {k0 10 k1 101 k2 -170 k3 -77}]]
    near [dict get $figures step01_deg] 91 1e-3
    near [dict get $figures step12_deg] 89 1e-3
    near [dict get $figures step23_deg] 93 1e-3
    near [dict get $figures step30_deg] 87 1e-3
    near [dict get $figures step_error_deg] 3 1e-3
}

test post_selector_step_dead_output {
    set lines [raw_windows {k0 10 k1 101 k2 -170}]
    lappend lines "raw phasor k3_lo 0 1e-08 [integrals 0.01 -167 1e-8]"
    lappend lines "raw phasor k3_ref 0 1e-08 [integrals 0.2 -90 1e-8]"
    set figures [run_post selector_step $lines]
    foreach name {step01_deg step30_deg step_error_deg} {
        if {[dict get $figures $name] ne "nan"} { error "$name printed with a dead output" }
    }
}

test post_selector_step_missing_window_fails {
    if {![catch {run_post selector_step [raw_windows {k0 10 k1 101 k2 -170}]}]} {
        error "a log without the code 3 window passed"
    }
}

# Raw reading lines of the detector offset bench
proc detector_lines {values} {
    set lines {}
    foreach code {0 1 2 3} value $values {
        lappend lines "raw reading $code $value" "raw swing $code 1.1"
    }
    return $lines
}

test post_detector_offset_known {
    set figures [run_post detector_offset [detector_lines [detector_readings 0.4 20 -165 0.004]]]
    near [dict get $figures offset_pct] 1.0 1e-4
    near [dict get $figures peak_v] 0.4 1e-5
    set figures [run_post detector_offset [detector_lines [detector_readings 0.25 -110 -165 -0.002]]]
    near [dict get $figures offset_pct] -0.8 1e-4
    near [dict get $figures peak_v] 0.25 1e-5
}

test post_detector_offset_bad_input_fails {
    set lines [detector_lines [detector_readings 0.4 20 -165 0.004]]
    fails {run_post detector_offset [lreplace $lines 4 4]} "*no reading for code 2*"
    fails {run_post detector_offset [linsert $lines 0 "raw reading 1 0.2"]} "*code 1 printed twice*"
    fails {run_post detector_offset [lreplace $lines 2 2 "raw reading 1 0.2x"]} "*garbled*"
    fails {run_post detector_offset [lreplace $lines 2 2 "raw reading 1"]} "*needs CODE VALUE*"
    fails {run_post detector_offset [linsert $lines 0 "raw reading 4 0.2"]} "*code 4, expected 0 to 3*"
}

test post_missing_input_fails {
    if {![catch {run_post quadrant [list $centred_line "raw swing 0 1.0"]}]} {
        error "a quadrant log without its windows passed"
    }
    if {![catch {exec tclsh [file join $root scripts post.tcl] nobench /dev/null}]} {
        error "an unknown bench passed"
    }
}

# ------------------------------------------------------------------------------
# Function bench
# ------------------------------------------------------------------------------

# Raw lines of a test sequence on a 10 ns clock, tmode at 300 ns and the
# next edge at 302.5 ns: each strobe 0.5 ns after its sixth edge (353, 433,
# 513 and 593 ns), the core reading its code, two locked windows up to its
# fall. Changes are {code field value} on the fields rise, fall, level0,
# level1, phase_a and window_end.
proc sequence_lines {{changes {}}} {
    global centred_line
    set lines [list $centred_line "raw clock 1e-08" "raw tmode 3e-07"]
    for {set code 0} {$code < 4} {incr code} {
        set rise [expr {302.5e-9 + 50e-9 + 80e-9 * $code + 0.5e-9}]
        set fields [dict create rise $rise fall [expr {$rise + 10e-9}] \
                        level0 [expr {$code & 1 ? 0.98 : 0.02}] level1 [expr {$code & 2 ? 0.98 : 0.02}] \
                        phase_a [expr {30.0 + 90 * $code}] window_end {}]
        foreach {which field value} $changes {
            if {$which == $code} {
                dict set fields $field $value
            }
        }
        dict with fields {
            lappend lines "raw strobe $code $rise $fall $level0 $level1"
            set end [expr {$window_end eq "" ? max($rise, $fall) : $window_end}]
            set span 8.2e-9
            foreach window {a b} from [list [expr {$end - 2 * $span}] [expr {$end - $span}]] \
                phase [list $phase_a [expr {30.0 + 90 * $code}]] {
                set to [expr {$from + $span}]
                lappend lines "raw phasor k${code}${window}_lo $from $to [integrals 0.8 [expr {$phase - 90}] $span]"
                lappend lines "raw phasor k${code}${window}_ref $from $to [integrals 0.2 -90 $span]"
            }
        }
    }
    return $lines
}

test post_function_known {
    near [dict get [run_post function [sequence_lines]] locked_codes] 4 0
}

# Each fault loses exactly one code
test post_function_dwell_misplaced {
    foreach {changes what} {
        {3 rise 6.03e-07 3 fall 5.93e-07}     "swapped strobe edges"
        {1 fall 4.53e-07}                     "a strobe two clocks wide"
        {1 fall 4.38e-07}                     "a strobe half a clock wide"
        {2 rise 5.23e-07 2 fall 5.33e-07 3 rise 6.03e-07 3 fall 6.13e-07}  "a dwell of 9 clocks"
        {2 rise 5.03e-07 2 fall 5.13e-07 3 rise 5.83e-07 3 fall 5.93e-07}  "a dwell of 7 clocks"
        {3 level0 0.02}                       "code 2 at the core in dwell 3"
        {1 window_end 3.8e-07}                "windows of code 1 in dwell 0"
        {3 rise -1 3 fall -1}                 "no strobe in dwell 3"
        {0 phase_a 40}                        "code 0 unlocked"
    } {
        set count [dict get [run_post function [sequence_lines $changes]] locked_codes]
        if {$count != 3} {
            error "$what gave $count locked codes, expected 3"
        }
    }

    # strobe 0 four or eight clocks after tmode
    foreach tmode {3.125e-07 2.73e-07} {
        set lines [lreplace [sequence_lines] 2 2 "raw tmode $tmode"]
        set count [dict get [run_post function $lines] locked_codes]
        if {$count != 3} {
            error "tmode at $tmode s gave $count locked codes, expected 3"
        }
    }
}

test post_function_not_centred {
    set lines [lreplace [sequence_lines] 0 0 "raw centre 0.9 0 0 0 0 1"]
    near [dict get [run_post function $lines] locked_codes] 0 0
}

test post_function_bad_input_fails {
    set lines [sequence_lines]
    set strobe2 [lsearch -glob $lines "raw strobe 2 *"]
    fails {run_post function [lreplace $lines $strobe2 $strobe2]} "*no strobe line for code 2*"
    fails {run_post function [linsert $lines 1 [lindex $lines $strobe2]]} "*code 2 printed twice*"
    fails {run_post function [lreplace $lines $strobe2 $strobe2 "raw strobe 2 5.8e-07 5.9e-07 1"]} "*needs CODE RISE FALL*"
    fails {run_post function [lreplace $lines $strobe2 $strobe2 "raw strobe 2 5.8e-07 5.9e-07 0.02 x"]} "*garbled*"
    fails {run_post function [lreplace $lines 1 1]} "*raw clock line*"
    fails {run_post function [lreplace $lines 2 2 "raw tmode -1"]} "*must be positive*"
    set window [lsearch -glob $lines "raw phasor k1b_lo *"]
    fails {run_post function [lreplace $lines $window $window]} "*no phasor k1b_lo*"
}

# ------------------------------------------------------------------------------
# Span search
# ------------------------------------------------------------------------------

# 15 MHz steps at -500 MHz/V are 0.03 V, so 500 deg/V moves 15 deg a step
test span_interpolates_both_sides {
    lassign [measure::record [run_case span_known] span] span low high
    near $span 40 0
    near $high 0.82 0.002
    near $low 0.98 0.002
}

test span_stops_at_unlock {
    lassign [measure::record [run_case span_known {reach=1 reach=0.065}] span] span low high shift_low shift_high
    near $high 0.84 0.002
    near $shift_high 30 0.5
    near $low 0.96 0.002
}

test span_extends_a_short_side {
    lassign [measure::record [run_case span_known {gain=500 gain=100}] span] span low high
    near $high [expr {0.9 - 0.12 * sin(40 * acos(-1) / 180) / sin(12 * acos(-1) / 180)}] 0.005
}

test toggle_levels {
    set levels [measure::records [run_case toggle_known] level]
    foreach record $levels expected {0 1.8 0 1.8 0 1.8 0 1.8} {
        near [lindex $record 1] $expected 1e-3
    }
}
