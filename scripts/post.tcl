# ------------------------------------------------------------------------------
# post.tcl   Bench figures from the raw lines of a run
# ------------------------------------------------------------------------------
#
# usage: tclsh scripts/post.tcl BENCH [LOG]
# LOG defaults to $SIGNOFF_DIR/run.log. A figure that cannot be had (no lock,
# no centre) is printed as nan, which fails its row.

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval post {
    namespace import ::measure::figure ::measure::centred
}

# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

proc post::function_tt {records} {
    set table [measure::phasors $records]
    set centres [measure::records $records centre]
    if {[llength $centres] != 3} {
        error "post: function_tt needs three raw centre lines, found [llength $centres]"
    }
    set count 0
    for {set channel 0} {$channel < 3} {incr channel} {
        if {[lindex $centres $channel 4] != 1} {
            puts "channel $channel: not centred, no state counted"
            continue
        }
        for {set code 0} {$code < 4} {incr code} {
            set prefix f${channel}k${code}
            if {[measure::locked $table ${prefix}a ${prefix}b]} {
                incr count
            } else {
                puts "channel $channel code $code: not locked"
            }
        }
    }
    figure locked_states $count
}

# The sequencer's strobes as {code {rise fall level0 level1}}, a rise of -1
# where the run saw none; a code missing or printed twice is an error
proc post::strobes {records} {
    set strobes [dict create]
    foreach record [measure::records $records strobe] {
        if {[llength $record] != 5} {
            error "strobe line '$record' needs CODE RISE FALL LEVEL0 LEVEL1"
        }
        set code [lindex $record 0]
        if {$code ni {0 1 2 3}} {
            error "strobe of code $code, expected 0 to 3"
        }
        if {[dict exists $strobes $code]} {
            error "strobe of code $code printed twice"
        }
        dict set strobes $code [lrange $record 1 end]
    }
    for {set code 0} {$code < 4} {incr code} {
        if {![dict exists $strobes $code]} {
            error "no strobe line for code $code"
        }
    }
    return $strobes
}

# Why a code's dwell is not where the sequencer puts it, or "" where it is.
# The strobe is high for one clock, 6 clocks into the dwell, whose code steps
# 8 clocks after the last; dwell 0 starts at tmode, and its strobe may come
# one clock late since tmode is not synchronised. The core must read the
# code at the strobe, and both lock windows must lie inside the dwell.
proc post::dwell_problem {table strobes code clock tmode} {
    set slack [expr {0.2 * $clock}]
    lassign [dict get $strobes $code] rise fall level0 level1
    if {$rise < 0} {
        return "no strobe"
    }
    set width [expr {$fall - $rise}]
    if {abs($width - $clock) > $slack} {
        return [format "strobe %.3g ns wide, expected one clock of %.3g ns" [expr {$width * 1e9}] [expr {$clock * 1e9}]]
    }
    if {$code == 0} {
        set delay [expr {($rise - $tmode) / $clock}]
        if {$delay <= 5.0 || $delay > 7.0 + $slack / $clock} {
            return [format "strobe %.3g clocks after tmode, expected 5 to 7" $delay]
        }
        set start $tmode
    } else {
        lassign [dict get $strobes [expr {$code - 1}]] previous
        if {$previous < 0} {
            return "no strobe in the dwell before"
        }
        set spacing [expr {($rise - $previous) / $clock}]
        if {abs($spacing - 8.0) > $slack / $clock} {
            return [format "strobe %.3g clocks after the last, expected 8" $spacing]
        }
        set start [expr {$rise - 6 * $clock}]
    }
    set seen [expr {($level0 > 0.5 ? 1 : 0) + ($level1 > 0.5 ? 2 : 0)}]
    if {$seen != $code} {
        return "code $seen at the core during the strobe"
    }
    set end [expr {$rise + 2 * $clock}]
    foreach window [list k${code}a k${code}b] {
        lassign [measure::phasor $table ${window}_lo] from to
        if {$from < $start || $to > $end} {
            return "window $window outside the dwell"
        }
    }
    return ""
}

