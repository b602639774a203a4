# ------------------------------------------------------------------------------
# gq_outamp.tcl   LO output amplifier drawn from the kit's device cells
# ------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] draw.tcl]

# ------------------------------------------------------------------------------
# Sizes
# ------------------------------------------------------------------------------

# Kit cell and generator parameters; w is the width of one finger. Magic
# extracts one device per finger, so the pair (W 70 a side) and the tail
# (W 306) take fewer and wider fingers than the schematic, to keep the
# whole-circuit runs short; netgen merges them again for LVS. The tail's
# fingers are then wider than the diode's, so its current follows the kit's
# width dependence as well as the 76.5:1 ratio.
set pair_unit    {nfet_01v8_lvt    {w 8.75 l 0.15 nf 2 guard 0}}
set pair_dummy   {nfet_01v8_lvt    {w 8.75 l 0.15 nf 1 guard 0}}
set tail_half    {nfet_01v8        {w 17 l 0.5 nf 9 guard 0}}
set diode        {nfet_01v8        {w 4 l 0.5 nf 1 guard 0}}
set load_res     {res_high_po_5p73 {l 2.75 guard 0}}
set gate_res     {res_high_po_0p69 {l 20.3 guard 0}}
set top_res      {res_high_po_0p69 {l 10.5 guard 0}}
set bottom_res   {res_high_po_0p69 {l 20.3 guard 0}}
set coupling_cap {cap_mim_m3_1     {w 16 l 16}}
set bias_cap     {cap_mim_m3_1     {w 10 l 10}}

# finger pitch of the kit's cells at l 0.15 and l 0.5
set pair_pitch   0.48
set tail_pitch   0.79

# spacing and wires
set slot_pitch   1.75
set cell_gap     0.5
set tap_height   0.6
set track_pitch  0.9
set track_width  0.4
set stub_width   0.2
set riser_width  0.4
set cap_inner    10.0
set spine        9.0
set half_width   32.5
set res_pitch    2.2
set head_inset   1.08
set mim_gap      1.6

# the drains rise over the outermost units and step out to the loads
set riser_x      [expr {3.5 * $slot_pitch}]
set load_x       9.4

# ------------------------------------------------------------------------------
# Device helpers
# ------------------------------------------------------------------------------

# Gates joined along the top by a metal1 bar reaching out to reach_x; returns
# the bar's height. At l 0.15 the kit's cell contacts the fingers at the top
# and bottom in turn, so a poly bar joins them at the top, and the bottom
# contacts, alone under the metal1 minimum area, get a bar of their own.
proc gate_strap {cell pitch {reach_x {}}} {
    set top    [expr {[value $cell cy] + [value $cell w] / 2.0}]
    set bottom [expr {[value $cell cy] - [value $cell w] / 2.0}]
    set left   [gate_x $cell 0 $pitch]
    set right  [gate_x $cell [expr {[value $cell nf] - 1}] $pitch]
    set pad    [expr {[value $cell l] >= 0.5 ? 0.23 : 0.145}]
    if {$reach_x eq ""} {
        set reach_x $right
    }
    if {[value $cell l] < 0.5} {
        rect poly [expr {$left - 0.165}] [expr {$top + 0.11}] [expr {$right + 0.165}] [expr {$top + 0.44}]
        rect metal1 [expr {$left - $pad}] [expr {$bottom - 0.16}] [expr {$right + $pad}] [expr {$bottom - 0.45}]
    }
    rect metal1 [expr {min($left - $pad, $reach_x)}] [expr {$top + 0.16}] \
        [expr {max($right + $pad, $reach_x)}] [expr {$top + 0.5}]
    return [expr {$top + 0.33}]
}

# Vias on the source strips (even) low and the drain strips (odd) high, each
# set joined by metal2; returns {source_y drain_y}
proc strip_bars {cell pitch} {
    set nf       [value $cell nf]
    set source_y [expr {[value $cell cy] - [value $cell w] / 2.0 + 0.3}]
    set drain_y  [expr {[value $cell cy] + [value $cell w] / 2.0 - 0.3}]
    for {set i 0} {$i <= $nf} {incr i} {
        vias 1 2 [finger_x $cell $i $pitch] [expr {$i % 2 ? $drain_y : $source_y}]
    }
    set last_source [expr {$nf % 2 ? $nf - 1 : $nf}]
    set last_drain  [expr {$nf % 2 ? $nf : $nf - 1}]
    if {$last_source > 0} {
        wire metal2 0.32 [finger_x $cell 0 $pitch] $source_y [finger_x $cell $last_source $pitch] $source_y
    }
    if {$last_drain > 1} {
        wire metal2 0.32 [finger_x $cell 1 $pitch] $drain_y [finger_x $cell $last_drain $pitch] $drain_y
    }
    return [list $source_y $drain_y]
}

