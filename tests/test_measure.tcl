# ------------------------------------------------------------------------------
# test_measure.tcl   Phase, step, fit and readback arithmetic
# ------------------------------------------------------------------------------

# Phasor records of windows whose LO phases against the reference are given
proc windows {phases {amplitude 0.8}} {
    set records {}
    foreach {prefix phase} $phases {
        lappend records [list phasor ${prefix}_lo 0 1e-8 {*}[integrals $amplitude [expr {$phase - 90}] 1e-8]]
        lappend records [list phasor ${prefix}_ref 0 1e-8 {*}[integrals 0.2 -90 1e-8]]
    }
    return [measure::phasors $records]
}

# ------------------------------------------------------------------------------
# Wrap and phase
# ------------------------------------------------------------------------------

test wrap_range {
    near [measure::wrap 180] 180 0
    near [measure::wrap -180] 180 0
    near [measure::wrap 190] -170 1e-9
    near [measure::wrap -190] 170 1e-9
    near [measure::wrap 540] 180 1e-9
    near [measure::wrap -359] 1 1e-9
}

test phase_known {
    near [measure::phase {*}[integrals 1 30 1e-8]] 30 1e-9
    near [measure::phase {*}[integrals 1 -150 1e-8]] -150 1e-9
    fails {measure::phase 0.0 0.0} "*zero has no phase*"
}

test amplitude_known {
    near [measure::amplitude 0 1e-8 {*}[integrals 0.8 77 1e-8]] 0.8 1e-12
    fails {measure::amplitude 1e-8 1e-8 1 1} "*empty window*"
}

test window_phase_against_reference {
    set table [windows {w 30}]
    near [measure::window_phase $table w] 30 1e-9
    near [measure::window_peak $table w] 0.8 1e-12
}

# ------------------------------------------------------------------------------
# Lock
# ------------------------------------------------------------------------------

test locked_and_drifting {
    if {![measure::locked [windows {a 40 b 41}] a b]} { error "1 deg drift read as unlocked" }
    if {[measure::locked [windows {a 40 b 45}] a b]} { error "5 deg drift read as locked" }
    if {[measure::locked [windows {a 45 b 40}] a b]} { error "-5 deg drift read as locked" }
    if {![measure::locked [windows {a 179.5 b -179.5}] a b]} { error "drift across 180 read as unlocked" }
    if {[measure::locked [windows {a 40 b 40} 0.01] a b]} { error "a dead output read as locked" }
}

# ------------------------------------------------------------------------------
# Quadrant steps
# ------------------------------------------------------------------------------

test steps_wrap_and_sign {
    set steps [measure::steps {170 -100 -10 80}]
    foreach step $steps { near $step 90 1e-9 }
    near [measure::step_error {170 -100 -10 80}] 0 1e-9
    near [measure::step_error {80 -10 -100 170}] 180 1e-9
}

test step_error_worst_either_order {
    near [measure::step_error {0 93 180 270}] 3 1e-9
    near [measure::step_error {0 90 184 270}] 4 1e-9
    near [measure::step_error {0 90 180 271.5}] 1.5 1e-9
    near [measure::step_error {10 95 185 280}] 5 1e-9
    fails {measure::steps {0 90 180}} "*four code phases*"
}

test spread_db_known {
    near [measure::spread_db {0.5 1.0 0.8 0.9}] 6.0206 1e-4
    near [measure::spread_db {1.0 0.5}] 6.0206 1e-4
    fails {measure::spread_db {0.0 1.0}} "*no dB spread*"
    fails {measure::spread_db {}} "*no values*"
}

# ------------------------------------------------------------------------------
# Line fit
# ------------------------------------------------------------------------------

test fit_error_known {
    near [measure::fit_error {0 1 2 3 4 5 6} {1 3 5 7 9 11 13}] 0 1e-9
    near [measure::fit_error {0 1 2 3 4 5 6} {1 3 5 7.7 9 11 13}] 0.6 1e-9
    near [measure::fit_error {0 1 2 3 4 5 6} {1 3 5 5.6 9 11 13}] 1.2 1e-9
    near [measure::fit_error {0 1 2 3 4 5 6} {1.7 3 5 7 9 11 13}] [expr {0.7 * (1 - 1 / 7.0 - 9 / 28.0)}] 1e-9
    fails {measure::fit_error {1 1 1} {1 2 3}} "*more than one x*"
    fails {measure::fit_error {1 2} {1 2}} "*three or more*"
}

