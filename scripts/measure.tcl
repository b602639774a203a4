# ------------------------------------------------------------------------------
# measure.tcl   Phase, swing, fit and readback arithmetic
# ------------------------------------------------------------------------------

namespace eval measure {
    variable degree [expr {180.0 / acos(-1.0)}]
    namespace export figure centred
}

# ------------------------------------------------------------------------------
# Raw lines
# ------------------------------------------------------------------------------

# Every 'raw KIND ...' line of an ngspice log, as {KIND word ...} lists. A raw
# line whose numeric fields do not read as numbers is an error, never skipped.
proc measure::read_raw {path} {
    if {![file readable $path]} {
        error "measure: no log at $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle

    set records {}
    foreach line [split $text "\n"] {
        if {![regexp {^raw\s+(\S+)\s*(.*)$} [string trim $line] -> kind rest]} {
            continue
        }
        set fields [regexp -all -inline {\S+} $rest]
        set start [expr {$kind eq "phasor" ? 1 : 0}]
        foreach field [lrange $fields $start end] {
            if {![string is double -strict $field]} {
                error "measure: garbled raw line '$line'"
            }
        }
        lappend records [list $kind {*}$fields]
    }
    if {[llength $records] == 0} {
        error "measure: $path holds no raw lines"
    }
    return $records
}

# Records of one kind, without their kind word
proc measure::records {records kind} {
    set found {}
    foreach record $records {
        if {[lindex $record 0] eq $kind} {
            lappend found [lrange $record 1 end]
        }
    }
    return $found
}

# The one record of a kind; none or several is an error
proc measure::record {records kind} {
    set found [records $records $kind]
    if {[llength $found] != 1} {
        error "measure: expected one raw $kind line, found [llength $found]"
    }
    return [lindex $found 0]
}

# {tag {ta tb C S}} of every phasor line; a tag seen twice is an error
proc measure::phasors {records} {
    set table [dict create]
    foreach record [records $records phasor] {
        if {[llength $record] != 5} {
            error "measure: phasor line '$record' needs TAG TA TB C S"
        }
        set tag [lindex $record 0]
        if {[dict exists $table $tag]} {
            error "measure: phasor $tag printed twice"
        }
        dict set table $tag [lrange $record 1 end]
    }
    return $table
}

proc measure::phasor {table tag} {
    if {![dict exists $table $tag]} {
        error "measure: no phasor $tag"
    }
    return [dict get $table $tag]
}

# ------------------------------------------------------------------------------
# Phase and amplitude
# ------------------------------------------------------------------------------

# Wrapped to (-180, 180]
proc measure::wrap {degrees} {
    set wrapped [expr {$degrees - 360.0 * ceil(($degrees - 180.0) / 360.0)}]
    return [expr {$wrapped == -180.0 ? 180.0 : $wrapped}]
}

# Phase in degrees of A cos(w t + phase) from its cos and sin integrals
proc measure::phase {cosine sine} {
    variable degree
    if {$cosine == 0.0 && $sine == 0.0} {
        error "measure: a phasor of zero has no phase"
    }
    return [expr {atan2(-$sine, $cosine) * $degree}]
}

# Peak amplitude A from the integrals over the window
proc measure::amplitude {start stop cosine sine} {
    if {$stop <= $start} {
        error "measure: empty window $start to $stop"
    }
    return [expr {2.0 * hypot($cosine, $sine) / ($stop - $start)}]
}

# Phase of the LO against the reference in the window PREFIX, wrapped
proc measure::window_phase {table prefix} {
    lassign [phasor $table ${prefix}_lo] - - cosine sine
    lassign [phasor $table ${prefix}_ref] - - ref_cosine ref_sine
    return [wrap [expr {[phase $cosine $sine] - [phase $ref_cosine $ref_sine]}]]
}

# Peak amplitude of the LO in the window PREFIX
proc measure::window_peak {table prefix} {
    lassign [phasor $table ${prefix}_lo] start stop cosine sine
    return [amplitude $start $stop $cosine $sine]
}

# ------------------------------------------------------------------------------
# Lock
# ------------------------------------------------------------------------------

# Locked when two back-to-back windows agree in phase within drift degrees
# and the output is there at all, since a dead output has no phase.
proc measure::locked {table first second {drift 2.0} {least 0.1}} {
    foreach prefix [list $first $second] {
        if {[window_peak $table $prefix] < $least} {
            return 0
        }
    }
    set moved [wrap [expr {[window_phase $table $second] - [window_phase $table $first]}]]
    return [expr {abs($moved) <= $drift}]
}

# The raw centre line as a dict; centred is 1 only for a free-running
# oscillator whose frequency was brought within 0.5 MHz of fref
proc measure::centre {records} {
    set keys {vcentre free_hz free_vppd slope centred passes}
    set values [record $records centre]
    if {[llength $values] != [llength $keys]} {
        error "measure: raw centre line needs [llength $keys] fields"
    }
    set found [dict create]
    foreach key $keys value $values {
        dict set found $key $value
    }
    return $found
}

# A figure as sign-off reads it, 'NAME = VALUE'; nan where none could be had
proc measure::figure {name value} {
    if {$value eq "nan"} {
        puts "$name = nan"
    } else {
        puts [format "%s = %.6g" $name $value]
    }
}

# Whether the raw centre line says centred; where not, says why and prints
# every figure of names as nan, which fails its row
proc measure::centred {records names} {
    set centre [centre $records]
    if {[dict get $centre centred] == 1} {
        return 1
    }
    puts "not centred: free-running [dict get $centre free_hz] Hz, [dict get $centre free_vppd] Vppd,\
          vctrl [dict get $centre vcentre] V after [dict get $centre passes] runs"
    foreach name $names {
        figure $name nan
    }
    return 0
}

# ------------------------------------------------------------------------------
# Quadrant steps
# ------------------------------------------------------------------------------

# Steps from code k to k+1 (3 to 0 last), wrapped, from the four code phases
proc measure::steps {phases} {
    if {[llength $phases] != 4} {
        error "measure: four code phases needed, got [llength $phases]"
    }
    set found {}
    for {set code 0} {$code < 4} {incr code} {
        set next [expr {($code + 1) % 4}]
        lappend found [wrap [expr {[lindex $phases $next] - [lindex $phases $code]}]]
    }
    return $found
}

# Largest departure of a step from +90 degrees, as a magnitude
proc measure::step_error {phases} {
    set worst 0.0
    foreach step [steps $phases] {
        set worst [expr {max($worst, abs($step - 90.0))}]
    }
    return $worst
}

# Departure of Q from 90 degrees ahead of I, as a magnitude
proc measure::quadrature_error {phase_i phase_q} {
    return [expr {abs([wrap [expr {$phase_q - $phase_i}]] - 90.0)}]
}

# Largest over smallest, in dB
proc measure::spread_db {values} {
    if {[llength $values] == 0} {
        error "measure: no values"
    }
    set low [tcl::mathfunc::min {*}$values]
    set high [tcl::mathfunc::max {*}$values]
    if {$low <= 0} {
        error "measure: a swing of $low has no dB spread"
    }
    return [expr {20.0 * log10($high / $low)}]
}

# ------------------------------------------------------------------------------
# Line fit
# ------------------------------------------------------------------------------

# Largest residual magnitude of the least-squares line through the points
proc measure::fit_error {xs ys} {
    set count [llength $xs]
    if {$count < 3 || $count != [llength $ys]} {
        error "measure: a line fit needs three or more x, y pairs"
    }
    set mean_x [expr {[tcl::mathop::+ {*}$xs] / double($count)}]
    set mean_y [expr {[tcl::mathop::+ {*}$ys] / double($count)}]
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $mean_x) ** 2}]
        set sxy [expr {$sxy + ($x - $mean_x) * ($y - $mean_y)}]
    }
    if {$sxx == 0.0} {
        error "measure: a line fit needs more than one x"
    }
    set gain [expr {$sxy / $sxx}]
    set worst 0.0
    foreach x $xs y $ys {
        set worst [expr {max($worst, abs($y - $mean_y - $gain * ($x - $mean_x)))}]
    }
    return $worst
}

