# ------------------------------------------------------------------------------
# records.tcl   Recorded runs outside CI, into doc/records.rst
# ------------------------------------------------------------------------------
#
# usage: tclsh scripts/records.tcl CONFIG [--reuse]
# --reuse writes the file from the runs already in build/records.

source [file join [file dirname [file normalize [info script]]] measure.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] benches model.tcl]
package require csv

if {[llength $argv] ni {1 2} || [llength $argv] == 2 && [lindex $argv 1] ne "--reuse"} {
    puts stderr "usage: tclsh scripts/records.tcl CONFIG \[--reuse\]"
    exit 2
}
set config [lindex $argv 0]
set reuse [expr {[llength $argv] == 2}]
set corners {tt ss_cold ff_hot}
set out [file join build records]
file mkdir $out [file join doc plots]

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

# One signoff sim of benches into their own folder; returns the folder
proc simulate {name bench corners args} {
    global config
    return [simulate_with $config $name $bench $corners {*}$args]
}

proc simulate_with {configuration name benches corners args} {
    global out reuse
    set folder [file join $out $name]
    if {$reuse && [file isdirectory [file join $folder spec [lindex $benches 0]]]} {
        return $folder
    }
    puts "records: $name"
    set commit [exec git rev-parse --short HEAD]
    if {[exec git status --porcelain --untracked-files=no] ne ""} {
        append commit " with uncommitted changes"
    }
    if {[catch {exec signoff sim $configuration {*}$benches --corner [join $corners ,] --out $folder {*}$args >& $folder.log}]} {
        # a row's miss also exits 1; only a run that printed no figures is an error
        if {![file exists [file join $folder spec]]} {
            error "records: signoff sim $benches failed, see $folder.log"
        }
    }
    set handle [open $folder.commit w]
    puts $handle $commit
    close $handle
    return $folder
}

# Commit at which a run folder was made, as its .commit file says
proc made_at {folder} {
    if {![file readable $folder.commit]} {
        return "a commit not recorded"
    }
    set handle [open $folder.commit]
    set commit [string trim [read $handle]]
    close $handle
    return "commit $commit"
}

# Raw records of one run of a bench at a corner
proc raw {folder bench corner} {
    set logs [glob -nocomplain [file join $folder spec $bench ${corner}* run.log]]
    if {[llength $logs] != 1} {
        error "records: expected one $bench run at $corner in $folder, found [llength $logs]"
    }
    return [measure::read_raw [lindex $logs 0]]
}

set tuning   [simulate tuning tuning $corners]
set varactor [simulate varactor varactor $corners]
set op       [simulate vco_op vco_op $corners --schematic]
set coarse   [simulate linearity_10 linearity {tt} --at stretch=1]
set fine     [simulate linearity_5 linearity {tt} --at tmax=5e-12 --at stretch=1]
set range_10  [simulate finerange_10 finerange {tt} --at tmax=10e-12]
set range_5   [simulate finerange_5 finerange {tt}]
set range_2p5 [simulate finerange_2p5 finerange {tt} --at tmax=2.5e-12]
set weak     [simulate weak_reference quadrant {tt} --at fref=2.44e9 --at ref_open=0.005]
set crossing_corners {ss_cold ss_hot ff_low_hot ss_rc_low ff_rc_high}
set crossings [simulate_with benches/crossings.toml crossings {startup quadrant function detector_offset} $crossing_corners --samples 2]
set biases    [simulate_with benches/crossings.toml iref {startup quadrant function detector_offset} {tt} --at iref_scale=0.8,1.2 --samples 2]
set mismatch  [simulate quadmc_corners quadmc {ss_cold ff_hot} --samples 30]
set channels  {2.40e9 2.44e9 2.48e9}
set modelled  [simulate model_channels model $corners --at fref=[join $channels ,]]

# netlist comparisons of the redrawn leaves, run now from the two revisions
set redrawn {gq_ppf gq_selector gq_vco}
puts "records: netlist comparisons"
if {[catch {exec tclsh scripts/compare.tcl d37d0be --against b01303d {*}$redrawn 2>@1} comparisons]} {
    error "records: compare.tcl failed:\n$comparisons"
}
set redrawn_later {gq_bias gq_inject gq_outamp gq_detector}
if {[catch {exec tclsh scripts/compare.tcl 8fb1a80 --against 7ad2087 {*}$redrawn_later 2>@1} comparisons_later]} {
    error "records: compare.tcl failed:\n$comparisons_later"
}