# A code counts where its dwell is where the sequencer puts it and the LO is
# locked in both windows
proc post::function {records} {
    if {![centred $records {}]} {
        figure locked_codes 0
        return
    }
    set table [measure::phasors $records]
    set clock [lindex [measure::record $records clock] 0]
    set tmode [lindex [measure::record $records tmode] 0]
    if {$clock <= 0 || $tmode <= 0} {
        error "clock $clock s and tmode at $tmode s, both must be positive"
    }
    set strobes [strobes $records]
    set count 0
    for {set code 0} {$code < 4} {incr code} {
        set problem [dwell_problem $table $strobes $code $clock $tmode]
        if {$problem ne ""} {
            puts "code $code: $problem"
        } elseif {[measure::locked $table k${code}a k${code}b]} {
            incr count
        } else {
            puts "code $code: not locked"
        }
    }
    figure locked_codes $count
}

proc post::quadrant {records} {
    set names {step_error_deg swing_min_vppd swing_spread_db idd_ma out_peak_v}
    set fine [measure::records $records fine_swing]
    if {[llength $fine]} {
        lappend names fine_swing_min_vppd fine_swing_spread_db
    }
    if {![centred $records $names]} {
        return
    }
    set table [measure::phasors $records]

    set phases {}
    set unlocked 0
    for {set code 0} {$code < 4} {incr code} {
        if {![measure::locked $table k${code}a k${code}b]} {
            puts "code $code: not locked"
            incr unlocked
        }
        lappend phases [measure::window_phase $table k${code}b]
    }
    if {$unlocked} {
        figure step_error_deg nan
    } else {
        puts "code phases: [lmap phase $phases {format %.2f $phase}] deg"
        figure step_error_deg [measure::step_error $phases]
    }

    set swings {}
    foreach record [measure::records $records swing] {
        lappend swings [lindex $record 1]
    }
    if {[llength $swings] != 4} {
        error "post: quadrant needs four raw swing lines, found [llength $swings]"
    }
    figure swing_min_vppd [tcl::mathfunc::min {*}$swings]
    figure swing_spread_db [measure::spread_db $swings]
    figure idd_ma [expr {-1e3 * [lindex [measure::record $records idd] 0]}]
    figure out_peak_v [tcl::mathfunc::max {*}[measure::record $records out_peak]]

    if {[llength $fine]} {
        fine_swing $table $phases $fine
    }
}

# Swing of the four codes at each fine-phase side (0 below the centre in
# frequency, 1 above), and the fine phase reached against the centre's codes
proc post::fine_swing {table centre_phases readings} {
    set swings [dict create]
    foreach reading $readings {
        if {[llength $reading] != 3} {
            error "fine_swing line '$reading' needs SIDE CODE VPPD"
        }
        lassign $reading side code swing
        set side [expr {int($side)}]
        set code [expr {int($code)}]
        if {$side ni {0 1} || $code < 0 || $code > 3} {
            error "fine_swing line '$reading': side 0 or 1 and code 0 to 3 expected"
        }
        if {[dict exists $swings $side $code]} {
            error "fine_swing side $side code $code printed twice"
        }
        dict set swings $side $code $swing
    }

    set unlocked 0
    set spreads {}
    set all {}
    foreach side {0 1} {
        set moved {}
        set side_swings {}
        for {set code 0} {$code < 4} {incr code} {
            if {![dict exists $swings $side $code]} {
                error "no fine_swing line for side $side code $code"
            }
            lappend side_swings [dict get $swings $side $code]
            set prefix f${side}k${code}
            if {![measure::locked $table ${prefix}a ${prefix}b]} {
                puts "side $side code $code: not locked"
                incr unlocked
                continue
            }
            lappend moved [measure::wrap [expr {[measure::window_phase $table ${prefix}b] - [lindex $centre_phases $code]}]]
        }
        lappend all {*}$side_swings
        lappend spreads [measure::spread_db $side_swings]
        puts "side $side: fine phase [lmap value $moved {format %.1f $value}] deg,\
              swing [lmap value $side_swings {format %.3f $value}] Vppd"
    }
    if {$unlocked} {
        figure fine_swing_min_vppd nan
        figure fine_swing_spread_db nan
        return
    }
    figure fine_swing_min_vppd [tcl::mathfunc::min {*}$all]
    figure fine_swing_spread_db [tcl::mathfunc::max {*}$spreads]
}

proc post::quadmc {records} {
    set table [measure::phasors $records]
    set phases {}
    for {set code 0} {$code < 4} {incr code} {
        lappend phases [measure::window_phase $table k$code]
    }
    foreach name {step01_deg step12_deg step23_deg step30_deg} step [measure::steps $phases] {
        figure $name $step
    }
}

