# ------------------------------------------------------------------------------
# test_return_loss.tcl   Reflection of the reference input
# ------------------------------------------------------------------------------

# raw reflection lines at 2.40, 2.44 and 2.48 GHz of the magnitudes given
proc raw_reflections {magnitudes {angle 30}} {
    set radians [expr {$angle * acos(-1.0) / 180.0}]
    set lines {}
    foreach hertz {2.40e9 2.44e9 2.48e9} magnitude $magnitudes {
        lappend lines "raw reflection $hertz [expr {$magnitude * cos($radians)}] [expr {$magnitude * sin($radians)}]"
    }
    return $lines
}

test post_return_loss_known {
    # a matched 50 ohm load in parallel with 100 fF: |G| = wCZ0/sqrt(4 + (wCZ0)^2)
    set x [expr {2.0 * acos(-1.0) * 2.44e9 * 100e-15 * 50.0}]
    set magnitude [expr {$x / sqrt(4.0 + $x * $x)}]
    set figures [run_post return_loss [raw_reflections [list $magnitude $magnitude $magnitude] 95]]
    near [dict get $figures return_loss_db] [expr {20.0 * log10($magnitude)}] 1e-3
    near [dict get $figures return_loss_db] -28.34 0.01
}

test post_return_loss_worst_either_order {
    near [dict get [run_post return_loss [raw_reflections {0.1 0.2 0.05}]] return_loss_db] -13.979 1e-3
    near [dict get [run_post return_loss [raw_reflections {0.05 0.2 0.1}]] return_loss_db] -13.979 1e-3
    near [dict get [run_post return_loss [raw_reflections {0.316 0.1 0.1}]] return_loss_db] -10.005 1e-2
}

test post_return_loss_missing_or_garbled {
    fails {run_post return_loss {}} "*"
    fails {run_post return_loss {"raw reflection 2.44e9 0.1"}} "*"
    fails {run_post return_loss {"raw reflection 2.44e9 0.1 abc"}} "*"
    fails {run_post return_loss {"raw reflection 2.44e9 1.5 0.2"}} "*"
}