# ------------------------------------------------------------------------------
# Readback
# ------------------------------------------------------------------------------

# The detector reads V_k = A cos(phi_k + theta_det). Of the four adjacent
# pairs (k, k+1), 3 to 0 last, the one whose reading angle
# atan2(-V_k+1, V_k) lies nearest 90 degrees is used, the lower k on a tie.
# Returns {k phi_k}.
proc measure::readback {readings theta_det} {
    variable degree
    if {[llength $readings] != 4} {
        error "measure: four detector readings needed, got [llength $readings]"
    }
    set best -1
    set best_distance 0.0
    set best_angle 0.0
    for {set code 0} {$code < 4} {incr code} {
        set next [lindex $readings [expr {($code + 1) % 4}]]
        set angle [expr {atan2(-$next, [lindex $readings $code]) * $degree}]
        set distance [expr {abs([wrap [expr {$angle - 90.0}]])}]
        if {$best < 0 || $distance < $best_distance} {
            set best $code
            set best_distance $distance
            set best_angle $angle
        }
    }
    return [list $best [wrap [expr {$best_angle - $theta_det}]]]
}

# ------------------------------------------------------------------------------
# Detector offset
# ------------------------------------------------------------------------------

# Readings V_k = A cos(phi + 90 k + theta) + offset in the four LO phases k.
# Returns {offset A}, the offset as the mean of the four and A as
# hypot((V0 - V2)/2, (V1 - V3)/2).
proc measure::detector {readings} {
    if {[llength $readings] != 4} {
        error "measure: four detector readings needed, got [llength $readings]"
    }
    lassign $readings v0 v1 v2 v3
    set offset [expr {($v0 + $v1 + $v2 + $v3) / 4.0}]
    set peak [expr {hypot(($v0 - $v2) / 2.0, ($v1 - $v3) / 2.0)}]
    if {$peak == 0.0} {
        error "measure: detector readings with no peak"
    }
    return [list $offset $peak]
}