# Row figures of a run folder as {row where value} lists, from its values.csv
proc row_values {folder} {
    set path [file join $folder spec values.csv]
    if {![file readable $path]} {
        error "records: no $path"
    }
    set handle [open $path]
    set lines [lrange [split [string trim [read $handle]] "\n"] 1 end]
    close $handle
    set found {}
    foreach line $lines {
        set fields [csv::split $line]
        if {[llength $fields] < 3} {
            error "records: unread line '$line' in $path"
        }
        lappend found [lrange $fields 0 2]
    }
    return $found
}

# Figures a log printed as NAME = VALUE, as a dict
proc printed {log} {
    set found [dict create]
    set handle [open $log]
    foreach textline [split [read $handle] "\n"] {
        if {[regexp {^(\w+) = (\S+)$} $textline -> name value]} {
            dict set found $name $value
        }
    }
    close $handle
    return $found
}

# Smallest detector peak of the runs whose folder matches a pattern, from
# their post logs; the two mismatch samples only widen the spread
proc least_peak {folder pattern} {
    set peaks {}
    foreach log [glob -nocomplain [file join $folder spec detector_offset $pattern post.log]] {
        set figures [printed $log]
        if {![dict exists $figures peak_v]} {
            error "records: no peak_v in $log"
        }
        lappend peaks [dict get $figures peak_v]
    }
    if {[llength $peaks] == 0} {
        error "records: no detector_offset run matches $pattern in $folder"
    }
    return [format %.3g [tcl::mathfunc::min {*}$peaks]]
}

# Worst value of a row over the runs whose place matches a pattern
proc worst {values row pattern direction} {
    set picked {}
    foreach entry $values {
        lassign $entry name where value
        if {$name eq $row && [string match $pattern $where]} {
            lappend picked $value
        }
    }
    if {[llength $picked] == 0} {
        return "-"
    }
    if {"nan" in $picked} {
        return "nan"
    }
    return [format %.3g [tcl::mathfunc::$direction {*}$picked]]
}

# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

set lines {}
proc line {args} {
    global lines
    lappend lines [join $args ""]
}
proc table {header rows} {
    line ".. list-table::"
    line "   :header-rows: 1"
    line ""
    foreach row [linsert $rows 0 $header] {
        set first 1
        foreach cell $row {
            line [expr {$first ? "   * - " : "     - "}] $cell
            set first 0
        }
    }
    line ""
}

line "..  ----------------------------------------------------------------------------"
line "..  records.rst   Recorded runs outside CI"
line "..  ----------------------------------------------------------------------------"
line ""
line "Geoquad recorded runs"
line "====================="
line ""
line "This file is written by scripts/records.tcl (make records) from the runs it"
line "starts, through signoff/geoquad.toml, so the drawn filter and selector are"
line "simulated from their extracted layouts and every other block from its"
line "schematic. It is not edited by hand."
line ""

# tuning curve
line "1. Tuning curve"
line "---------------"
line ""
line "The free-running frequency of the assembled circuit (injection pair biased,"
line "reference at zero behind 50 ohm, filter and selector attached) was measured"
line "by bench tuning at each corner. The varactor gates sit on the tank and their"
line "n-wells on vctrl, with the kit's n-well junction of the drawn arrays on"
line "vctrl. The specification's band needs 2.32 to 2.56 GHz inside vctrl 0.1 V"
line "to VDD - 0.1 V."
line ""
set rows {}
set curves [dict create]
foreach corner $corners {
    set points [measure::records [raw $tuning tuning $corner] tuning]
    dict set curves $corner $points
    set low [lindex $points 0 1]
    set high [lindex $points end 1]
    set lowest [tcl::mathfunc::min $low $high]
    set highest [tcl::mathfunc::max $low $high]
    set covered [expr {$lowest > 0 && $lowest <= 2.32e9 && $highest >= 2.56e9 ? "yes" : "no"}]
    set swing [tcl::mathfunc::min {*}[lmap point $points {lindex $point 2}]]
    lappend rows [list $corner [format %.3f [expr {$low / 1e9}]] [format %.3f [expr {$high / 1e9}]] \
                      [format %.2f $swing] $covered]
}
line "The band edges of each corner are given in the table below."
line ""
table {Corner {f0 at 0.1 V (GHz)} {f0 at VDD - 0.1 V (GHz)} {Least swing (Vppd)} {Covers 2.32 to 2.56 GHz}} $rows

