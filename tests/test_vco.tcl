# ------------------------------------------------------------------------------
# test_vco.tcl   Free-running band of the oscillator bench
# ------------------------------------------------------------------------------

# Raw lines of a run at supply vsup, f0 (Hz) at 0.1 V and at vsup - 0.1 V
proc raw_band {low high {vsup 1.8}} {
    return [list "raw supply $vsup" \
                 "raw freerun 0.1 $low 1.1" \
                 "raw freerun [expr {$vsup - 0.1}] $high 1.5"]
}

# ------------------------------------------------------------------------------
# Post figures
# ------------------------------------------------------------------------------

test post_vco_range_known {
    set figures [run_post vco_range [raw_band 2.2e9 2.7e9]]
    near [dict get $figures cover_mhz] 120 1e-3
    near [dict get $figures low_mhz] 2200 1e-3
    near [dict get $figures high_mhz] 2700 1e-3
    set figures [run_post vco_range [raw_band 2.29e9 2.6e9 1.62]]
    near [dict get $figures cover_mhz] 30 1e-3
}

test post_vco_range_worst_end_both_orders {
    near [dict get [run_post vco_range [raw_band 2.25e9 2.6e9]] cover_mhz] 40 1e-3
    near [dict get [run_post vco_range [raw_band 2.3e9 2.7e9]] cover_mhz] 20 1e-3
    set lines [raw_band 2.25e9 2.6e9]
    set swapped [list [lindex $lines 0] [lindex $lines 2] [lindex $lines 1]]
    near [dict get [run_post vco_range $swapped] cover_mhz] 40 1e-3
}

test post_vco_range_band_missed_or_reversed {
    near [dict get [run_post vco_range [raw_band 2.35e9 2.7e9]] cover_mhz] -30 1e-3
    near [dict get [run_post vco_range [raw_band 2.2e9 2.5e9]] cover_mhz] -60 1e-3
    near [dict get [run_post vco_range [raw_band 2.7e9 2.2e9]] cover_mhz] -380 1e-3
}

test post_vco_range_dead_is_nan {
    foreach lines [list [raw_band 0 2.7e9] [raw_band 2.2e9 0]] {
        set figures [run_post vco_range $lines]
        if {[dict get $figures cover_mhz] ne "nan"} {
            error "a dead end gave [dict get $figures cover_mhz]"
        }
    }
}

test post_vco_range_missing_or_garbled {
    set lines [raw_band 2.2e9 2.7e9]
    if {![catch {run_post vco_range [lrange $lines 0 1]}]} {
        error "a log with one end passed"
    }
    if {![catch {run_post vco_range [lrange $lines 1 2]}]} {
        error "a log without its supply passed"
    }
    if {![catch {run_post vco_range [list [lindex $lines 0] "raw freerun 0.1 2.2e9" [lindex $lines 2]]}]} {
        error "a freerun line without its swing passed"
    }
    if {![catch {run_post vco_range [list [lindex $lines 0] "raw freerun 0.1 x 1.1" [lindex $lines 2]]}]} {
        error "a garbled frequency passed"
    }
    if {![catch {run_post vco_range [list [lindex $lines 0] "raw freerun 0.3 2.2e9 1.1" [lindex $lines 2]]}]} {
        error "an end at the wrong control voltage passed"
    }
    if {![catch {run_post vco_range [concat $lines [list [lindex $lines 1]]]}]} {
        error "a log with an end printed twice passed"
    }
}
