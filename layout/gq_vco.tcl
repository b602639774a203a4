# ------------------------------------------------------------------------------
# gq_vco.tcl   LC oscillator core drawn from the kit's device cells
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] draw.tcl]

# ------------------------------------------------------------------------------
# Sizes
# ------------------------------------------------------------------------------

# kit cell and generator parameters; w is the width of one finger
set varactor     {w 2 l 0.18 nf 20 m 14 guard 0}
set pair_half    {w 5 l 0.15 nf 3 guard 0}
set pair_dummy   {w 5 l 0.15 nf 1 guard 0}
set source_row   {w 2 l 0.5 nf 18 guard 0}
set source_half  {w 2 l 0.5 nf 9 guard 0}
set reference    {w 2 l 0.5 nf 1 guard 0}
set fixed_cap    {w 13 l 13}

# kit cells measured from their outlines: varactor finger and row pitch, gate
# pad and well plate heights, well width; transistor column pitch and first
# column
set var_pitch    2.78
set var_row      4.18
set var_pad_x    0.755
set var_pad_low  0.18
set var_pad_high 2.73
set var_plate    1.455
set var_well     1.51
set n_pitch      0.48
set p_pitch      0.79
set p_first      0.325
set p_pad_low    0.18
set p_pad_high   2.82
set plate_inset  0.395

# spacing and wires
set cell_gap     0.5
set row_gap      0.5
set centre_half  9.5
set trunk_width  4.0
set trunk_gap    1.0
set array_gap    1.5
set riser_width  1.0
set bus_width    1.0
set strap_width  0.8
set lead_width   3.0
set tap_y        1.6
set array_y      3.5
set cap_gap      1.75

# ------------------------------------------------------------------------------
# Cell and coordinates
# ------------------------------------------------------------------------------

drc off
load gq_vco -force

# The tank's axis is x = 0: tank_p, CVP and CFP on the left, their mirrors on
# the right. Each tank trunk runs up the inner edge of its varactor array.
set trunk_x      [expr {$centre_half + $trunk_gap + $trunk_width / 2.0}]
set array_x      [expr {$trunk_x + $trunk_width / 2.0 + $array_gap}]
lassign [size_of cap_var_lvt $varactor] array_width array_height
set outer_x      [expr {$array_x + $array_width}]
set vctrl_x      [expr {$outer_x + 1.5}]
set vss_x        [expr {$vctrl_x + 2.5}]
set array_top    [expr {$array_y + $array_height}]

# x on the tank_p side, or its mirror for side n
proc side_x {side x} {
    return [expr {$side eq "p" ? -$x : $x}]
}

# ------------------------------------------------------------------------------
# Varactor arrays CVP and CVN
# ------------------------------------------------------------------------------

# One kit cell each, 14 rows of 20 fingers of W 2. The gate pads of each pair
# of rows share a metal2 strip to the trunk; each row's well plates share one
# to the vctrl riser.
set rows    [dict get $varactor m]
set fingers [dict get $varactor nf]
foreach side {p n} {
    set anchor [expr {$side eq "p" ? {right bottom} : {left bottom}}]
    place CV$side cap_var_lvt $varactor [side_x $side $array_x] $array_y $anchor
    set first [expr {$array_x + $var_pad_x}]
    set last  [expr {$array_x + $var_pad_x + ($fingers - 1) * $var_pitch}]

    for {set row 0} {$row <= $rows} {incr row} {
        set low  [expr {$array_y + $row * $var_row + $var_pad_low}]
        set high [expr {$array_y + ($row - 1) * $var_row + $var_pad_high}]
        if {$row == 0} {
            set high $low
        } elseif {$row == $rows} {
            set low $high
        }
        rect metal2 [side_x $side $trunk_x] [expr {$high - 0.16}] [side_x $side $last] [expr {$low + 0.16}]
        vias 2 4 [side_x $side $trunk_x] [expr {($low + $high) / 2.0}]
        for {set finger 0} {$finger < $fingers} {incr finger} {
            set x [side_x $side [expr {$first + $finger * $var_pitch}]]
            foreach y [lsort -unique [list $low $high]] {
                if {($row > 0 && $y == $high) || ($row < $rows && $y == $low)} {
                    vias 1 2 $x $y
                }
            }
        }
    }

    # The kit cell's well ends 0.015 um past the gate pads, under the 0.15 um
    # that varac.5 asks; each column of wells is joined into one strip.
    for {set finger 0} {$finger < $fingers} {incr finger} {
        set x [expr {$array_x + $finger * $var_pitch}]
        rect nwell [side_x $side $x] [expr {$array_y - 0.25}] \
            [side_x $side [expr {$x + $var_well}]] [expr {$array_top + 0.25}]
    }

    for {set row 0} {$row < $rows} {incr row} {
        set y [expr {$array_y + $row * $var_row + $var_plate}]
        wire metal2 0.4 [side_x $side $first] $y [side_x $side $vctrl_x] $y
        vias 2 3 [side_x $side $vctrl_x] $y
        for {set finger 0} {$finger < $fingers} {incr finger} {
            vias 1 2 [side_x $side [expr {$first + $finger * $var_pitch}]] $y
        }
    }
}

