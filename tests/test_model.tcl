# ------------------------------------------------------------------------------
# test_model.tcl   Model parameter arithmetic and the model bench's parsing
# ------------------------------------------------------------------------------

source [file join $root benches model.tcl]

# Tank phase at a detuning, Adler's relation with one lock range each side
proc adler {detuning up down inject} {
    set lock [expr {$detuning >= 0 ? $up : $down}]
    return [expr {$inject + asin($detuning / $lock) * 180.0 / acos(-1.0)}]
}

# ------------------------------------------------------------------------------
# Lock range
# ------------------------------------------------------------------------------

test lock_range_known {
    set points {}
    foreach detuning {-33e6 0.4e6 36e6} {
        lappend points [list $detuning [adler $detuning 90e6 70e6 20.0]]
    }
    lassign [measure::lock_range $points] up down inject
    near $up 90e6 1e3
    near $down 70e6 1e3
    near $inject 20.0 1e-6
}

test lock_range_sides_not_swapped {
    set points {}
    foreach detuning {36e6 -33e6 -0.4e6} {
        lappend points [list $detuning [adler $detuning 60e6 120e6 -170.0]]
    }
    lassign [measure::lock_range $points] up down inject
    near $up 60e6 1e3
    near $down 120e6 1e3
    near $inject -170.0 1e-6
}

test lock_range_phase_falling_fails {
    fails {measure::lock_range {{-35e6 40} {0 20} {35e6 0}}} "*does not rise*"
}

test lock_range_no_bracket_fails {
    fails {measure::lock_range {{5e6 10} {10e6 20} {35e6 40}}} "*do not bracket*"
}

test lock_range_two_points_fails {
    fails {measure::lock_range {{-35e6 0} {35e6 40}}} "*three detunings*"
}

# ------------------------------------------------------------------------------
# Detector fit, crossing, agreement
# ------------------------------------------------------------------------------

test detector_fit_known {
    set phases {12 101 193 280}
    set values {}
    foreach phase $phases {
        lappend values [expr {0.4 * cos(($phase - 160.0) * acos(-1.0) / 180.0) - 0.015}]
    }
    lassign [measure::detector_fit $phases $values] gain theta offset
    near $gain 0.4 1e-9
    near $theta -160.0 1e-9
    near $offset -0.015 1e-9
}

test detector_fit_sign_of_theta {
    set phases {0 90 180 270}
    set values [lmap phase $phases {expr {cos(($phase + 30.0) * acos(-1.0) / 180.0)}}]
    near [lindex [measure::detector_fit $phases $values] 1] 30.0 1e-9
}

test detector_fit_too_few_fails {
    fails {measure::detector_fit {0 90} {0.1 0.2}} "*three or more*"
}

test detector_fit_flat_fails {
    fails {measure::detector_fit {0 90 180 270} {0.1 0.1 0.1 0.1}} "*no gain*"
}

test crossing_known {
    near [measure::crossing {0.5 0.6 0.7} {-30 10 50} 0] 0.575 1e-12
    near [measure::crossing {0.5 0.6 0.7} {50 10 -30} 0] 0.625 1e-12
}

test crossing_never_fails {
    fails {measure::crossing {0.5 0.6} {10 20} 40} "*never reaches*"
}

test agreement_worst_either_order {
    near [measure::agreement {0 10 20} {0.5 12 19}] 2.0 1e-12
    near [measure::agreement {0.5 12 19} {0 10 20}] 2.0 1e-12
    near [measure::agreement {-40 40} {-42.5 39}] 2.5 1e-12
    near [measure::agreement {179} {-179}] 2.0 1e-12
}

test agreement_unequal_fails {
    fails {measure::agreement {1 2} {1}} "*equal length*"
}

# ------------------------------------------------------------------------------
# Model output
# ------------------------------------------------------------------------------

test read_model_known {
    set found [model::read_model "raw model 0 0.6 10.5 1\nraw model 1 0.62 25.25 0\n\$finish" 2]
    near [lindex $found 1 1] 25.25 0
    near [lindex $found 1 2] 0 0
}

test read_model_missing_line_fails {
    fails {model::read_model "raw model 0 0.6 10.5 1" 2} "*1 phases for 2*"
}

test read_model_garbled_fails {
    fails {model::read_model "raw model 0 0.6 ten 1\nraw model 1 0.6 1 1" 2} "*garbled*"
}

test read_model_fatal_fails {
    fails {model::read_model "FATAL: gq_analog: cannot open x\nraw model 0 0.6 1 1" 1} "*garbled*"
}

# ------------------------------------------------------------------------------
# Parameters from the lock run
# ------------------------------------------------------------------------------

# Raw records of a lock run: five tuning points 35 MHz apart around the
# centre, and the tank and LO phases locked at the centre and one point each
# side, with lock ranges up and down
proc lock_records {up down {unlocked -1}} {
    set records [list [list centre 0.61 2.4401e9 1.0 0.95e9 1 5]]
    foreach step {0 -2 -1 1 2} {
        set vctrl [expr {0.61 + $step * 35e6 / 0.95e9}]
        lappend records [list tuning $vctrl [expr {2.4401e9 + $step * 35e6}] 1.0]
    }
    foreach point {0 1 2} step {0 -1 1} {
        set vctrl [expr {0.61 + $step * 35e6 / 0.95e9}]
        set detuning [expr {0.1e6 + $step * 35e6}]
        set tank [adler $detuning $up $down 20.0]
        lappend records [list lock $point $vctrl]
        foreach window {a b t} {
            set phase [expr {$window eq "t" ? $tank : $tank + 125.0}]
            if {$point == $unlocked && $window eq "b"} {
                set phase [expr {$phase + 30.0}]
            }
            lappend records [list phasor lock${point}${window}_lo 0 1e-8 {*}[integrals 0.5 [expr {$phase - 90}] 1e-8]]
            lappend records [list phasor lock${point}${window}_ref 0 1e-8 {*}[integrals 0.2 -90 1e-8]]
        }
    }
    return $records
}

test parameters_known {
    set found [model::parameters [lock_records 82e6 76e6] 2.44e9]
    near [dict get $found lock_up_hz] 82e6 1e3
    near [dict get $found lock_down_hz] 76e6 1e3
    near [dict get $found inject_deg] 20.0 1e-6
    near [dict get $found path_deg] 125.0 1e-6
    if {[llength [dict get $found tuning]] != 5} {
        error "tuning table of [llength [dict get $found tuning]] points"
    }
}

test parameters_unlocked_side_gives_none {
    if {[dict size [model::parameters [lock_records 82e6 76e6 2] 2.44e9]] != 0} {
        error "parameters returned for an unlocked point"
    }
}