# Filter alone: I and Q phasors and the input's over one window
proc post::ppf_quadrature {records} {
    set table [measure::phasors $records]
    set phases [dict create]
    set peaks [dict create]
    foreach tag {input i q} {
        lassign [measure::phasor $table $tag] start stop cosine sine
        dict set phases $tag [measure::phase $cosine $sine]
        dict set peaks $tag [measure::amplitude $start $stop $cosine $sine]
    }
    puts [format "phases: input %.3f, I %.3f, Q %.3f deg" \
              [dict get $phases input] [dict get $phases i] [dict get $phases q]]
    figure quad_error_deg [measure::quadrature_error [dict get $phases i] [dict get $phases q]]
    figure gain_db [expr {20.0 * log10([dict get $peaks i] / [dict get $peaks input])}]
}

# Steps of the selector alone; a code whose output is missing has no phase
proc post::selector_step {records} {
    set names {step01_deg step12_deg step23_deg step30_deg step_error_deg}
    set table [measure::phasors $records]
    set phases {}
    set dead 0
    for {set code 0} {$code < 4} {incr code} {
        if {[measure::window_peak $table k$code] < 0.1} {
            puts "code $code: no output"
            incr dead
            continue
        }
        lappend phases [measure::window_phase $table k$code]
    }
    if {$dead} {
        foreach name $names {
            figure $name nan
        }
        return
    }
    foreach name [lrange $names 0 3] step [measure::steps $phases] {
        figure $name $step
    }
    figure step_error_deg [measure::step_error $phases]
}

proc post::settling {records} {
    set names {code_error_deg control_error_deg}
    if {![centred $records $names]} {
        return
    }
    set table [measure::phasors $records]
    foreach name $names step {code control} {
        if {![measure::locked $table ${step}finala ${step}finalb]} {
            puts "$step step: not locked at the end"
            figure $name nan
            continue
        }
        set moved [expr {[measure::window_phase $table ${step}50] - [measure::window_phase $table ${step}finalb]}]
        figure $name [expr {abs([measure::wrap $moved])}]
    }
}

proc post::readback {records} {
    set names {error_deg mode_shift_deg}
    if {![centred $records $names]} {
        return
    }
    set table [measure::phasors $records]
    set theta_det [lindex [measure::record $records theta_det] 0]

    set readings [dict create]
    foreach record [measure::records $records reading] {
        lassign $record place code value
        dict set readings [expr {int($place)}] [expr {int($code)}] $value
    }

    set worst_error 0.0
    set worst_shift 0.0
    set unlocked 0
    for {set place 0} {$place < 3} {incr place} {
        set values {}
        set normal {}
        for {set code 0} {$code < 4} {incr code} {
            if {![dict exists $readings $place $code]} {
                error "post: no reading for setting $place code $code"
            }
            lappend values [dict get $readings $place $code]
            if {![measure::locked $table r${place}n${code}a r${place}n${code}b]} {
                puts "setting $place code $code: not locked"
                incr unlocked
            }
            set phase [measure::window_phase $table r${place}n${code}b]
            lappend normal $phase
            set shift [measure::wrap [expr {[measure::window_phase $table r${place}t${code}] - $phase}]]
            set worst_shift [expr {max($worst_shift, abs($shift))}]
        }
        lassign [measure::readback $values $theta_det] chosen recovered
        set error [expr {abs([measure::wrap [expr {$recovered - [lindex $normal $chosen]}]])}]
        puts [format "setting %d: pair %d-%d, recovered %.2f deg, normal mode %.2f deg" \
                  $place $chosen [expr {($chosen + 1) % 4}] $recovered [lindex $normal $chosen]]
        set worst_error [expr {max($worst_error, $error)}]
    }
    if {$unlocked} {
        figure error_deg nan
        figure mode_shift_deg nan
        return
    }
    figure error_deg $worst_error
    figure mode_shift_deg $worst_shift
}

proc post::detector_offset {records} {
    set readings [dict create]
    foreach record [measure::records $records reading] {
        if {[llength $record] != 2} {
            error "reading line '$record' needs CODE VALUE"
        }
        lassign $record code value
        if {$code ni {0 1 2 3}} {
            error "reading of code $code, expected 0 to 3"
        }
        if {[dict exists $readings $code]} {
            error "reading of code $code printed twice"
        }
        dict set readings $code $value
    }
    set values {}
    for {set code 0} {$code < 4} {incr code} {
        if {![dict exists $readings $code]} {
            error "no reading for code $code"
        }
        lappend values [dict get $readings $code]
    }
    lassign [measure::detector $values] offset peak
    puts "readings: [lmap value $values {format %.6f $value}] V"
    figure offset_pct [expr {100.0 * $offset / $peak}]
    figure peak_v $peak
}