# resistor end contacts {bottom top}, from the drawn cell
proc res_ends {cell} {
    global head_inset
    return [list [expr {[value $cell y1] + $head_inset}] [expr {[value $cell y2] - $head_inset}]]
}

# middle of a MIM cell's top plate, clear of the bottom plate's contact
# strip; side is 1 for a cell turned sideways
proc plate_centre {cell {side -1}} {
    return [list [expr {[value $cell cx] + $side * 0.73}] [value $cell cy]]
}

proc flip {cell} {
    select cell [value $cell name]
    sideways
    select clear
}

drc off
load gq_outamp

# ------------------------------------------------------------------------------
# Tail mirror row
# ------------------------------------------------------------------------------

# The diode sits between the two halves of the tail, its top in line with
# theirs so that one metal1 bar joins every gate.
set bottom_tap   [tap p -$half_width $half_width 0.0 $tap_height]
set row_y        [expr {$tap_height + 0.25}]
set tail_top     [expr {$row_y + [lindex [size_of {*}$tail_half] 1]}]
set diode_cell   [place Mdiode {*}$diode 0 $tail_top {middle top}]
set tail_a       [place Mtail_a {*}$tail_half [expr {[value $diode_cell x1] - $cell_gap}] $row_y {right bottom}]
set tail_b       [place Mtail_b {*}$tail_half [expr {[value $diode_cell x2] + $cell_gap}] $row_y {left bottom}]

set ib_bar [gate_strap $tail_a $tail_pitch]
gate_strap $diode_cell $tail_pitch
gate_strap $tail_b $tail_pitch
wire metal1 0.34 [value $tail_a x1] $ib_bar [value $tail_b x2] $ib_bar

set tail_track   [expr {$ib_bar + 0.8}]
foreach cell [list $tail_a $diode_cell $tail_b] {
    lassign [strip_bars $cell $tail_pitch] source_y drain_y
    for {set i 0} {$i <= [value $cell nf]} {incr i 2} {
        set x [finger_x $cell $i $tail_pitch]
        wire metal2 $stub_width $x $bottom_tap $x $source_y
        vias 1 2 $x $bottom_tap
    }
    if {$cell eq $diode_cell} {
        set diode_x [finger_x $cell 1 $tail_pitch]
        wire metal2 $stub_width $diode_x $drain_y $diode_x $ib_bar
        vias 1 2 $diode_x $ib_bar
        wire metal2 0.4 $diode_x $ib_bar $diode_x [expr {$ib_bar + 0.45}]
        continue
    }
    for {set i 1} {$i <= [value $cell nf]} {incr i 2} {
        lappend tail_drains [finger_x $cell $i $tail_pitch] $drain_y
    }
    lappend drain_spans [expr {[finger_x $cell 1 $tail_pitch] - 0.16}] \
        [expr {[finger_x $cell [expr {[value $cell nf] - 1}] $tail_pitch] + 0.16}] $drain_y
}

# ------------------------------------------------------------------------------
# Input pair, common centroid between dummies
# ------------------------------------------------------------------------------

# Mp (a) drives lo_n and Mn (b) lo_p. Slot k lies at (k - 4.5) slot pitches.
# The order is the mirror image of itself with a and b exchanged, with a at
# 1 and 4 slots from the axis and b at 2 and 3 in each half, so both devices
# have their centroid on the axis and their wires are mirror images.
set pair_order {dummy a b b a b a a b dummy}
set pair_tap_y   [expr {$tail_track + 0.6}]
set pair_tap     [tap p [expr {-$spine - 0.6}] [expr {$spine + 0.6}] $pair_tap_y $tap_height]
set row_y        [expr {$pair_tap_y + $tap_height + 0.25}]
set units        {}
foreach k {0 1 2 3 4 5 6 7 8 9} device $pair_order {
    set x [expr {($k - 4.5) * $slot_pitch}]
    if {$device eq "dummy"} {
        set cell [place Dpair_$k {*}$pair_dummy $x $row_y {middle bottom}]
        rect metal1 [expr {$x - 0.3}] $pair_tap [expr {$x + 0.3}] [value $cell y2]
        continue
    }
    set name [expr {$device eq "a" ? "Mp" : "Mn"}]_$k
    lappend units [list $device [place $name {*}$pair_unit $x $row_y {middle bottom}]]
}