set data [file join $out tuning.dat]
set handle [open $data w]
foreach corner $corners {
    puts $handle "# $corner"
    foreach point [dict get $curves $corner] {
        puts $handle "[lindex $point 0] [expr {[lindex $point 1] / 1e9}]"
    }
    puts $handle "\n"
}
close $handle
set plot [file join doc plots tuning.png]
set script "set terminal png size 640,400; set output '$plot'; set xlabel 'vctrl (V)';\
            set ylabel 'free-running frequency (GHz)'; set grid; set key bottom left;\
            set arrow from graph 0, first 2.32 to graph 1, first 2.32 nohead dt 2;\
            set arrow from graph 0, first 2.56 to graph 1, first 2.56 nohead dt 2;\
            plot '$data' index 0 with linespoints title 'tt',\
            '' index 1 with linespoints title 'ss\\_cold', '' index 2 with linespoints title 'ff\\_hot'"
exec gnuplot -e $script
line "The curves are plotted in plots/tuning.png."
line ""

# varactor
line "2. Varactor"
line "-----------"
line ""
line "Bench varactor drives one tank varactor as drawn in gq_vco (280 fingers of"
line "W 2 um, L 0.18 um, gate on the tank at 0.82 V, n-well on vctrl) with an AC"
line "source at 2.44 GHz."
line "Its capacitance and Q against vctrl are given in the table below."
line ""
set rows {}
set sweeps [dict create]
foreach corner $corners {
    dict set sweeps $corner [measure::records [raw $varactor varactor $corner] varactor]
}
foreach point [dict get $sweeps tt] index [lsearch -all [dict get $sweeps tt] *] {
    set row [list [format %.2f [lindex $point 0]]]
    foreach corner $corners {
        lassign [lindex [dict get $sweeps $corner] $index] - farads quality
        lappend row [format "%.3f pF, Q %.1f" [expr {$farads * 1e12}] $quality]
    }
    lappend rows $row
}
table [list {vctrl at tt (V)} tt ss_cold ff_hot] $rows
line "The control voltage of each column is scaled to its corner's supply."
line ""

# operating points
line "3. Oscillator operating points"
line "------------------------------"
line ""
line "Bench vco_op takes the DC operating point with en high, vctrl at VDD/2 and"
line "the reference at zero."
line ""
set rows {}
foreach corner $corners {
    lassign [lindex [measure::records [raw $op vco_op $corner] op] 0] source pair tail idd tank ct
    lappend rows [list $corner [format %.2f $source] [format %.2f $pair] [format %.2f $tail] \
                      [format %.2f $idd] [format %.3f $tank] [format %.3f $ct]]
}
table {Corner {PMOS source (mA)} {Each pair device (mA)} {Injection tail (mA)} {Supply (mA)} {Tank DC (V)} {Centre tap (V)}} $rows

# step size
line "4. Step size"
line "------------"
line ""
line "Bench linearity was run at tt with the maximum step of every run at 10 ps,"
line "as in CI, and at 5 ps. The two must agree within 0.5 degree."
line ""
set rows {}
foreach {label folder} [list 10 $coarse 5 $fine] {
    set found [dict create]
    foreach run [glob [file join $folder spec linearity tt* post.log]] {
        set found [dict merge $found [printed $run]]
    }
    lappend rows [list $label [dict get $found error_deg] [dict get $found error55_deg]]
}
table {{Maximum step (ps)} {Error over +-40 deg (deg)} {Error over +-55 deg (deg)}} $rows
lassign $rows coarse_row fine_row
line [format "The two step sizes differ by %.3f degree over +-40 degrees and by %.3f" \
          [expr {abs([lindex $coarse_row 1] - [lindex $fine_row 1])}] [expr {abs([lindex $coarse_row 2] - [lindex $fine_row 2])}]]
