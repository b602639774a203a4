# ------------------------------------------------------------------------------
# records.tcl   Recorded runs outside CI, into doc/records.rst
# ------------------------------------------------------------------------------
#
# usage: tclsh scripts/records.tcl CONFIG [--reuse]
# --reuse writes the file from the runs already in build/records.

source [file join [file dirname [file normalize [info script]]] measure.tcl]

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

# One signoff sim of a bench into its own folder; returns the folder
proc simulate {name bench corners args} {
    global config out reuse
    set folder [file join $out $name]
    if {$reuse && [file isdirectory [file join $folder spec $bench]]} {
        return $folder
    }
    puts "records: $name"
    if {[catch {exec signoff sim $config $bench --corner [join $corners ,] --out $folder {*}$args >& $folder.log}]} {
        # a row's miss also exits 1; only a run that printed no figures is an error
        if {![file exists [file join $folder spec]]} {
            error "records: signoff sim $bench failed, see $folder.log"
        }
    }
    return $folder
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
set coarse   [simulate linearity_2p5 linearity {tt} --at stretch=1]
set fine     [simulate linearity_1p25 linearity {tt} --at tmax=1.25e-12 --at stretch=1]
set weak     [simulate weak_reference quadrant {tt} --at fref=2.44e9 --at ref_open=0.005]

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
line "starts, all on the schematic. It is not edited by hand."
line ""

# tuning curve
line "1. Tuning curve"
line "---------------"
line ""
line "The free-running frequency of the assembled circuit (injection pair biased,"
line "reference at zero behind 50 ohm, filter and selector attached) was measured"
line "by bench tuning at each corner. The specification's band needs 2.32 to 2.56"
line "GHz inside vctrl 0.1 V to VDD - 0.1 V."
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
line "W 2 um, L 0.18 um, well on the tank at 0.82 V) with an AC source at 2.44 GHz."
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
line "Bench linearity was run at tt with the maximum step of every run at 2.5 ps"
line "and at 1.25 ps. The two must agree within 0.5 degree."
line ""
set rows {}
foreach {label folder} [list 2.5 $coarse 1.25 $fine] {
    set found [dict create]
    foreach run [glob [file join $folder spec linearity tt* post.log]] {
        set handle [open $run]
        foreach textline [split [read $handle] "\n"] {
            if {[regexp {^(\w+) = (\S+)$} $textline -> name value]} {
                dict set found $name $value
            }
        }
        close $handle
    }
    lappend rows [list $label [dict get $found error_deg] [dict get $found error55_deg]]
}
table {{Maximum step (ps)} {Error over +-40 deg (deg)} {Error over +-55 deg (deg)}} $rows
lassign $rows coarse_row fine_row
line [format "The two step sizes differ by %.3f degree over +-40 degrees and by %.3f" \
          [expr {abs([lindex $coarse_row 1] - [lindex $fine_row 1])}] [expr {abs([lindex $coarse_row 2] - [lindex $fine_row 2])}]]
line "degree over +-55 degrees."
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

set handle [open [file join doc records.rst] w]
puts $handle [join $lines "\n"]
close $handle
puts "records: doc/records.rst and doc/plots/tuning.png written"
