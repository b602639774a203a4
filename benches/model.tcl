# ------------------------------------------------------------------------------
# model.tcl   Model parameters from the core, and the model's agreement
# ------------------------------------------------------------------------------
#
# usage: tclsh benches/model.tcl, as a sign-off command bench
# Runs in $SIGNOFF_DIR with the corner's $SIGNOFF_HEADER and $SIGNOFF_NETLIST.
# The channel is 2.44 GHz unless sign-off sets fref (--at fref=2.40e9).

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts measure.tcl]

namespace eval model {
    namespace import ::measure::figure ::measure::centred
    variable root $::root
    variable fine_span 40.0
}

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

# One ngspice deck: the corner, the cells, the core stand and BODY, with the
# parameters given. Returns the raw records of its log.
proc model::spice {name body parameters} {
    variable root
    global env
    set deck [file join $env(SIGNOFF_DIR) $name.sp]
    set log [file join $env(SIGNOFF_DIR) $name.log]
    set handle [open $deck w]
    puts $handle "* $name   model run, corner $env(SIGNOFF_CORNER)"
    puts $handle ".include \"$env(SIGNOFF_HEADER)\""
    puts $handle ".include \"$env(SIGNOFF_NETLIST)\""
    foreach {key value} $parameters {
        puts $handle ".param $key=$value"
    }
    puts $handle ".include \"[file join $root benches lib core.inc]\""
    puts $handle ".include \"[file join $root benches model $body]\""
    puts $handle ".end"
    close $handle
    set here [pwd]
    cd $env(SIGNOFF_DIR)
    set status [catch {exec ngspice -b $deck > $log 2>@1} message]
    cd $here
    if {$status} {
        error "model: ngspice failed on $name.sp ($message); see $log"
    }
    return [measure::read_raw $log]
}

# The model at a staircase of control voltages; returns {vctrl phase locked}
# for each level, the first held 40 ns and the others 30 ns
proc model::icarus {name parameters fref levels} {
    variable root
    global env
    set folder $env(SIGNOFF_DIR)
    set list [file join $folder $name.levels]
    set handle [open $list w]
    puts $handle [join $levels "\n"]
    close $handle
    set sources [lmap path {rtl/gq_sequencer.sv model/gq_analog.sv model/geoquad.sv model/fine_bench.sv} {
        file join $root $path
    }]
    set compiled [file join $folder fine.vvp]
    if {![file exists $compiled]} {
        exec iverilog -g2012 -o $compiled {*}$sources 2>@1
    }
    set output [exec vvp -n $compiled +model=$parameters +fref=$fref +levels=$list 2>@1]
    set handle [open [file join $folder $name.log] w]
    puts $handle $output
    close $handle
    return [read_model $output [llength $levels]]
}

# {vctrl phase locked} of each 'raw model' line; any other raw line, a fatal
# message or a count other than expected is an error
proc model::read_model {output expected} {
    set found {}
    foreach line [split $output "\n"] {
        if {[regexp {^raw model (\d+) (\S+) (\S+) ([01])$} $line -> index vctrl phase locked]
            && [string is double -strict $vctrl] && [string is double -strict $phase]} {
            if {$index != [llength $found]} {
                error "model: model line $index out of order"
            }
            lappend found [list $vctrl $phase $locked]
        } elseif {[string match "raw*" $line] || [string match "*FATAL*" $line]} {
            error "model: garbled model line '$line'"
        }
    }
    if {[llength $found] != $expected} {
        error "model: the model printed [llength $found] phases for $expected levels"
    }
    return $found
}

# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

proc model::parameters {records fref} {
    set table [measure::phasors $records]
    set centre [measure::centre $records]
    set found [dict create vcentre [dict get $centre vcentre]]

    # tuning points, ascending
    set points_tuning [lsort -real -index 0 [measure::records $records tuning]]
    if {[llength $points_tuning] != 5} {
        error "model: [llength $points_tuning] tuning points, expected five"
    }
    dict set found tuning [lmap point $points_tuning {lrange $point 0 1}]

    # lock range from the tank's phase at three free-running detunings
    set points {}
    foreach record [measure::records $records lock] {
        lassign $record point level
        set point [expr {int($point)}]
        if {![measure::locked $table lock${point}a lock${point}b]} {
            puts "not locked at vctrl $level V"
            return {}
        }
        set free_hz ""
        foreach tuning $points_tuning {
            if {abs([lindex $tuning 0] - $level) < 1e-5} {
                set free_hz [lindex $tuning 1]
            }
        }
        if {$free_hz eq ""} {
            error "no free-running frequency at vctrl $level V"
        }
        set tank [measure::window_phase $table lock${point}t]
        lappend points [list [expr {$free_hz - $fref}] $tank]
        if {abs($level - [dict get $centre vcentre]) < 1e-5} {
            set centre_tank $tank
            set centre_lo [measure::window_phase $table lock${point}b]
        }
    }
    if {![info exists centre_tank]} {
        error "model: no lock point at the centre"
    }
    lassign [measure::lock_range $points] up down inject
    dict set found lock_up_hz $up
    dict set found lock_down_hz $down
    dict set found inject_deg $inject
    dict set found path_deg [measure::wrap [expr {$centre_lo - $centre_tank}]]
    return $found
}