line "degree over +-55 degrees."
line ""
line "Bench finerange, whose last locked step sits at the lock edge, was run at"
line "tt at 10 ps, at its CI step of 5 ps and at 2.5 ps."
line ""
set rows {}
set ranges [dict create]
foreach {label folder} [list 10 $range_10 5 $range_5 2.5 $range_2p5] {
    set row [list $label]
    foreach band {2400000000.0 2480000000.0} {
        set found {}
        foreach entry [row_values $folder] {
            lassign $entry name where value
            if {$name eq "fine_range" && [string match "tt fref=$band*" $where]} {
                lappend found $value
            }
        }
        if {[llength $found] != 1} {
            error "records: expected one fine_range figure at tt and $band Hz in $folder, found [llength $found]"
        }
        dict set ranges $label $band [lindex $found 0]
        lappend row [format %.3g [lindex $found 0]]
    }
    lappend rows $row
}
table {{Maximum step (ps)} {Fine range at 2.40 GHz (deg)} {Fine range at 2.48 GHz (deg)}} $rows
foreach {wide narrow} {10 5 5 2.5} {
    set lower [expr {abs([dict get $ranges $wide 2400000000.0] - [dict get $ranges $narrow 2400000000.0])}]
    set upper [expr {abs([dict get $ranges $wide 2480000000.0] - [dict get $ranges $narrow 2480000000.0])}]
    line [format "Between %s and %s ps the fine range differs by %.2f degree at 2.40 GHz" $wide $narrow $lower]
    line [format "and by %.2f degree at 2.48 GHz." $upper]
}
line ""

# weak reference
line "5. Reference too weak to lock"
line "-----------------------------"
line ""
line "Bench quadrant was run at tt and 2.44 GHz with the reference at 5 mV peak"
line "open circuit (-42 dBm) in place of 0.2 V. Its figures as printed, and the"
line "lines in which it says why, are below."
line ""
line "::"
line ""
foreach run [glob [file join $weak spec quadrant tt* post.log]] {
    set handle [open $run]
    foreach textline [split [string trim [read $handle]] "\n"] {
        line "   " $textline
    }
    close $handle
}
line ""

# netlist comparisons
line "6. Netlist comparisons"
line "----------------------"
line ""
line "The leaves gq_ppf, gq_selector and gq_vco were redrawn as wired schematics"
line "at commit b01303d, before any device was resized. scripts/compare.tcl"
line "netlists each schematic as it was at commit d37d0be and as redrawn, and"
line "compares the two with Netgen and the kit's setup. It printed:"
line ""
line "::"
line ""
foreach textline [split [string trim $comparisons] "\n"] {
    line "   " $textline
}
line ""
line "The leaves gq_bias, gq_inject, gq_outamp and gq_detector were redrawn the"
line "same way at commit 7ad2087, and compared against commit 8fb1a80:"
line ""
line "::"
line ""
foreach textline [split [string trim $comparisons_later] "\n"] {
    line "   " $textline
}
line ""