# Amplifier alone: swing of lo_p - lo_n in two back-to-back windows at the
# drive the run was brought to. A run whose drive missed its target, or whose
# windows disagree by more than 2 %, has no swing.
proc post::outamp_swing {records} {
    lassign [measure::record $records target] target found
    if {$target eq "" || $found eq "" || $target <= 0} {
        error "target line needs a positive VPPD and a found flag"
    }
    set table [measure::phasors $records]
    set swings [dict create]
    foreach record [measure::records $records swing] {
        if {[llength $record] != 2} {
            error "swing line '$record' needs WINDOW VPPD"
        }
        lassign $record window value
        if {$window ni {0 1}} {
            error "swing of window $window, expected 0 or 1"
        }
        if {[dict exists $swings $window]} {
            error "swing of window $window printed twice"
        }
        dict set swings $window $value
    }
    set drives {}
    foreach window {0 1} {
        if {![dict exists $swings $window]} {
            error "no swing for window $window"
        }
        lassign [measure::phasor $table drive$window] start stop cosine sine
        lappend drives [expr {2.0 * [measure::amplitude $start $stop $cosine $sine]}]
    }
    set values [dict values $swings]
    set drive [tcl::mathfunc::min {*}$drives]
    set low [tcl::mathfunc::min {*}$values]
    set high [tcl::mathfunc::max {*}$values]
    puts [format "drive %.4f and %.4f Vppd against %.4f, swing %.4f and %.4f Vppd" \
              {*}$drives $target {*}$values]
    figure drive_vppd $drive
    foreach value $drives {
        if {!$found || abs($value / $target - 1.0) > 0.01} {
            puts "drive off its target"
            figure swing_vppd nan
            return
        }
    }
    if {$low <= 0 || $high / $low - 1.0 > 0.02} {
        puts "swing not settled"
        figure swing_vppd nan
        return
    }
    figure swing_vppd $low
}

# Oscillator alone, free-running at both ends of the control range: the
# smaller margin of the two ends past the band, in MHz
proc post::vco_range {records} {
    set supply [lindex [measure::record $records supply] 0]
    set ends [measure::records $records freerun]
    if {[llength $ends] != 2} {
        error "vco_range needs two raw freerun lines, found [llength $ends]"
    }
    foreach end $ends {
        if {[llength $end] != 3} {
            error "freerun line '$end' needs VCTRL HZ VPPD"
        }
    }
    lassign [lsort -real -index 0 $ends] low high
    foreach end [list $low $high] expected [list 0.1 [expr {$supply - 0.1}]] {
        if {abs([lindex $end 0] - $expected) > 1e-3} {
            error "freerun at vctrl [lindex $end 0] V, expected $expected V"
        }
    }
    puts [format "f0 %.2f MHz at %.2f V, %.2f MHz at %.2f V; swing %.3f and %.3f Vppd" \
              [expr {[lindex $low 1] / 1e6}] [lindex $low 0] [expr {[lindex $high 1] / 1e6}] [lindex $high 0] \
              [lindex $low 2] [lindex $high 2]]
    if {[lindex $low 1] <= 0 || [lindex $high 1] <= 0} {
        puts "oscillator dead at an end of the control range"
        figure cover_mhz nan
        return
    }
    set below [expr {2320.0 - [lindex $low 1] / 1e6}]
    set above [expr {[lindex $high 1] / 1e6 - 2560.0}]
    figure low_mhz [expr {[lindex $low 1] / 1e6}]
    figure high_mhz [expr {[lindex $high 1] / 1e6}]
    figure cover_mhz [expr {min($below, $above)}]
}

proc post::linearity {records} {
    set names {error_deg error55_deg}
    if {![centred $records $names]} {
        return
    }
    set table [measure::phasors $records]
    set settings [measure::records $records setting]
    set spans [lsort -unique [lmap record $settings {expr {int([lindex $record 0])}}]]
    foreach name $names span {0 1} {
        if {$span ni $spans} {
            puts "span $span: not run"
            continue
        }
        set xs {}
        set ys {}
        set unlocked 0
        for {set index 0} {$index < 7} {incr index} {
            set prefix s${span}n${index}
            if {![measure::locked $table ${prefix}a ${prefix}b]} {
                puts "span $span setting $index: not locked"
                incr unlocked
            }
        }
        if {$unlocked} {
            figure $name nan
            continue
        }
        set middle [measure::window_phase $table s${span}n3b]
        foreach record $settings {
            lassign $record which index level
            if {$which != $span} {
                continue
            }
            lappend xs $level
            set index [expr {int($index)}]
            lappend ys [measure::wrap [expr {[measure::window_phase $table s${span}n${index}b] - $middle}]]
        }
        puts "span $span: [lmap y $ys {format %.2f $y}] deg"
        figure $name [measure::fit_error $xs $ys]
    }
}