# ------------------------------------------------------------------------------
# Cross-coupled pair, common centroid between dummies
# ------------------------------------------------------------------------------

# Row D A B B A D, where A is MP and B is MN. The right-hand units are the
# mirrors of the left-hand ones, with source and drain columns exchanged.
lassign [size_of nfet_01v8 $pair_half]  unit_width unit_height
lassign [size_of nfet_01v8 $pair_dummy] dummy_width
set pair_y      [expr {$tap_y + 0.95}]
set pair_span   [expr {4 * $unit_width + 2 * $dummy_width + 5 * $cell_gap}]
set unit_left   [expr {-$pair_span / 2.0 + $dummy_width + $cell_gap}]
set diff_low    [expr {$pair_y + 0.44}]
set diff_high   [expr {$diff_low + [dict get $pair_half w]}]
set stack_y     [expr {$array_y + ($var_pad_high + $var_row + $var_pad_low) / 2.0 + $var_row}]
set bus_n_y     [expr {$stack_y + 1.4}]
set bus_p_y     [expr {$bus_n_y + 1.4}]
set bus_y       [dict create p $bus_p_y n $bus_n_y]

set units {}
foreach name {MP_a MN_a MN_b MP_b} k {0 1 2 3} {
    set x [expr {$unit_left + $k * ($unit_width + $cell_gap)}]
    lappend units [place $name nfet_01v8 $pair_half $x $pair_y]
}
foreach name {D_a D_b} x [list [expr {-$pair_span / 2.0}] [expr {$pair_span / 2.0 - $dummy_width}]] {
    set cell [place $name nfet_01v8 $pair_dummy $x $pair_y]

    # every terminal of a dummy on vss through one metal1 block
    rect metal1 [expr {[dict get $cell x1] + 0.03}] [expr {$tap_y + 0.3}] \
        [expr {[dict get $cell x2] - 0.03}] [expr {$diff_high + 0.45}]
}

foreach cell $units {
    set name   [dict get $cell name]
    set centre [dict get $cell cx]
    set drain  [expr {[string match MP* $name] ? "p" : "n"}]
    set gate   [expr {$drain eq "p" ? "n" : "p"}]
    set mirror [expr {$centre > 0}]

    # gates joined along the top by poly and metal1; bottom contacts joined
    # too, since alone they are under the metal1 minimum area
    set left  [expr {$centre - $n_pitch}]
    set right [expr {$centre + $n_pitch}]
    rect poly [expr {$left - 0.165}] [expr {$diff_high + 0.11}] [expr {$right + 0.165}] [expr {$diff_high + 0.44}]
    rect metal1 [expr {$left - 0.145}] [expr {$diff_high + 0.16}] [expr {$right + 0.145}] [expr {$diff_high + 0.5}]
    rect metal1 [expr {$left - 0.145}] [expr {$diff_low - 0.16}] [expr {$right + 0.145}] [expr {$diff_low - 0.45}]

    # three vias on each column; sources low, drains high
    for {set column 0} {$column < 4} {incr column} {
        set x [expr {$centre + ($column - 1.5) * $n_pitch}]
        set is_source [expr {($column % 2 == 0) != $mirror}]
        foreach step {0 1 2} {
            set y [expr {$is_source ? $diff_low + 0.3 + 0.46 * $step : $diff_high - 0.3 - 0.46 * $step}]
            vias 1 2 $x $y
        }
    }
    set source_x [expr {$mirror ? $centre + 0.5 * $n_pitch : $centre - 0.5 * $n_pitch}]
    set drain_x  [expr {$mirror ? $centre - 1.5 * $n_pitch : $centre + 1.5 * $n_pitch}]
    set gate_x   [expr {$mirror ? $centre + $n_pitch : $centre - $n_pitch}]
    rect metal2 [expr {$centre - 1.5 * $n_pitch - 0.13}] [expr {$diff_low + 0.14}] \
        [expr {$centre + 1.5 * $n_pitch + 0.13}] [expr {$diff_low + 1.38}]
    rect metal2 [expr {$centre - 1.5 * $n_pitch - 0.13}] [expr {$diff_high - 1.38}] \
        [expr {$centre + 1.5 * $n_pitch + 0.13}] [expr {$diff_high - 0.14}]

    # sources down to the vss bus, drain and gate up to the tank buses
    wire metal2 0.6 $source_x [expr {$tap_y + 0.3}] $source_x [expr {$diff_low + 0.5}]
    vias 1 2 $source_x [expr {$tap_y + 0.3}]
    # four vias for the drain's 1.1 mA, kept off the middle, where the two
    # MN drains meet
    set outward [expr {$mirror ? 0.1 : -0.1}]
    wire metal2 1.0 $drain_x [expr {$diff_high - 0.5}] $drain_x [dict get $bus_y $drain]
    foreach dx {-0.24 0.24} {
        foreach dy {-0.25 0.25} {
            vias 2 3 [expr {$drain_x + $dx + $outward}] [expr {[dict get $bus_y $drain] + $dy}]
        }
    }
    vias 1 2 $gate_x [expr {$diff_high + 0.33}]
    wire metal2 0.3 $gate_x [expr {$diff_high + 0.33}] $gate_x [dict get $bus_y $gate]
    vias 2 3 $gate_x [dict get $bus_y $gate]
}