# crossings
line "7. Corner crossings"
line "-------------------"
line ""
line "The shortest bench of each block was run once at the crossings of the"
line "specification's ranges, through benches/crossings.toml: startup for the"
line "oscillator, quadrant at 2.40 and 2.48 GHz for the filter, selector and"
line "output amplifier, and function (test mode at 2.44 GHz) for the injection,"
line "detector bias and whole circuit, and detector_offset for the detector."
line "The crossings are ss_cold (ss, 1.62 V, -40 C, R and C high, a CI corner),"
line "ss_hot (ss, 1.62 V, 85 C, R and C high), ff_low_hot (ff, 1.62 V, 85 C, R"
line "and C low), ss_rc_low (ss, 1.62 V, -40 C, R and C low), ff_rc_high (ff,"
line "1.98 V, 85 C, R and C high), and tt with iref at 0.8 and 1.2 times 50 uA."
line "Each figure is the worst of the run's band edges."
line ""
set rows {}
set crossing_values [row_values $crossings]
set bias_values [row_values $biases]
foreach {label values folder pattern glob} [list \
        ss_cold $crossing_values $crossings "ss_cold*" "ss_cold_*" \
        ss_hot $crossing_values $crossings "ss_hot*" "ss_hot_*" \
        ff_low_hot $crossing_values $crossings "ff_low_hot*" "ff_low_hot_*" \
        ss_rc_low $crossing_values $crossings "ss_rc_low*" "ss_rc_low_*" \
        ff_rc_high $crossing_values $crossings "ff_rc_high*" "ff_rc_high_*" \
        "tt, iref 0.8" $bias_values $biases "*iref_scale=0.8*" "*iref_scale_0.8*" \
        "tt, iref 1.2" $bias_values $biases "*iref_scale=1.2*" "*iref_scale_1.2*"] {
    lappend rows [list $label [worst $values startup $pattern max] [worst $values quadrant_step $pattern max] \
                      [worst $values swing $pattern min] [worst $values swing_flatness $pattern max] \
                      [worst $values selector_stress $pattern max] [worst $values function_corners $pattern min] \
                      [least_peak $folder $glob]]
}
line "The figures at each crossing are given in the table below."
line ""
table {Crossing {Start-up (ns)} {Quadrant step (deg)} {Swing (Vppd)} {Flatness (dB)} {Selector peak (V)} {Locked codes} {Detector peak (V)}} $rows
line "The limits are those of the rows startup (200 ns), quadrant_step (4 deg),"
line "swing (0.5 Vppd), swing_flatness (1 dB), selector_stress (1.98 V) and"
line "function_corners (4 codes). The detector's peak comes from bench"
line "detector_offset, the least of its two mismatch samples; the plan asks for"
line "0.4 V at ss_cold."
line ""

# mismatch at the extreme corners
line "8. Quadrant mismatch at the extreme corners"
line "-------------------------------------------"
line ""
line "Bench quadmc was run with 30 mismatch samples at ss_cold and ff_hot, as CI"
line "runs it at tt. The sigma of each step is given in the table below."
line ""
set rows {}
set mismatch_values [row_values $mismatch]
foreach corner {ss_cold ff_hot} {
    set row [list $corner]
    foreach step {01 12 23 30} {
        lappend row [worst $mismatch_values quadrant_sigma_$step "$corner*" max]
    }
    lappend rows $row
}
table {Corner {0 to 1 (deg)} {1 to 2 (deg)} {2 to 3 (deg)} {3 to 0 (deg)}} $rows
line "The limit of each row is a sigma of 1.5 degrees."
line ""

# model
line "9. Real-number model"
line "--------------------"
line ""
line "Bench model (benches/model.tcl) was run at every corner and channel, at"
line "[made_at $modelled]. At each it centres the assembled core, measures the"
line "free-running frequency at four more control voltages 35 MHz apart and the"
line "locked phase at the centre and 35 MHz each side, from which the model's"
line "tuning curve and lock range each side are taken (Adler's relation). The"
line "model then gives the control voltages of -40 and +40 degrees of fine"
line "phase, the transistors are run at seven settings between them, and the"
line "model's fine phase is compared with theirs. The four codes in test mode"
line "give the quadrant errors, the swing and the detector's gain, theta_det and"
line "offset. CI runs the same bench at 2.44 GHz only."
line ""

proc model_run {folder corner channel} {
    set runs [glob -nocomplain -type d [file join $folder spec model ${corner}_fref_[expr {double($channel)}]*]]
    if {[llength $runs] != 1} {
        error "records: expected one model run at $corner and $channel Hz in $folder, found [llength $runs]"
    }
    return [lindex $runs 0]
}