# Largest fine phase from the centre reached while still locked, walking out
# one side from setting first to last, and whether a step past it unlocked
proc post::reach {table first last} {
    if {![measure::locked $table n${first}a n${first}b]} {
        return {-1 0}
    }
    set centre [measure::window_phase $table n${first}b]
    set reach 0.0
    for {set setting [expr {$first + 1}]} {$setting <= $last} {incr setting} {
        if {![measure::locked $table n${setting}a n${setting}b]} {
            return [list $reach 1]
        }
        set moved [measure::wrap [expr {[measure::window_phase $table n${setting}b] - $centre}]]
        set reach [expr {max($reach, abs($moved))}]
    }
    return [list $reach 0]
}

# Settings 0 to UP_STEPS walk up from the centre and the next DOWN_STEPS + 1
# walk down from it; a side whose last step is still locked did not reach the
# lock edge, and its reach is then only a lower bound
proc post::finerange {records} {
    if {![centred $records {range_deg}]} {
        return
    }
    set stair [measure::record $records stair]
    if {[llength $stair] != 2 || ![string is integer -strict [lindex $stair 0]] \
            || ![string is integer -strict [lindex $stair 1]]} {
        error "stair line '$stair' needs UP_STEPS DOWN_STEPS"
    }
    lassign $stair up_steps down_steps
    set table [measure::phasors $records]
    lassign [reach $table 0 $up_steps] up up_edge
    set first [expr {$up_steps + 1}]
    lassign [reach $table $first [expr {$first + $down_steps}]] down down_edge
    puts [format "reach: %.2f deg up, %.2f deg down" $up $down]
    if {$up < 0 || $down < 0} {
        puts "centre: not locked"
        figure range_deg nan
        return
    }
    foreach side {up down} edge [list $up_edge $down_edge] {
        if {!$edge} {
            puts "$side: lock edge not reached, still locked at the last step"
        }
    }
    figure range_deg [expr {min($up, $down)}]
}

# Worst reflection of ref_in over the points of the AC run, in dB
proc post::return_loss {records} {
    set points [measure::records $records reflection]
    if {[llength $points] == 0} {
        error "no raw reflection line"
    }
    set worst -inf
    foreach point $points {
        if {[llength $point] != 3} {
            error "reflection line '$point' needs HERTZ REAL IMAG"
        }
        lassign $point hertz real imaginary
        foreach value $point {
            if {![string is double -strict $value]} {
                error "reflection line '$point' is not numeric"
            }
        }
        set magnitude [expr {hypot($real, $imaginary)}]
        if {$magnitude <= 0.0 || $magnitude > 1.0} {
            error "reflection magnitude $magnitude at $hertz Hz is outside (0, 1]"
        }
        set decibels [expr {20.0 * log10($magnitude)}]
        puts [format "%.4f GHz: %.2f dB" [expr {$hertz / 1e9}] $decibels]
        set worst [expr {max($worst, $decibels)}]
    }
    figure return_loss_db $worst
}

# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

set benches {function_tt function quadrant quadmc ppf_quadrature selector_step detector_offset settling readback linearity finerange outamp_swing vco_range return_loss}
if {[llength $argv] < 1 || [lindex $argv 0] ni $benches} {
    puts stderr "usage: tclsh scripts/post.tcl BENCH \[LOG\], BENCH one of: $benches"
    exit 2
}
set bench [lindex $argv 0]
if {[llength $argv] > 1} {
    set log [lindex $argv 1]
} elseif {[info exists env(SIGNOFF_DIR)]} {
    set log [file join $env(SIGNOFF_DIR) run.log]
} else {
    puts stderr "post: no LOG given and SIGNOFF_DIR unset"
    exit 2
}

if {[catch {post::$bench [measure::read_raw $log]} message]} {
    puts stderr "post: $bench: $message"
    exit 1
}