# tank buses to their trunks, the other end over the last stub
foreach side {p n} {
    set y [dict get $bus_y $side]
    wire metal3 $bus_width [side_x $side $trunk_x] $y [side_x $side [expr {-$pair_span / 2.0 + $dummy_width}]] $y
    foreach dx {-1.0 0 1.0} {
        foreach dy {-0.3 0.3} {
            vias 3 4 [side_x $side [expr {$trunk_x + $dx}]] [expr {$y + $dy}]
        }
    }
}

# ------------------------------------------------------------------------------
# Current source MSRC and its reference MREF
# ------------------------------------------------------------------------------

# Five rows of 18 fingers of W 2, the middle one split about MREF, so that
# every finger matches the reference's one.
lassign [size_of pfet_01v8_lvt $source_row] - p_height
set row_pitch [expr {$p_height + $row_gap}]
set source_y  [expr {$array_top - 5 * $row_pitch - 2.0}]
set pmos_rows {}
for {set row 0} {$row < 5} {incr row} {
    set y [expr {$source_y + $row * $row_pitch}]
    if {$row != 2} {
        lappend pmos_rows [list $y [place MSRC_$row pfet_01v8_lvt $source_row 0 $y {middle bottom}]]
        continue
    }
    set middle [place MREF pfet_01v8_lvt $reference 0 $y {middle bottom}]
    set left   [place MSRC_2a pfet_01v8_lvt $source_half [expr {[dict get $middle x1] - $cell_gap}] $y {right bottom}]
    set right  [place MSRC_2b pfet_01v8_lvt $source_half [expr {[dict get $middle x2] + $cell_gap}] $y {left bottom}]
    lappend pmos_rows [list $y $left $middle $right]
}
set pmos_top  [expr {$source_y + 4 * $row_pitch + $p_height}]
set gate_edge [expr {$centre_half - 0.25}]

foreach entry $pmos_rows {
    set y [lindex $entry 0]
    set cells [lrange $entry 1 end]

    # gate bars along both pad rows, out to the two edge straps
    foreach pad [list $p_pad_low $p_pad_high] {
        rect metal1 -$gate_edge [expr {$y + $pad - 0.115}] $gate_edge [expr {$y + $pad + 0.115}]
    }
    rect metal2 -$centre_half [expr {$y + 0.85}] $centre_half [expr {$y + 1.25}]

    foreach cell $cells {
        set nf [dict get $cell nf]
        set mirror [expr {[dict get $cell cx] > 0.5}]
        set x1 [dict get $cell x1]
        set drains {}
        for {set column 0} {$column <= $nf} {incr column} {
            set x [expr {$x1 + $p_first + $column * $p_pitch}]
            set is_source [expr {($column % 2 == 0) != ($mirror && $nf % 2)}]
            if {$is_source} {
                vias 1 2 $x [expr {$y + 1.05}]
            } elseif {[dict get $cell name] eq "MREF"} {
                rect metal1 [expr {$x - 0.115}] [expr {$y + 2.4}] [expr {$x + 0.115}] [expr {$y + $p_pad_high}]
            } else {
                vias 1 2 $x [expr {$y + 1.95}]
                lappend drains $x
            }
        }
        if {[llength $drains]} {
            rect metal2 [expr {[lindex $drains 0] - 0.13}] [expr {$y + 1.75}] \
                [expr {[lindex $drains end] + 0.13}] [expr {$y + 2.15}]
        }
    }
}

# n-well over the rows, with vdd tap strips below and above them
set tap_low  [expr {$source_y - 1.1}]
set tap_top  [expr {$pmos_top + 0.8}]
set vdd_taps {}
foreach y [list $tap_low $tap_top] {
    lappend vdd_taps [tap n [expr {-$centre_half + 0.5}] [expr {$centre_half - 0.5}] $y]
}
rect nwell -$centre_half [expr {$tap_low - 0.3}] $centre_half [expr {$tap_top + 0.9}]