set rows {}
set calibration {}
foreach corner $corners {
    foreach channel $channels {
        set run [model_run $modelled $corner $channel]
        set figures [printed [file join $run command.log]]
        foreach name {vcentre_v v_low_v v_high_v gain_deg_per_mv lock_up_mhz lock_down_mhz agree_deg} {
            if {![dict exists $figures $name]} {
                error "records: no $name in $run/command.log"
            }
        }
        set span [expr {1000.0 * abs([dict get $figures v_high_v] - [dict get $figures v_low_v])}]
        lappend rows [list $corner [format %.2f [expr {$channel / 1e9}]] \
                          [format %.3f [dict get $figures vcentre_v]] \
                          [format "%.3f to %.3f" [dict get $figures v_low_v] [dict get $figures v_high_v]] \
                          [format %.0f $span] [format %.3f [dict get $figures gain_deg_per_mv]] \
                          [format "%.1f, %.1f" [dict get $figures lock_down_mhz] [dict get $figures lock_up_mhz]] \
                          [format %.2f [dict get $figures agree_deg]]]
    }
}
line "The centring control voltage (the calibration table), the control voltages"
line "of -40 and +40 degrees, the fine-phase gain at the centre and the lock range"
line "below and above the reference come from the model; the agreement compares"
line "it with the transistors at the seven settings."
line ""
table {Corner {Channel (GHz)} {Centre vctrl (V)} {vctrl for -40 to +40 deg (V)} {Span (mV)} {Gain (deg/mV)} {Lock range below, above (MHz)} {Agreement (deg)}} $rows

# the NAME VALUE lines of a run's model.params, as a dict
proc model_parameters {run} {
    set parameters [dict create]
    set handle [open [file join $run model.params]]
    foreach textline [split [read $handle] "\n"] {
        if {[regexp {^(\w+) (\S+)$} $textline -> name value]} {
            dict set parameters $name $value
        }
    }
    close $handle
    return $parameters
}

set rows {}
foreach corner $corners {
    set run [model_run $modelled $corner 2.44e9]
    set parameters [model_parameters $run]
    set swings [lmap code {0 1 2 3} {dict get $parameters swing$code}]
    lappend rows [list $corner [format %.1f [dict get $parameters theta_det]] \
                      [format %.3f [dict get $parameters det_gain]] \
                      [format %.1f [expr {1000.0 * [dict get $parameters det_offset]}]] \
                      [format "%.2f, %.2f, %.2f" [dict get $parameters quad_error1] \
                           [dict get $parameters quad_error2] [dict get $parameters quad_error3]] \
                      [format "%.3f to %.3f" [tcl::mathfunc::min {*}$swings] [tcl::mathfunc::max {*}$swings]]]
}
line "The parameters of the test-mode codes at 2.44 GHz are given in the table"
line "below. A reading is gain cos(phase + theta_det) + offset, where phase is"
line "that of lo_p - lo_n against the reference; the quadrant errors are the"
line "phases of codes 1, 2 and 3 against 90, 180 and 270 degrees from code 0."
line ""
table {Corner {theta_det (deg)} {Gain (V)} {Offset (mV)} {Quadrant errors (deg)} {Swing (Vppd)}} $rows

# fine phase, model curves and transistor settings
set data [file join $out fine_phase.dat]
set handle [open $data w]
set titles {}
foreach corner $corners {
    foreach channel $channels {
        set run [model_run $modelled $corner $channel]
        set levels_file [open [file join $run sweep.levels]]
        set levels [split [string trim [read $levels_file]] "\n"]
        close $levels_file
        set sweep_log [open [file join $run sweep.log]]
        set model_lines [model::read_model [read $sweep_log] [llength $levels]]
        close $sweep_log
        set origin [lindex $model_lines 0 1]
        puts $handle "# $corner $channel model"
        foreach point [lsort -real -index 0 [lrange $model_lines 1 end]] {
            lassign $point vctrl phase locked
            if {$locked} {
                puts $handle "$vctrl [measure::wrap [expr {$phase - $origin}]]"
            }
        }
        puts $handle "\n"
        set records [measure::read_raw [file join $run stair.log]]
        set table_phasors [measure::phasors $records]
        set centre [measure::window_phase $table_phasors n0b]
        puts $handle "# $corner $channel transistors"
        foreach record [measure::records $records setting] {
            lassign $record setting level
            set setting [expr {int($setting)}]
            if {$setting > 0} {
                puts $handle "$level [measure::wrap [expr {[measure::window_phase $table_phasors n${setting}b] - $centre}]]"
            }
        }
        puts $handle "\n"
        lappend titles "$corner [format %.2f [expr {$channel / 1e9}]]"
    }
}
close $handle
# colour a channel, dash a corner
set plot_lines {}
set index 0
foreach title $titles {
    set curve [expr {$index / 2}]
    set colour [lindex {"#1f5fbf" "#2a9d3a" "#c0392b"} [expr {$curve % 3}]]
    set dash [expr {$curve / 3 + 1}]
    lappend plot_lines "'$data' index $index with lines lc rgb '$colour' dt $dash lw 1.5 title '$title'"
    lappend plot_lines "'$data' index [expr {$index + 1}] with points pt 7 ps 0.8 lc rgb '$colour' notitle"
    incr index 2
}
set plot [file join doc plots fine_phase.png]
exec gnuplot -e "set terminal pngcairo noenhanced size 760,460; set output '$plot'; set xlabel 'vctrl (V)';\
                 set ylabel 'fine phase (deg)'; set grid; set key outside right;\
                 plot [join $plot_lines {, }]"
