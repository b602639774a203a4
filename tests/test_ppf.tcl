# ------------------------------------------------------------------------------
# test_ppf.tcl   Quadrature of the polyphase filter bench
# ------------------------------------------------------------------------------

# Raw phasor lines of the input, I and Q at the phases and peaks given
proc raw_filter {input_phase i_phase q_phase {i_peak 0.4}} {
    return [list "raw phasor input 0 1e-08 [integrals 0.8 $input_phase 1e-8]" \
                 "raw phasor i 0 1e-08 [integrals $i_peak $i_phase 1e-8]" \
                 "raw phasor q 0 1e-08 [integrals 0.4 $q_phase 1e-8]"]
}

# ------------------------------------------------------------------------------
# Arithmetic
# ------------------------------------------------------------------------------

test quadrature_error_known {
    near [measure::quadrature_error 0 90] 0 1e-9
    near [measure::quadrature_error 0 87] 3 1e-9
    near [measure::quadrature_error 0 93] 3 1e-9
    near [measure::quadrature_error 87 0] 177 1e-9
    near [measure::quadrature_error 0 -90] 180 1e-9
}

test quadrature_error_across_the_wrap {
    near [measure::quadrature_error 170 -100] 0 1e-9
    near [measure::quadrature_error 170 -97] 3 1e-9
    near [measure::quadrature_error 170 -103] 3 1e-9
    near [measure::quadrature_error -150 -63] 3 1e-9
    near [measure::quadrature_error -150 -57] 3 1e-9
}

# ------------------------------------------------------------------------------
# Post figures
# ------------------------------------------------------------------------------

test post_ppf_quadrature_known {
    set figures [run_post ppf_quadrature [raw_filter -105 105 -165]]
    near [dict get $figures quad_error_deg] 0 1e-3
    near [dict get $figures gain_db] -6.0206 1e-3
    set figures [run_post ppf_quadrature [raw_filter 20 170 -97 0.8]]
    near [dict get $figures quad_error_deg] 3 1e-3
    near [dict get $figures gain_db] 0 1e-3
    set figures [run_post ppf_quadrature [raw_filter 20 170 -103 1.6]]
    near [dict get $figures quad_error_deg] 3 1e-3
    near [dict get $figures gain_db] 6.0206 1e-3
}

test post_ppf_quadrature_missing_or_garbled {
    set lines [raw_filter -105 105 -165]
    if {![catch {run_post ppf_quadrature [lrange $lines 0 1]}]} {
        error "a log without its Q phasor passed"
    }
    if {![catch {run_post ppf_quadrature [list [lindex $lines 0] "raw phasor i 0 1e-08 2e-9 x" [lindex $lines 2]]}]} {
        error "a garbled I phasor passed"
    }
    if {![catch {run_post ppf_quadrature [list "raw phasor input 0 1e-08 0 0" {*}[lrange $lines 1 2]]}]} {
        error "a log with no input passed"
    }
}