# ------------------------------------------------------------------------------
# Model parameters
# ------------------------------------------------------------------------------

# Readings V_k = A cos(phi_k + theta) + offset at LO phases phi_k (degrees),
# fitted by least squares as a cos(phi) - b sin(phi) + offset. Returns
# {A theta offset}, theta in degrees.
proc measure::detector_fit {phases readings} {
    variable degree
    if {[llength $phases] < 3 || [llength $phases] != [llength $readings]} {
        error "measure: a detector fit needs three or more phase, reading pairs"
    }
    set normal {{0 0 0} {0 0 0} {0 0 0}}
    set right {0 0 0}
    foreach phase $phases reading $readings {
        set row [list [expr {cos($phase / $degree)}] [expr {-sin($phase / $degree)}] 1.0]
        for {set i 0} {$i < 3} {incr i} {
            lset right $i [expr {[lindex $right $i] + [lindex $row $i] * $reading}]
            for {set j 0} {$j < 3} {incr j} {
                lset normal $i $j [expr {[lindex $normal $i $j] + [lindex $row $i] * [lindex $row $j]}]
            }
        }
    }
    lassign [solve3 $normal $right] a b offset
    set gain [expr {hypot($a, $b)}]
    set scale [tcl::mathfunc::max {*}[lmap reading $readings {expr {abs($reading)}}]]
    if {$gain <= 1e-9 * $scale || $gain == 0.0} {
        error "measure: detector readings with no gain"
    }
    return [list $gain [expr {atan2($b, $a) * $degree}] $offset]
}