line "The model's fine phase against vctrl (lines) and the transistors' at the"
line "seven settings (points) are plotted in plots/fine_phase.png for each corner"
line "and channel."
line ""

# detector readings against phase, tt
set run [model_run $modelled tt 2.44e9]
set records [measure::read_raw [file join $run stair.log]]
set table_phasors [measure::phasors $records]
set data [file join $out detector.dat]
set handle [open $data w]
foreach record [measure::records $records reading] {
    lassign $record code reading
    puts $handle "[measure::window_phase $table_phasors t[expr {int($code)}]] $reading"
}
close $handle
set parameters [model_parameters $run]
set plot [file join doc plots detector.png]
exec gnuplot -e "set terminal png noenhanced size 640,400; set output '$plot'; set xlabel 'phase of lo_p - lo_n against ref_in (deg)';\
                 set ylabel 'pd_p - pd_n (V)'; set grid; set key bottom right; set xrange \[-180:180\]; set samples 361;\
                 plot [dict get $parameters det_gain]*cos((x + [dict get $parameters theta_det])*pi/180) + [dict get $parameters det_offset] title 'model, tt',\
                 '$data' with points pt 7 title 'transistors, four codes'"
line "The detector's reading against the LO phase at tt and 2.44 GHz, the model's"
line "curve and the transistors' four codes, is plotted in plots/detector.png."
line ""

# LO in each code, tt, shifted by whole reference periods onto code 0's window
set samples [dict create]
set handle [open [file join $run lo_codes.dat]]
set period [expr {1.0 / 2.44e9}]
set data [file join $out lo_codes.dat]
set output [open $data w]
for {set code 0} {$code < 4} {incr code} {
    set code_end [expr {280e-9 + 20e-9 * $code}]
    set shift [expr {round(20e-9 * $code / $period) * $period}]
    set from [expr {280e-9 - 2.5e-9}]
    puts $output "# code $code"
    seek $handle 0
    foreach textline [split [read $handle] "\n"] {
        set fields [regexp -all -inline {\S+} $textline]
        if {[llength $fields] != 4 || ![string is double -strict [lindex $fields 0]]} {
            continue
        }
        lassign $fields time value - reference
        set time [expr {$time - $shift}]
        if {$time >= $from && $time <= 280e-9 - 0.5e-9} {
            puts $output "[expr {($time - $from) * 1e9}] $value [expr {2.0 * $reference}]"
        }
    }
    puts $output "\n"
}
close $output
close $handle
set plot [file join doc plots lo_codes.png]
exec gnuplot -e "set terminal png noenhanced size 640,400; set output '$plot'; set xlabel 'time (ns)';\
                 set ylabel 'lo_p - lo_n (V)'; set grid; set key outside right;\
                 plot '$data' index 0 using 1:2 with lines title 'code 0', '' index 1 using 1:2 with lines title 'code 1',\
                 '' index 2 using 1:2 with lines title 'code 2', '' index 3 using 1:2 with lines title 'code 3',\
                 '' index 0 using 1:3 with lines dt 2 lc black title 'reference x 2'"
line "The LO in each code at tt and 2.44 GHz, each window moved by whole"
line "reference periods onto that of code 0, is plotted in plots/lo_codes.png."
line ""

set handle [open [file join doc records.rst] w]
puts $handle [join $lines "\n"]
close $handle
puts "records: doc/records.rst and its plots in doc/plots written"