proc model::write_parameters {path found} {
    set handle [open $path w]
    puts $handle "# model parameters, corner $::env(SIGNOFF_CORNER), written by benches/model.tcl"
    dict for {key value} $found {
        if {$key eq "tuning"} {
            foreach point $value {
                puts $handle "tuning [lindex $point 0] [lindex $point 1]"
            }
        } elseif {$key ne "vcentre"} {
            puts $handle "$key $value"
        }
    }
    close $handle
}

# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

proc model::main {} {
    variable fine_span
    global env
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER} {
        if {![info exists env($name)]} {
            error "model: $name is not set; run under signoff"
        }
    }
    set fref [expr {[info exists env(SIGNOFF_FREF)] ? $env(SIGNOFF_FREF) : 2.44e9}]
    set common [list fref $fref tmax 10p]

    # centre, tuning and lock range
    set records [spice lock lock.sp $common]
    if {![centred $records {agree_deg}]} {
        return
    }
    set found [parameters $records $fref]
    if {[dict size $found] == 0} {
        figure agree_deg nan
        return
    }
    set vcentre [dict get $found vcentre]
    set parameter_file [file join $env(SIGNOFF_DIR) model.params]
    write_parameters $parameter_file $found

    # the model's +-40 deg settings, from a sweep over the local tuning curve
    set tuning [dict get $found tuning]
    set low [lindex $tuning 0 0]
    set high [lindex $tuning end 0]
    set levels [list $vcentre]
    for {set index 0} {$index <= 28} {incr index} {
        lappend levels [expr {$low + ($high - $low) * $index / 28.0}]
    }
    set sweep [icarus sweep $parameter_file $fref $levels]
    set xs {}
    set ys {}
    set origin [lindex $sweep 0 1]
    foreach point [lrange $sweep 1 end] {
        lassign $point vctrl phase locked
        if {$locked} {
            lappend xs $vctrl
            lappend ys [measure::wrap [expr {$phase - $origin}]]
        }
    }
    set v_low [measure::crossing $xs $ys -$fine_span]
    set v_high [measure::crossing $xs $ys $fine_span]
    set gain [expr {10.0 / ([measure::crossing $xs $ys 5.0] - [measure::crossing $xs $ys -5.0]) / 1000.0}]

    # the transistors at those settings, then the codes in test mode
    set records [spice stair stair.sp [concat $common [list v_centre $vcentre v_low $v_low v_high $v_high]]]
    set table [measure::phasors $records]
    for {set setting 0} {$setting < 8} {incr setting} {
        if {![measure::locked $table n${setting}a n${setting}b]} {
            puts "setting $setting: not locked"
            figure agree_deg nan
            return
        }
    }
    set transistor_centre [measure::window_phase $table n0b]
    set settings [lsort -real -index 0 [measure::records $records setting]]
    set stair_levels [lmap record $settings {lindex $record 1}]

    # codes and detector
    set phases {}
    set readings {}
    set commons {}
    foreach record [lsort -real -index 0 [measure::records $records reading]] {
        lassign $record code reading common
        lappend phases [measure::window_phase $table t[expr {int($code)}]]
        lappend readings $reading
        lappend commons $common
    }
    if {[llength $readings] != 4} {
        error "model: [llength $readings] detector readings, expected four"
    }
    for {set code 1} {$code < 4} {incr code} {
        dict set found quad_error$code [measure::wrap [expr {[lindex $phases $code] - [lindex $phases 0] - 90.0 * $code}]]
    }
    for {set code 0} {$code < 4} {incr code} {
        dict set found swing$code [expr {2.0 * [measure::window_peak $table t$code]}]
    }
    lassign [measure::detector_fit $phases $readings] det_gain theta offset
    dict set found det_gain $det_gain
    dict set found theta_det $theta
    dict set found det_offset $offset
    dict set found det_dc [expr {[tcl::mathop::+ {*}$commons] / 4.0}]
    dict set found lo_dc [lindex [measure::record $records lo_dc] 0]
    write_parameters $parameter_file $found

    # the model at the same settings
    set modelled [icarus settings $parameter_file $fref $stair_levels]
    set model_centre [lindex $modelled 0 1]
    set transistors {}
    set models {}
    puts "setting  vctrl (V)  transistors (deg)  model (deg)"
    for {set setting 1} {$setting < 8} {incr setting} {
        lappend transistors [measure::wrap [expr {[measure::window_phase $table n${setting}b] - $transistor_centre}]]
        lappend models [measure::wrap [expr {[lindex $modelled $setting 1] - $model_centre}]]
        puts [format "%7d  %9.4f  %17.2f  %11.2f" $setting [lindex $stair_levels $setting] \
                  [lindex $transistors end] [lindex $models end]]
    }
    set worst [measure::agreement $transistors $models]

    figure lock_up_mhz [expr {[dict get $found lock_up_hz] / 1e6}]
    figure lock_down_mhz [expr {[dict get $found lock_down_hz] / 1e6}]
    figure vcentre_v $vcentre
    figure v_low_v $v_low
    figure v_high_v $v_high
    figure gain_deg_per_mv $gain
    figure theta_det_deg $theta
    figure det_gain_v $det_gain
    lassign [measure::record $records idd] normal test
    figure idd_normal_ma [expr {-1e3 * $normal}]
    figure idd_test_ma [expr {-1e3 * $test}]
    figure agree_deg $worst
}

if {[file normalize [info script]] ne [file normalize $::argv0]} {
    return
}

if {[catch {model::main} message]} {
    puts stderr "model: $message"
    exit 1
}