# ------------------------------------------------------------------------------
# Readback
# ------------------------------------------------------------------------------

# The chosen pair's reading angle lies within 45 deg of 90, and its phase
# is that of its code
proc chosen_right {readings theta phase} {
    lassign [measure::readback $readings $theta] code recovered
    near [measure::wrap [expr {$recovered - ($phase + 90 * $code)}]] 0 1e-6
    near [measure::wrap [expr {$phase + 90 * $code + $theta - 90}]] 0 45
    return $code
}

test readback_recovers_phase {
    near [chosen_right [readings 20 -90] -90 20] 2 0
    near [chosen_right [readings -160 -90] -90 -160] 0 0
    near [chosen_right [readings 20 -60] -60 20] 1 0
    near [chosen_right [readings 100 30] 30 100] 0 0
    near [chosen_right [readings 10 30] 30 10] 1 0
}

test readback_gap_case {
    lassign [measure::readback {0.712 -0.702 -0.692 0.722} 0] code phase
    near $code 0 0
    lassign [measure::readback {-0.692 0.722 0.712 -0.702} 0] code phase
    near $code 2 0
}

test readback_offset_and_step_either_side {
    lassign [measure::readback [readings 177 -90 0.01] -90] code phase
    near $code 0 0
    near $phase 177 1.0
    lassign [measure::readback [readings -177 -90 0.01] -90] code phase
    near $code 0 0
    near $phase -177 1.0
    lassign [measure::readback [readings 140 -90 0 {0 4 0 0}] -90] code phase
    near $code 0 0
    near $phase [expr {140 + 4 * cos(50 * acos(-1) / 180) ** 2}] 0.2
    fails {measure::readback {1 0 -1} 0} "*four detector readings*"
}

# ------------------------------------------------------------------------------
# Detector offset
# ------------------------------------------------------------------------------

test detector_offset_and_peak_known {
    lassign [measure::detector [detector_readings 0.4 20 -165 0.004]] offset peak
    near $offset 0.004 1e-12
    near $peak 0.4 1e-12
    lassign [measure::detector [detector_readings 0.25 -70 30 -0.002]] offset peak
    near $offset -0.002 1e-12
    near $peak 0.25 1e-12
    lassign [measure::detector {0.3 0.1 -0.3 -0.1}] offset peak
    near $offset 0 1e-12
    near $peak [expr {hypot(0.3, 0.1)}] 1e-12
    lassign [measure::detector {-0.3 -0.1 0.3 0.1}] offset peak
    near $peak [expr {hypot(0.3, 0.1)}] 1e-12
}

test detector_missing_or_flat_fails {
    fails {measure::detector {0.3 0.1 -0.3}} "*four detector readings*"
    fails {measure::detector {0.3 0.1 -0.3 -0.1 0.2}} "*four detector readings*"
    fails {measure::detector {0.01 0.01 0.01 0.01}} "*no peak*"
}

# ------------------------------------------------------------------------------
# Raw lines
# ------------------------------------------------------------------------------

test raw_missing_and_garbled {
    fails {measure::read_raw /nonexistent/run.log} "*no log*"
    set folder [file join $root build tests]
    file mkdir $folder
    set path [file join $folder garbled.log]
    set handle [open $path w]
    puts $handle "raw phasor k0_lo 1e-8 2e-8 3.1e-10 oops"
    close $handle
    fails {measure::read_raw $path} "*garbled*"
    set handle [open $path w]
    puts $handle "no raw lines here"
    close $handle
    fails {measure::read_raw $path} "*no raw lines*"
    fails {measure::phasors {{phasor a 0 1 2 3} {phasor a 0 1 2 3}}} "*printed twice*"
    fails {measure::phasor [dict create] k0_lo} "*no phasor*"
    fails {measure::record {{centre 1} {centre 2}} centre} "*expected one*"
}
