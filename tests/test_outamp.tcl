# ------------------------------------------------------------------------------
# test_outamp.tcl   Swing of the output amplifier bench
# ------------------------------------------------------------------------------

# Raw lines of a run: the target, the drive phasor of each window at drive
# Vppd (twice its fundamental's peak) and the swings of the two windows
proc raw_outamp {drive swings {target 0.389} {found 1}} {
    set span 4.0e-9
    set lines [list "raw target $target $found"]
    foreach window {0 1} swing $swings {
        set start [expr {2.0e-8 + $window * $span}]
        set stop [expr {$start + $span}]
        lappend lines "raw phasor drive$window $start $stop [integrals [expr {$drive / 2.0}] 30 $span]"
        lappend lines "raw swing $window $swing"
    }
    return $lines
}

test post_outamp_swing_known {
    set figures [run_post outamp_swing [raw_outamp 0.389 {0.71 0.715}]]
    near [dict get $figures swing_vppd] 0.71 1e-6
    near [dict get $figures drive_vppd] 0.389 1e-4
    set figures [run_post outamp_swing [raw_outamp 0.389 {0.52 0.515}]]
    near [dict get $figures swing_vppd] 0.515 1e-6
    set figures [run_post outamp_swing [raw_outamp 0.8 {1.1 1.1} 0.8]]
    near [dict get $figures swing_vppd] 1.1 1e-6
    near [dict get $figures drive_vppd] 0.8 1e-4
}

test post_outamp_swing_off_target {
    set figures [run_post outamp_swing [raw_outamp 0.1945 {0.5 0.5}]]
    near [dict get $figures drive_vppd] 0.1945 1e-4
    if {[dict get $figures swing_vppd] ne "nan"} {
        error "a drive at half its target gave a swing"
    }
    set figures [run_post outamp_swing [raw_outamp 0.778 {0.9 0.9}]]
    if {[dict get $figures swing_vppd] ne "nan"} {
        error "a drive at twice its target gave a swing"
    }
    set figures [run_post outamp_swing [raw_outamp 0.389 {0.7 0.7} 0.389 0]]
    if {[dict get $figures swing_vppd] ne "nan"} {
        error "a run that never reached its drive gave a swing"
    }
}

test post_outamp_swing_unsettled {
    foreach swings {{0.6 0.7} {0.7 0.6}} {
        set figures [run_post outamp_swing [raw_outamp 0.389 $swings]]
        if {[dict get $figures swing_vppd] ne "nan"} {
            error "windows of $swings Vppd gave a swing"
        }
    }
}

test post_outamp_swing_missing_or_garbled {
    set lines [raw_outamp 0.389 {0.71 0.71}]
    if {![catch {run_post outamp_swing [lrange $lines 1 end]}]} {
        error "a log without its target passed"
    }
    if {![catch {run_post outamp_swing [lrange $lines 0 3]}]} {
        error "a log without its second window passed"
    }
    if {![catch {run_post outamp_swing [lreplace $lines 2 2 "raw swing 0 x"]}]} {
        error "a garbled swing passed"
    }
    if {![catch {run_post outamp_swing [lreplace $lines 1 1]}]} {
        error "a log without its first drive passed"
    }
    if {![catch {run_post outamp_swing [lreplace $lines 4 4 "raw swing 0 0.71"]}]} {
        error "a window printed twice passed"
    }
    if {![catch {run_post outamp_swing [lreplace $lines 0 0 "raw target 0.389"]}]} {
        error "a target line without its flag passed"
    }
}