# Channel over the pair, a low and a high track for the gates and for the
# drains, between shields. In each half the device nearer the axis in the
# order's first slot, a on the left and b on the right, takes the low tracks,
# so the wires of a on one side are the mirror of those of b on the other.
set channel_y    [expr {[value [lindex $units 0 1] y2] + 0.4}]
foreach name {shield_0 gate_low gate_high shield_1 drain_low drain_high shield_2} index {0 1 2 3 4 5 6} {
    set track($name) [expr {$channel_y + ($index + 0.5) * $track_pitch}]
}
set channel_top  [expr {$channel_y + 7 * $track_pitch}]

foreach entry $units {
    lassign $entry device cell
    set x        [value $cell cx]
    set outward  [expr {$x < 0 ? -1 : 1}]
    set half     [expr {$x < 0 ? "left" : "right"}]
    set level    [expr {($device eq "a") == ($x < 0) ? "low" : "high"}]
    set gate_via [expr {$x - 0.52 * $outward}]
    set source_x [expr {$x + 0.55 * $outward}]

    lassign [strip_bars $cell $pair_pitch] source_y drain_y
    set bar_y [gate_strap $cell $pair_pitch [expr {$x - 0.65 * $outward}]]
    vias 1 2 $gate_via $bar_y
    wire metal2 $stub_width $gate_via $bar_y $gate_via $track(gate_$level)
    vias 2 3 $gate_via $track(gate_$level)
    wire metal2 $stub_width $x $drain_y $x $track(drain_$level)
    vias 2 3 $x $track(drain_$level)
    set down $tail_track
    foreach {low high y} $drain_spans {
        if {$source_x > $low && $source_x < $high} {
            set down $y
        }
    }
    wire metal2 $stub_width $source_x $source_y $source_x $down
    vias 2 3 $source_x $tail_track
    lappend tail_reach $source_x
    lappend reach(gate,$level,$half) $gate_via
    lappend reach(drain,$level,$half) $x
}

# ------------------------------------------------------------------------------
# Tracks
# ------------------------------------------------------------------------------

# The pair's sources that come down over a tail drain bar go on to meet it,
# and the tail's own drain stubs keep clear of them.
foreach {x y} $tail_drains {
    set clear 1
    foreach source_x $tail_reach {
        if {abs($source_x - $x) < 0.5} {
            set clear 0
        }
    }
    if {$clear} {
        wire metal2 $stub_width $x $y $x $tail_track
        vias 2 3 $x $tail_track
        lappend tail_reach $x
    }
}

set tail_left_x  [tcl::mathfunc::min {*}$tail_reach]
set tail_right_x [tcl::mathfunc::max {*}$tail_reach]
wire metal3 $track_width $tail_left_x $tail_track $tail_right_x $tail_track

# Crossover at the axis: the left low net rises on metal2 at its innermost
# stub and carries on along the high track, the left high net crosses over
# on metal4 to the low track at the innermost stub on the right.
foreach kind {gate drain} reach_out [list $cap_inner $riser_x] {
    set low  $track(${kind}_low)
    set high $track(${kind}_high)
    set rise [tcl::mathfunc::max {*}$reach($kind,low,left)]
    set over [tcl::mathfunc::max {*}$reach($kind,high,left)]
    set land [tcl::mathfunc::min {*}$reach($kind,low,right)]
    wire metal3 $track_width -$reach_out $low $rise $low
    wire metal3 $track_width $land $low $reach_out $low
    wire metal3 $track_width [tcl::mathfunc::min {*}$reach($kind,high,left)] $high $over $high
    wire metal3 $track_width $rise $high [tcl::mathfunc::max {*}$reach($kind,high,right)] $high
    wire metal2 $stub_width $rise $low $rise $high
    vias 2 3 $rise $high
    route metal4 $track_width [list $over $high $land $high $land $low]
    vias 3 4 $over $high
    vias 3 4 $land $low
}

# shields and the pair tap held at vss by spines up from the bottom tap, on
# both sides of the tail
foreach side {-1 1} {
    set x [expr {$side * $spine}]
    foreach net {shield_0 shield_1 shield_2} {
        wire metal3 $track_width -$spine $track($net) $spine $track($net)
        vias 1 3 $x $track($net)
    }
    wire metal1 0.4 $x $bottom_tap $x $track(shield_2)
}