# ib_vco straps joining every gate bar at both edges
foreach x [list -$gate_edge $gate_edge] {
    wire metal1 0.4 $x [expr {$source_y + $p_pad_low}] $x [expr {$pmos_top - $p_height + $p_pad_high}]
}

# vdd and ct straps across the rows on metal3; ct leaves on metal4 for the
# coil's centre tap
set rail_y  [expr {$tap_top + 2.0}]
set ct_y    [expr {$pmos_top + 0.3}]
foreach x {-5.5 -2.0 2.0 5.5} {
    wire metal3 $strap_width $x [expr {$source_y + 1.95}] $x $ct_y
    foreach dy {-0.6 0 0.6} {
        vias 3 4 $x [expr {$ct_y + $dy}]
    }
    foreach entry $pmos_rows {
        vias 2 3 $x [expr {[lindex $entry 0] + 1.95}]
    }
}
foreach x {-7.5 -3.75 0 3.75 7.5} {
    wire metal3 $strap_width $x [lindex $vdd_taps 0] $x $rail_y
    foreach entry $pmos_rows {
        vias 2 3 $x [expr {[lindex $entry 0] + 1.05}]
    }
    foreach y $vdd_taps {
        vias 1 3 $x $y
    }
}
wire metal3 1.2 -7.5 $rail_y 7.5 $rail_y
wire metal4 1.8 -5.5 $ct_y 5.5 $ct_y

# ------------------------------------------------------------------------------
# Fixed capacitors CFP and CFN over the arrays
# ------------------------------------------------------------------------------

# Top plate on the trunk, bottom plate's contact strip facing out; vss comes
# to it round the outside of the array.
set cap_y    [expr {$array_top + $cap_gap}]
set cap_edge [expr {$trunk_x - $trunk_width / 2.0 - $plate_inset}]
foreach side {p n} {
    set anchor [expr {$side eq "p" ? {right bottom} : {left bottom}}]
    set cell [place CF$side cap_mim_m3_1 $fixed_cap [side_x $side $cap_edge] $cap_y $anchor]
    if {$side eq "p"} {
        select cell CFp
        sideways
        select clear
    }
    set strip_x [side_x $side [expr {$cap_edge + [dict get $cell x2] - [dict get $cell x1] - 0.6}]]
    set run_y   [expr {$array_top + $cap_gap / 2.0}]
    rect metal3 [expr {$strip_x - 0.6}] $run_y [expr {$strip_x + 0.6}] [expr {$cap_y + 1.0}]
    route metal3 $riser_width [list $strip_x $run_y [side_x $side $vss_x] $run_y [side_x $side $vss_x] [expr {$tap_y + 0.3}]]
    vias 2 3 [side_x $side $vss_x] [expr {$tap_y + 0.3}]
}
set trunk_top [expr {[dict get $cell y2] - $plate_inset - $trunk_width / 2.0}]

# ------------------------------------------------------------------------------
# Trunks, vctrl and vss
# ------------------------------------------------------------------------------

foreach side {p n} {
    wire metal4 $trunk_width [side_x $side $trunk_x] [expr {$array_y - 0.3}] [side_x $side $trunk_x] $trunk_top
    wire metal3 $riser_width [side_x $side $vctrl_x] 0.5 [side_x $side $vctrl_x] \
        [expr {$array_y + ($rows - 1) * $var_row + $var_plate}]
    vias 2 3 [side_x $side $vctrl_x] 0.5
}
wire metal2 $bus_width -$vctrl_x 0.5 $vctrl_x 0.5

# substrate tap and vss bus under the pair, across the whole width
set vss_y [tap p [expr {-$vss_x - 0.5}] [expr {$vss_x + 0.5}] $tap_y]
wire metal2 1.2 [expr {-$vss_x - 0.5}] $vss_y [expr {$vss_x + 0.5}] $vss_y
for {set x [expr {$pair_span / 2.0 + 1.0}]} {$x <= $vss_x} {set x [expr {$x + 4.0}]} {
    vias 1 2 -$x $vss_y
    vias 1 2 $x $vss_y
}

wire metal4 $lead_width 0 $ct_y 0 $trunk_top

draw_vias

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

pin vdd    metal3 0 $rail_y 1
pin vss    metal2 0 $vss_y 2
pin tank_p metal4 -$trunk_x [expr {$trunk_top - 0.5}] 3
pin tank_n metal4 $trunk_x [expr {$trunk_top - 0.5}] 4
pin ct     metal4 0 [expr {$trunk_top - 0.5}] 5
pin vctrl  metal2 0 0.5 6
pin ib_vco metal1 -$gate_edge [expr {$source_y + 2 * $row_pitch + $p_pad_high}] 7

puts [format "gq_vco: %.1f x %.1f um" [expr {2 * ($vss_x + 0.5)}] $trunk_top]
write_gds gq_vco
quit -noprompt