# Gaussian elimination with partial pivoting on a 3 x 3 system
proc measure::solve3 {matrix right} {
    for {set column 0} {$column < 3} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < 3} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        if {abs([lindex $matrix $pivot $column]) < 1e-12} {
            error "measure: singular system"
        }
        if {$pivot != $column} {
            set swap [lindex $matrix $pivot]
            lset matrix $pivot [lindex $matrix $column]
            lset matrix $column $swap
            set swap [lindex $right $pivot]
            lset right $pivot [lindex $right $column]
            lset right $column $swap
        }
        for {set row [expr {$column + 1}]} {$row < 3} {incr row} {
            set factor [expr {[lindex $matrix $row $column] / [lindex $matrix $column $column]}]
            for {set k $column} {$k < 3} {incr k} {
                lset matrix $row $k [expr {[lindex $matrix $row $k] - $factor * [lindex $matrix $column $k]}]
            }
            lset right $row [expr {[lindex $right $row] - $factor * [lindex $right $column]}]
        }
    }
    set result {0 0 0}
    for {set row 2} {$row >= 0} {incr row -1} {
        set sum [lindex $right $row]
        for {set k [expr {$row + 1}]} {$k < 3} {incr k} {
            set sum [expr {$sum - [lindex $matrix $row $k] * [lindex $result $k]}]
        }
        lset result $row [expr {$sum / [lindex $matrix $row $row]}]
    }
    return $result
}

# Lock range each side from the tank's phase against the reference (degrees)
# at three free-running detunings f0 - fref (Hz), one below zero, one near it
# and one above, given as {detuning phase} pairs. Adler's relation
# sin(phase - inject) = (f0 - fref)/lock, with the lock range of the side the
# phase is on, gives {lock_up lock_down inject}: lock_up where f0 lies above
# the reference, inject the tank's phase at zero detuning.
proc measure::lock_range {points} {
    variable degree
    if {[llength $points] != 3} {
        error "measure: a lock range needs three detunings, got [llength $points]"
    }
    lassign [lsort -real -index 0 $points] below centre above
    lassign $below below_hz below_phase
    lassign $centre centre_hz centre_phase
    lassign $above above_hz above_phase
    if {$below_hz >= 0 || $above_hz <= 0 || abs($centre_hz) >= min(-$below_hz, $above_hz)} {
        error "measure: detunings $below_hz, $centre_hz, $above_hz Hz do not bracket the centre"
    }
    if {[wrap [expr {$above_phase - $centre_phase}]] <= 0.0 || [wrap [expr {$centre_phase - $below_phase}]] <= 0.0} {
        error "measure: tank phase does not rise with the detuning"
    }
    set inject $centre_phase
    for {set pass 0} {$pass < 50} {incr pass} {
        set up [expr {sin([wrap [expr {$above_phase - $inject}]] / $degree)}]
        set down [expr {sin([wrap [expr {$inject - $below_phase}]] / $degree)}]
        if {$up <= 0.0 || $down <= 0.0} {
            error "measure: no lock range fits the phases"
        }
        set lock_up [expr {$above_hz / $up}]
        set lock_down [expr {-$below_hz / $down}]
        set lock [expr {$centre_hz >= 0 ? $lock_up : $lock_down}]
        if {abs($centre_hz) >= $lock} {
            error "measure: the centre lies outside the lock range"
        }
        set inject [expr {$centre_phase - asin($centre_hz / $lock) * $degree}]
    }
    return [list $lock_up $lock_down $inject]
}

# x where the sampled curve first reaches y, linear between samples
proc measure::crossing {xs ys target} {
    if {[llength $xs] < 2 || [llength $xs] != [llength $ys]} {
        error "measure: a crossing needs two or more x, y pairs"
    }
    for {set index 1} {$index < [llength $xs]} {incr index} {
        set y0 [lindex $ys [expr {$index - 1}]]
        set y1 [lindex $ys $index]
        if {($y0 - $target) * ($y1 - $target) <= 0 && $y0 != $y1} {
            set x0 [lindex $xs [expr {$index - 1}]]
            set x1 [lindex $xs $index]
            return [expr {$x0 + ($x1 - $x0) * ($target - $y0) / ($y1 - $y0)}]
        }
    }
    error "measure: the curve never reaches $target"
}

# Largest difference between two lists of phases, wrapped, as a magnitude
proc measure::agreement {first second} {
    if {[llength $first] == 0 || [llength $first] != [llength $second]} {
        error "measure: agreement needs two lists of equal length"
    }
    set worst 0.0
    foreach a $first b $second {
        set worst [expr {max($worst, abs([wrap [expr {$b - $a}]]))}]
    }
    return $worst
}