# ------------------------------------------------------------------------------
# Loads and bias capacitor
# ------------------------------------------------------------------------------

set load_y       [expr {$channel_top + 0.8}]
set load_n       [place Rload_n {*}$load_res -$load_x $load_y {middle bottom}]
set load_p       [place Rload_p {*}$load_res $load_x $load_y {middle bottom}]
lassign [res_ends $load_n] load_bottom vdd_y

set step_y       [expr {$channel_top + 0.4}]
foreach side {-1 1} {
    set x [expr {$side * $riser_x}]
    set to [expr {$side * $load_x}]
    route metal2 $riser_width [list $x $track(drain_low) $x $step_y $to $step_y $to $load_bottom]
    foreach dx {-1.2 0 1.2} {
        vias 1 2 [expr {$to + $dx}] $load_bottom
    }
    wire metal2 $riser_width [expr {$to - 1.2}] $load_bottom [expr {$to + 1.2}] $load_bottom
}

# Cbias between the loads, its bottom plate joined to the top shield. Other
# metal3 keeps mim_gap from every MIM plate.
set bias_cell    [place Cbias {*}$bias_cap 0 [expr {$track(shield_2) + $mim_gap}] {middle bottom}]
wire metal3 $track_width 0 $track(shield_2) 0 [expr {[value $bias_cell y1] + 0.3}]
set bias_y       [expr {[value $bias_cell y2] + $mim_gap}]

# ------------------------------------------------------------------------------
# Coupling capacitors, gate resistors and divider
# ------------------------------------------------------------------------------

# The bottom plates face the pair and take the gate tracks on metal3; the
# right-hand parts are the mirror of the left.
lassign [size_of {*}$coupling_cap] - cap_height
set cap_y        [expr {$load_y - 1.0 - $cap_height}]
set couple_p     [place Ccouple_p {*}$coupling_cap -$cap_inner $cap_y {right bottom}]
set couple_n     [place Ccouple_n {*}$coupling_cap $cap_inner $cap_y {left bottom}]
flip $couple_n

set gate_column  [expr {[value $couple_n x2] + 1.5}]
set bias_column  [expr {$gate_column + $res_pitch}]
foreach net {gate_p gate_n} side {-1 1} {
    set x    [expr {$side * $gate_column}]
    set cell [place Rgate_[string index $net end] {*}$gate_res $x \
        [expr {$bias_y + $head_inset}] {middle top}]
    lassign [res_ends $cell] gate_end bias_end
    vias 1 3 $x $gate_end
    wire metal3 $track_width $x $gate_end [expr {$side * ($gate_column - 1.6)}] $gate_end
    vias 1 2 $x $bias_end
}

# Rbias_top hangs from the vdd rail and Rbias_bottom from the bias bus down to
# the bottom tap
set top_cell     [place Rbias_top {*}$top_res -$bias_column [expr {$vdd_y + $head_inset}] {middle top}]
lassign [res_ends $top_cell] bias_end -
vias 1 2 -$bias_column $bias_end
wire metal2 $stub_width -$bias_column $bias_end -$bias_column $bias_y

set bottom_cell  [place Rbias_bottom {*}$bottom_res $bias_column [expr {$bias_y + $head_inset}] {middle top}]
lassign [res_ends $bottom_cell] vss_end bias_end
vias 1 2 $bias_column $bias_end
wire metal1 0.4 $bias_column $bottom_tap $bias_column $vss_end

# ------------------------------------------------------------------------------
# Supply rail and bias bus
# ------------------------------------------------------------------------------

wire metal1 1.0 -$bias_column $vdd_y [expr {$load_x + 2.5}] $vdd_y
wire metal2 0.4 -$bias_column $bias_y $bias_column $bias_y
vias 2 4 0 $bias_y
wire metal4 0.6 0 $bias_y 0 [expr {[value $bias_cell y2] - 1.0}]

draw_vias

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

pin vdd    metal1 0 $vdd_y 1
pin vss    metal1 [expr {1.0 - $half_width}] $bottom_tap 2
foreach net {in_p in_n} cell [list $couple_p $couple_n] side {-1 1} index {3 4} {
    lassign [plate_centre $cell $side] x y
    pin $net metal4 $x $y $index
}
pin ib_out metal2 $diode_x [expr {$ib_bar + 0.45}] 5
pin lo_p   metal2 $load_x [expr {$step_y + 0.6}] 6
pin lo_n   metal2 -$load_x [expr {$step_y + 0.6}] 7

select top cell
write_gds gq_outamp
quit -noprompt
