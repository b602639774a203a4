# ------------------------------------------------------------------------------
# gq_selector.tcl   Quadrant selector drawn from the kit's device cells
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] draw.tcl]

# ------------------------------------------------------------------------------
# Sizes
# ------------------------------------------------------------------------------

# kit cell and generator parameters; w is the width of one finger
set input_half   {nfet_01v8_lvt    {w 5 l 0.15 nf 2 guard 0}}
set dummy        {nfet_01v8_lvt    {w 5 l 0.15 nf 1 guard 0}}
set cascode      {nfet_01v8        {w 5 l 0.15 nf 2 guard 0}}
set tail         {nfet_01v8        {w 23 l 0.5 nf 8 guard 0}}
set diode        {nfet_01v8        {w 4 l 0.5 nf 2 guard 0}}
set inverter_up  {pfet_01v8        {w 2 l 0.15 nf 1 guard 0}}
set nor_up       {pfet_01v8        {w 4 l 0.15 nf 1 guard 0}}
set logic_down   {nfet_01v8        {w 1 l 0.15 nf 1 guard 0}}
set coupling_cap {cap_mim_m3_1     {w 11 l 11}}
set bias_cap     {cap_mim_m3_1     {w 10 l 10}}
set centre_cap   {cap_mim_m3_1     {w 30 l 30}}
set tune_cap     {cap_mim_m3_1     {w 13.8 l 13.8}}
set gate_res     {res_high_po_0p69 {l 40 guard 0}}
set top_res      {res_high_po_0p69 {l 31.05 guard 0}}
set bottom_res   {res_high_po_0p69 {l 36.975 guard 0}}
set centre_res   {res_high_po_5p73 {l 5.8 guard 0}}

# finger pitch of the kit's transistor cells, by length and finger count,
# and the drawn widths of the input cell and the pull-up cell
set finger_pitch {0.15,1 0.44 0.15,2 0.48 0.5,2 0.79}
set pair_width   1.25
set logic_width  1.09

# spacing and wires
set cell_gap     0.5
set logic_gap    0.5
set slot_pitch   [expr {$pair_width + $cell_gap}]
set column_pitch [expr {$logic_width + $logic_gap}]
set group_gap    12.0
set track_pitch  0.9
set track_width  0.4
set stub_width   0.2
set tap_height   0.6
set cap_gap      4.0
set cap_reach    2.4
set res_pitch    2.2
set edge         2.0

# ------------------------------------------------------------------------------
# Device cells
# ------------------------------------------------------------------------------


# finger pitch of a placed transistor
proc pitch {cell} {
    global finger_pitch
    return [dict get $finger_pitch "[value $cell l],[expr {min([value $cell nf], 2)}]"]
}

# Join every gate finger along the top by poly and metal1; returns the
# height of the top metal1 bar, which reaches out to x_reach
proc gate_bar {cell {x_reach {}}} {
    set top [expr {[value $cell cy] + [value $cell w] / 2.0}]
    set half_poly [expr {max([value $cell l] / 2.0, 0.165)}]
    set half_pad [expr {[value $cell l] >= 0.5 ? 0.23 : 0.145}]
    set left [gate_x $cell 0 [pitch $cell]]
    set right [gate_x $cell [expr {[value $cell nf] - 1}] [pitch $cell]]
    rect poly [expr {$left - $half_poly}] [expr {$top + 0.11}] [expr {$right + $half_poly}] [expr {$top + 0.44}]
    if {$x_reach eq ""} {
        set x_reach $right
    }
    rect metal1 [expr {min($left - $half_pad, $x_reach)}] [expr {$top + 0.16}] \
        [expr {max($right + $half_pad, $x_reach)}] [expr {$top + 0.5}]

    # the bottom contacts alone would be under the metal1 minimum area
    set bottom [expr {[value $cell cy] - [value $cell w] / 2.0}]
    rect metal1 [expr {$left - $half_pad}] [expr {$bottom - 0.16}] [expr {$right + $half_pad}] [expr {$bottom - 0.45}]
    return [expr {$top + 0.33}]
}

# Vias on the source fingers (even) low and the drain fingers (odd) high,
# joined by metal2; returns {source_y drain_y}
proc finger_bars {cell} {
    set nf [value $cell nf]
    set half [expr {[value $cell w] / 2.0}]
    set source_y [expr {[value $cell cy] - $half + 0.3}]
    set drain_y [expr {[value $cell cy] + $half - 0.3}]
    for {set i 0} {$i <= $nf} {incr i} {
        vias 1 2 [finger_x $cell $i [pitch $cell]] [expr {$i % 2 ? $drain_y : $source_y}]
    }
    set last_source [expr {$nf % 2 ? $nf - 1 : $nf}]
    set last_drain [expr {$nf % 2 ? $nf : $nf - 1}]
    hwire metal2 $source_y [expr {[finger_x $cell 0 [pitch $cell]] - 0.13}] [expr {[finger_x $cell $last_source [pitch $cell]] + 0.13}] 0.32
    hwire metal2 $drain_y [expr {[finger_x $cell 1 [pitch $cell]] - 0.13}] [expr {[finger_x $cell $last_drain [pitch $cell]] + 0.13}] 0.32
    return [list $source_y $drain_y]
}

# ------------------------------------------------------------------------------
# Channels
# ------------------------------------------------------------------------------

# A channel holds metal3 tracks; stubs reach them on metal2 from the rows
# above and below. Each net's track is painted once over the span of its
# stubs, so the track list of each channel is the whole routing plan.
set spans [dict create]

# Nets in one list element share a track, each over its own span
proc channel {name bottom tracks} {
    global track_pitch channels
    set index 0
    foreach nets $tracks {
        foreach net $nets {
            dict set channels $name $net [expr {$bottom + ($index + 0.5) * $track_pitch}]
        }
        incr index
    }
    return [expr {$bottom + [llength $tracks] * $track_pitch}]
}

proc track_y {channel net} {
    global channels
    return [dict get $channels $channel $net]
}

proc reach {channel net x} {
    global spans
    dict lappend spans "$channel $net" $x
}

# Metal2 stub from y_from to the net's track, with its via there
proc drop_to {channel net x y_from} {
    global stub_width
    set y [track_y $channel $net]
    vwire metal2 $x $y_from $y $stub_width
    vias 2 3 $x $y
    reach $channel $net $x
}

proc draw_tracks {} {
    global spans track_width
    dict for {key xs} $spans {
        lassign $key channel net
        set y [track_y $channel $net]
        hwire metal3 $y [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] $track_width
    }
}

# ------------------------------------------------------------------------------
# Cell and coordinates
# ------------------------------------------------------------------------------

drc off
load gq_selector
set channels [dict create]

# ------------------------------------------------------------------------------
# Side columns
# ------------------------------------------------------------------------------

# The Q half mirrors the I half about the diode. Each side column holds, from
# the core outwards, the vss spine, the two gate descents and the two gate
# resistors; the divider takes the outermost places.
set side_width    [expr {3.2 + 2.0 + 4 * $res_pitch}]
set core_left     [expr {$edge + $side_width}]
set outward(i)    -1
set outward(q)    1

# ------------------------------------------------------------------------------
# Tail mirror, the diode between the two tails
# ------------------------------------------------------------------------------

# Each group is centred over its tail. The core is wide enough for both
# groups and for the coupling capacitors below, which may reach cap_reach
# past it, over the vss spine but clear of the gate descents. The
# decoder sits between the two groups over the cascodes.
lassign [size_of {*}$coupling_cap] cap_width cap_height
set cap_pitch     [expr {$cap_width + $cap_gap}]
set group_spacing [expr {11 * $column_pitch + 6 * $slot_pitch + $group_gap}]
set group_half    [expr {max([lindex [size_of {*}$tail] 0], 5 * $slot_pitch + $pair_width) / 2.0}]
set core_half     [expr {max($group_spacing / 2.0 + $group_half, 1.5 * $cap_pitch + $cap_width / 2.0 - $cap_reach)}]
set group_x(i)    [expr {$core_left + $core_half - $group_spacing / 2.0}]
set group_x(q)    [expr {$group_x(i) + $group_spacing}]

set tail_tap_y    $edge
set row_y         [expr {$tail_tap_y + $tap_height + 0.25}]
set tail_i        [place Mtail_i {*}$tail $group_x(i) $row_y {middle bottom}]
set tail_q        [place Mtail_q {*}$tail $group_x(q) $row_y {middle bottom}]
set diode_cell    [place Mdiode {*}$diode [expr {$core_left + $core_half}] [value $tail_i y2] {middle top}]
set middle_x      [value $diode_cell cx]

# x on the I side, or its mirror on the Q side
proc side_x {side x} {
    global middle_x
    return [expr {$side eq "i" ? $x : 2.0 * $middle_x - $x}]
}
set spine(i)      [expr {$core_left - 1.6}]
set spine(q)      [side_x q $spine(i)]
foreach side {i q} {
    set descent($side,n)  [side_x $side [expr {$spine(i) - 1.6}]]
    set descent($side,p)  [side_x $side [expr {$spine(i) - 2.6}]]
    set resistor($side,n) [side_x $side [expr {$spine(i) - 4.0}]]
    set resistor($side,p) [side_x $side [expr {$spine(i) - 4.0 - $res_pitch}]]
    set divider($side,0)  [side_x $side [expr {$spine(i) - 4.0 - 2 * $res_pitch}]]
    set divider($side,1)  [side_x $side [expr {$spine(i) - 4.0 - 3 * $res_pitch}]]
}

set ib_bar_y [gate_bar $tail_i]
gate_bar $diode_cell
gate_bar $tail_q
hwire metal1 $ib_bar_y [value $tail_i x1] [value $tail_q x2] 0.34

set tail_tap [tap p $spine(i) $spine(q) $tail_tap_y $tap_height]
foreach cell [list $tail_i $diode_cell $tail_q] {
    lassign [finger_bars $cell] source_y drain_y
    for {set i 0} {$i <= [value $cell nf]} {incr i 8} {
        vwire metal2 [finger_x $cell $i [pitch $cell]] $tail_tap $source_y $stub_width
        vias 1 2 [finger_x $cell $i [pitch $cell]] $tail_tap
    }
    set tail_drain_y($cell) $drain_y
}

# Drains go up from the two fingers either side of the middle (nf a
# multiple of 4), which keeps each tail symmetric and the halves mirrored.
set channel_one [channel one [expr {[value $tail_i y2] + 0.4}] {{tail_i tail_q} ib_sel}]
foreach cell [list $tail_i $tail_q] net {tail_i tail_q} {
    set middle [expr {[value $cell nf] / 2}]
    foreach i [list [expr {$middle - 1}] [expr {$middle + 1}]] {
        drop_to one $net [finger_x $cell $i [pitch $cell]] $tail_drain_y($cell)
    }
}

# diode drain onto the gate bar, and up to the ib_sel track
set diode_x [finger_x $diode_cell 1 [pitch $diode_cell]]
drop_to one ib_sel $diode_x $tail_drain_y($diode_cell)
vias 1 2 $diode_x $ib_bar_y
reach one ib_sel [expr {$diode_x + 2.0}]

# ------------------------------------------------------------------------------
# Input pairs, common centroid between dummies
# ------------------------------------------------------------------------------

set pair_tap_y    [expr {$channel_one + 0.2}]
set pair_tap      [tap p $spine(i) $spine(q) $pair_tap_y $tap_height]
set row_y         [expr {$pair_tap_y + $tap_height + 0.25}]

proc slot {side k} {
    global group_x slot_pitch
    return [expr {$group_x($side) + ($k - 2.5) * $slot_pitch}]
}

set pair_order {dummy p n n p dummy}
foreach side {i q} {
    foreach k {0 1 2 3 4 5} half {- 1 1 2 2 -} polarity $pair_order {
        if {$polarity eq "dummy"} {
            set cell [place D${side}_$k {*}$dummy [slot $side $k] $row_y {middle bottom}]
            rect metal1 [expr {[value $cell cx] - 0.3}] $pair_tap [expr {[value $cell cx] + 0.3}] [value $cell y2]
            continue
        }
        set cell [place M${side}_${polarity}_$half {*}$input_half [slot $side $k] $row_y {middle bottom}]
        set pair_cell($side,$k) $cell
    }
}
# each gate track runs between two vss shields; the I and Q gates share the
# tracks, each on its own side
set channel_two [channel two [expr {[value $pair_cell(i,1) y2] + 0.4}] \
    {{drain_i_p drain_q_p} {drain_i_n drain_q_n} shield_0 {gate_i_p gate_q_p} shield_1 \
     {gate_i_n gate_q_n} shield_2}]
foreach side {i q} {
    foreach k {1 2 3 4} polarity {p n n p} {
        set cell $pair_cell($side,$k)
        set x [value $cell cx]
        set gate_x [expr {$x - 0.52 * $outward($side)}]
        lassign [finger_bars $cell] source_y drain_y
        set bar_y [gate_bar $cell [expr {$x - 0.65 * $outward($side)}]]
        vias 1 2 $gate_x $bar_y
        drop_to two gate_${side}_$polarity $gate_x $bar_y
        drop_to two drain_${side}_$polarity $x $drain_y
        drop_to one tail_$side [expr {$x + 0.55 * $outward($side)}] $source_y
    }
}

foreach net {shield_0 shield_1 shield_2} {
    reach two $net [expr {$resistor(i,p) - 0.6}]
    reach two $net [expr {$resistor(q,p) + 0.6}]
    vias 1 3 $spine(i) [track_y two $net]
    vias 1 3 $spine(q) [track_y two $net]
}

# ------------------------------------------------------------------------------
# Steering cascodes over the pairs
# ------------------------------------------------------------------------------

set cascode_tap_y [expr {$channel_two + 0.2}]
set cascode_tap   [tap p $spine(i) $spine(q) $cascode_tap_y $tap_height]
set row_y         [expr {$cascode_tap_y + $tap_height + 0.25}]

# straight and cross of the two halves land on opposite outputs, so out_p and
# out_n each take one cascode in every pair of neighbours; the Q order is the
# mirror of the I order, so that out_p and out_n are mirror images
set cascode_order {{p straight out_n} {p cross out_p} {p dump vdd} {n dump vdd} {n cross out_n} {n straight out_p}}
set cascodes {}
foreach side {i q} {
    foreach k {0 1 2 3 4 5} entry $cascode_order {
        lassign $entry polarity steer output
        if {$side eq "q"} {
            set k [expr {5 - $k}]
        }
        set cell [place M${side}_${polarity}_$steer {*}$cascode [slot $side $k] $row_y {middle bottom}]
        lappend cascodes [list $side $cell {*}$entry]
    }
}
set channel_three [channel three [expr {[value $cell y2] + 0.4}] \
    {{code0_bar code1_bar} {i_straight q_straight} {i_cross q_cross} {i_dump q_dump} vdd shield_3 out_n out_p shield_4}]

foreach entry $cascodes {
    lassign $entry side cell polarity steer output
    set x [value $cell cx]
    set gate_x [expr {$x - 0.52 * $outward($side)}]
    lassign [finger_bars $cell] source_y drain_y
    set bar_y [gate_bar $cell [expr {$x - 0.65 * $outward($side)}]]
    vias 1 2 $gate_x $bar_y
    drop_to three ${side}_$steer $gate_x $bar_y
    drop_to two drain_${side}_$polarity [expr {$x + 0.55 * $outward($side)}] $source_y
    drop_to three $output $x $drain_y
    if {$output ne "vdd"} {
        vwire metal2 $x $drain_y [expr {[track_y three out_p] + 0.2}] $stub_width
    }
}

# ------------------------------------------------------------------------------
# Code decoder over the cascodes
# ------------------------------------------------------------------------------

# column: gate net, pull-up cell, pull-up fingers, pull-down fingers (left, right)
set decoder {
    {code0     inverter_up {vdd code0_bar}      {vss code0_bar}}
    {code1     inverter_up {vdd code1_bar}      {vss code1_bar}}
    {code0_bar inverter_up {vdd i_dump}         {vss i_dump}}
    {code1     nor_up      {vdd stack_i_s}      {vss i_straight}}
    {code0     nor_up      {stack_i_s i_straight} {vss i_straight}}
    {code1_bar nor_up      {vdd stack_i_c}      {vss i_cross}}
    {code0     nor_up      {stack_i_c i_cross}  {vss i_cross}}
    {i_dump    inverter_up {vdd q_dump}         {vss q_dump}}
    {code1     nor_up      {vdd stack_q_s}      {vss q_straight}}
    {code0_bar nor_up      {stack_q_s q_straight} {vss q_straight}}
    {code1_bar nor_up      {vdd stack_q_c}      {vss q_cross}}
    {code0_bar nor_up      {stack_q_c q_cross}  {vss q_cross}}
}
set outputs      {code0_bar code1_bar i_dump i_straight i_cross q_dump q_straight q_cross}
set decoder_left [expr {($group_x(i) + $group_x(q)) / 2.0 - 5.5 * $column_pitch}]
set decoder_right [expr {$decoder_left + 11 * $column_pitch}]
set logic_tap_y  [expr {$channel_three + 0.2}]
set logic_tap    [tap p [expr {$decoder_left - 1.0}] [expr {$decoder_right + 1.0}] $logic_tap_y $tap_height]

# pull-down row, gate channel, pull-up row with its well tap, stack channel
set down_y       [expr {$logic_tap_y + $tap_height + 0.25}]
for {set column 0} {$column < 12} {incr column} {
    set pull_down($column) [place Mlogic_down_$column {*}$logic_down \
        [expr {$decoder_left + $column * $column_pitch}] $down_y {middle bottom}]
}
set middle_top   [channel middle [expr {[value $pull_down(0) y2] + 0.4}] {code0 code1 code0_bar code1_bar i_dump}]
set up_y         [expr {$middle_top + 0.3}]
set up_top       $up_y
set column 0
foreach entry $decoder {
    set pull_up($column) [place Mlogic_up_$column {*}[set [lindex $entry 1]] \
        [expr {$decoder_left + $column * $column_pitch}] $up_y {middle bottom}]
    set up_top [expr {max($up_top, [value $pull_up($column) y2])}]
    incr column
}
set output_y     [expr {$up_top + 0.05}]
set well_tap_y   [expr {$up_top + 0.3}]
set well_tap     [tap n [expr {$decoder_left - 1.0}] [expr {$decoder_right + 1.0}] $well_tap_y $tap_height]
set top_top      [channel top [expr {$well_tap_y + $tap_height + 0.5}] {{stack_i_s stack_i_c stack_q_s stack_q_c}}]
rect nwell [expr {$decoder_left - 1.5}] $up_y [expr {$decoder_right + 1.5}] [expr {$well_tap_y + $tap_height + 0.3}]

set column 0
foreach entry $decoder {
    lassign $entry gate_net - up_nets down_nets
    set up $pull_up($column)
    set down $pull_down($column)
    set x [value $up cx]

    # gate column from the pull-down's top contact to the pull-up's bottom one
    set down_gate [expr {[value $down cy] + 0.5 + 0.325}]
    set up_gate [expr {[value $up cy] - [value $up w] / 2.0 - 0.325}]
    vias 1 2 $x $down_gate
    vias 1 2 $x $up_gate
    vwire metal2 $x $down_gate $up_gate $stub_width

    # the unused contacts alone would be under the metal1 minimum area
    set up_top [expr {[value $up cy] + [value $up w] / 2.0}]
    rect metal1 [expr {$x - 0.145}] [expr {$up_top + 0.16}] [expr {$x + 0.145}] [expr {$up_top + 0.5}]
    set down_bottom [expr {[value $down cy] - 0.5}]
    rect metal1 [expr {$x - 0.145}] [expr {$down_bottom - 0.16}] [expr {$x + 0.145}] [expr {$down_bottom - 0.5}]
    vias 2 3 $x [track_y middle $gate_net]
    reach middle $gate_net $x

    foreach side {0 1} net $up_nets {
        set finger_x [finger_x $up $side [pitch $up]]
        vias 1 2 $finger_x [value $up cy]
        if {$net eq "vdd"} {
            vwire metal2 $finger_x [value $up cy] $well_tap $stub_width
            vias 1 2 $finger_x $well_tap
        } elseif {$net in $outputs} {
            vwire metal2 $finger_x [value $up cy] $output_y $stub_width
            vias 2 4 $finger_x $output_y
            set output_x($net) $finger_x
        } else {
            drop_to top $net $finger_x [value $up cy]
        }
    }
    foreach side {0 1} net $down_nets {
        set finger_x [finger_x $down $side [pitch $down]]
        vias 1 2 $finger_x [value $down cy]
        if {$net eq "vss"} {
            vwire metal2 $finger_x [value $down cy] $logic_tap $stub_width
            vias 1 2 $finger_x $logic_tap
        } else {
            drop_to three $net $finger_x [value $down cy]
        }
    }
    incr column
}

# each output on metal4 from its pull-up drain down to its track, tapping the
# gate track where the output drives another column
foreach net $outputs {
    set x $output_x($net)
    vwire metal4 $x [expr {[track_y three $net] - 0.2}] [expr {$output_y + 0.2}] 0.4
    vias 3 4 $x [track_y three $net]
    reach three $net $x
    if {[dict exists $channels middle $net]} {
        vias 3 4 $x [track_y middle $net]
        reach middle $net $x
    }
}

# ------------------------------------------------------------------------------
# Load tuning over the decoder
# ------------------------------------------------------------------------------

proc plate {cell} {
    return [list [expr {[value $cell x1] + 0.6}] [expr {[value $cell y1] + 0.6}] \
                 [expr {[value $cell x2] - 2.06}] [expr {[value $cell y2] - 0.6}]]
}

set decoder_middle [expr {($decoder_left + $decoder_right) / 2.0}]
set passive_y      [expr {$top_top + 4.0}]
set tune_a [place Ctune_a {*}$tune_cap [expr {$decoder_middle - 9.0}] $passive_y {middle bottom}]
set tune_b [place Ctune_b {*}$tune_cap [expr {$decoder_middle + 9.0}] $passive_y {middle bottom}]

# out_p rises on the left to the top plate of Ctune_a and crosses under to
# the bottom plate of Ctune_b; out_n mirrors it
set riser(out_p)   [expr {$decoder_left - 2.5}]
set riser(out_n)   [expr {$decoder_right + 2.5}]
set under(out_p)   [expr {$passive_y - 2.9}]
set under(out_n)   [expr {$passive_y - 2.0}]
set riser_stack    [expr {$passive_y - 3.8}]
foreach net {out_p out_n} plates [list [list $tune_a $tune_b] [list $tune_b $tune_a]] {
    lassign $plates top bottom
    set x $riser($net)
    reach three $net $x
    vias 2 3 $x [track_y three $net]
    vwire metal2 $x [track_y three $net] $under($net) $stub_width
    vias 2 4 $x $riser_stack
    vwire metal4 $x $riser_stack [expr {[value $top y1] + 1.0}] 0.6
    vias 2 3 $x $under($net)

    # the bottom plate is entered from below, clear of the MiM layer
    set across [value $bottom cx]
    set entry [expr {[value $bottom y1] - 0.5}]
    hwire metal3 $under($net) $x $across $track_width
    vias 2 3 $across $under($net)
    vwire metal2 $across $under($net) $entry $stub_width
    vias 2 3 $across $entry
    vwire metal3 $across [expr {$entry - 0.2}] [value $bottom y1] 0.4
}

# ------------------------------------------------------------------------------
# Centre tap: Rcentre from the well tap, Ccentre_a and Ccentre_b to vss
# ------------------------------------------------------------------------------

set centre_cap_cell [place Ccentre_a {*}$centre_cap [expr {[value $tune_b x2] + 2.0}] $passive_y {left bottom}]

# Ccentre_b sits over the tuning pair, mirrored so that its bottom plate
# strip faces away from Ccentre_a and the top plate bridge can cross
set twin_y [expr {max([value $tune_a y2], [value $tune_b y2]) + 2.0}]
set centre_twin [place Ccentre_b {*}$centre_cap $decoder_middle $twin_y {middle bottom}]
select cell Ccentre_b
sideways
select clear

# plates joined across the gap: bottom on metal3, top on metal4
set bridge_y [expr {([value $centre_twin y1] + [value $centre_cap_cell y2]) / 2.0}]
hwire metal3 [expr {$bridge_y - 2.0}] [expr {[value $centre_twin x2] - 1.0}] [expr {[value $centre_cap_cell x1] + 1.0}] 1.0
hwire metal4 [expr {$bridge_y + 2.0}] [expr {[value $centre_twin x2] - 2.5}] [expr {[value $centre_cap_cell x1] + 2.5}] 1.0

set centre_res_cell [place Rcentre {*}$centre_res [expr {[value $centre_cap_cell x1] + 4.0}] \
    [expr {$well_tap + 1.0}] {middle top}]

# resistor end contacts, from the drawn cell
proc res_ends {cell} {
    return [list [expr {[value $cell y1] + 1.08}] [expr {[value $cell y2] - 1.08}]]
}

lassign [res_ends $centre_res_cell] centre_bottom centre_top
set centre_x [value $centre_res_cell cx]
hwire metal1 $well_tap [expr {$decoder_right + 0.8}] $centre_x 0.3
vias 1 4 $centre_x $centre_bottom
lassign [plate $centre_cap_cell] - plate_bottom
vwire metal4 $centre_x $centre_bottom [expr {$plate_bottom + 0.6}] 0.6

# vss from the decoder's substrate tap, entering the plate from below
set centre_vss [expr {[value $centre_cap_cell x2] - 3.0}]
set entry [expr {[value $centre_cap_cell y1] - 0.5}]
hwire metal1 $logic_tap [expr {$decoder_right + 0.8}] $centre_vss 0.3
vias 1 2 $centre_vss $logic_tap
vwire metal2 $centre_vss $logic_tap $entry $stub_width
vias 2 3 $centre_vss $entry
vwire metal3 $centre_vss [expr {$entry - 0.2}] [value $centre_cap_cell y1] 0.4

# ------------------------------------------------------------------------------
# Supplies
# ------------------------------------------------------------------------------

# vdd from the well tap down to the cascodes' dump track, on both sides so
# that each output riser has the same neighbour
set vdd_drop [expr {$decoder_right + 3.5}]
hwire metal1 $well_tap [expr {$decoder_right + 0.8}] [expr {$vdd_drop + 0.2}] 0.3
hwire metal1 $well_tap [expr {$decoder_left - 3.7}] [expr {$decoder_left - 0.8}] 0.3
foreach x [list $vdd_drop [expr {$decoder_left - 3.5}]] {
    vias 1 2 $x $well_tap
    drop_to three vdd $x $well_tap
}

# vss spine on the left, joining every substrate tap
hwire metal1 $logic_tap $spine(i) [expr {$decoder_left - 0.8}] 0.3

# ------------------------------------------------------------------------------
# Inputs at the bottom edge, gate resistors, gate bias divider
# ------------------------------------------------------------------------------

# heights from the tail tap down to the bottom edge
set cap_top    [expr {$tail_tap_y - 1.5}]
set run(p)     [expr {$cap_top - $cap_height - 1.8}]
set run(n)     [expr {$run(p) - $track_pitch}]
set bias_cell  [place Cbias {*}$bias_cap $middle_x [expr {$run(n) - 1.8}] {middle top}]
set bias_bus   [expr {[value $bias_cell y1] - 1.5}]
set vss_bus    [expr {$bias_bus - 1.8}]
set input_edge [expr {$vss_bus - 1.5}]

# coupling capacitors i_p i_n q_n q_p at equal pitch, with room between I
# and Q; each gate descends outside its spine and enters its capacitor's
# bottom plate from below
foreach side {i q} {
    foreach polarity {p n} offset {1.5 0.5} {
        set net ${side}_$polarity
        set x [side_x $side [expr {$middle_x - $offset * $cap_pitch}]]
        set cell [place Ccouple_$net {*}$coupling_cap $x $cap_top {middle top}]

        # the bottom plate's contact strip faces outwards on both sides
        if {$side eq "i"} {
            select cell Ccouple_$net
            sideways
            select clear
        }
        set gate_net gate_$net
        set down $descent($side,$polarity)

        reach two $gate_net $down
        vias 2 3 $down [track_y two $gate_net]
        vwire metal2 $down [track_y two $gate_net] $run($polarity) $stub_width
        vias 2 3 $down $run($polarity)
        hwire metal3 $run($polarity) $down $x $track_width
        vwire metal3 $x [expr {$run($polarity) - 0.2}] [value $cell y1] 0.4

        lassign [plate $cell] - plate_bottom
        vwire metal4 $x $input_edge [expr {$plate_bottom + 1.0}] 1.0
        set input_x($net) $x

        # gate resistor from the gate track down to the bias bus
        set x $resistor($side,$polarity)
        set cell [place Rgate_$net {*}$gate_res $x [expr {$bias_bus - 1.08}] {middle bottom}]
        lassign [res_ends $cell] bias_end gate_end
        vias 1 2 $x $gate_end
        drop_to two $gate_net $x $gate_end
        vias 1 2 $x $bias_end
    }
}
hwire metal2 $bias_bus $divider(i,0) $divider(q,0) 0.4

# divider: Rbias_top from vdd on the I side, Rbias_bottom on the Q side as
# two halves in series to vss
set top_cell [place Rbias_top {*}$top_res $divider(i,0) [expr {$bias_bus - 1.08}] {middle bottom}]
lassign [res_ends $top_cell] bias_end vdd_end
vias 1 2 $divider(i,0) $bias_end
vias 1 2 $divider(i,0) $vdd_end
drop_to three vdd $divider(i,0) $vdd_end
set upper_half [place Rbias_bottom_a {*}$bottom_res $divider(q,0) [expr {$bias_bus - 1.08}] {middle bottom}]
set lower_half [place Rbias_bottom_b {*}$bottom_res $divider(q,1) [expr {$bias_bus - 1.08}] {middle bottom}]
lassign [res_ends $upper_half] bias_end join_end
vias 1 2 $divider(q,0) $bias_end
hwire metal1 $join_end $divider(q,0) $divider(q,1) 0.6
vwire metal1 $divider(q,1) $vss_bus $bias_end 0.6

# Cbias: top plate from the bias bus, bottom plate from the vss bus
set bias_x [expr {$middle_x - 2.0}]
vias 2 4 $bias_x $bias_bus
lassign [plate $bias_cell] - plate_bottom
vwire metal4 $bias_x $bias_bus [expr {$plate_bottom + 0.6}] 0.6
set vss_x [expr {$middle_x + 2.0}]
set entry [expr {[value $bias_cell y1] - 0.5}]
vwire metal1 $vss_x $vss_bus $entry 0.4
vias 1 2 $vss_x $entry
vias 2 3 $vss_x $entry
vwire metal3 $vss_x [expr {$entry - 0.2}] [value $bias_cell y1] 0.4

# vss bus along the bottom, spines up both sides; the outputs run between
# two shields on the spines
hwire metal1 $vss_bus $spine(i) $divider(q,1) 0.6
foreach side {i q} {
    vwire metal1 $spine($side) $vss_bus $logic_tap 1.0
}
foreach net {shield_3 shield_4} {
    foreach side {i q} {
        reach three $net $spine($side)
        vias 1 3 $spine($side) [track_y three $net]
    }
}

# ------------------------------------------------------------------------------
# Ports and tracks
# ------------------------------------------------------------------------------

reach middle code0 [expr {$decoder_left - 4.0}]
reach middle code1 [expr {$decoder_left - 4.0}]
draw_tracks
draw_vias

pin vdd    metal3 $vdd_drop [track_y three vdd] 1
pin vss    metal1 $spine(i) [expr {$tail_tap_y + 0.3}] 2
foreach net {i_p q_p i_n q_n} index {3 4 5 6} {
    pin $net metal4 $input_x($net) [expr {$input_edge + 0.6}] $index
}
pin code0  metal3 [expr {$decoder_left - 4.0}] [track_y middle code0] 7
pin code1  metal3 [expr {$decoder_left - 4.0}] [track_y middle code1] 8
pin ib_sel metal3 [expr {$diode_x + 2.0}] [track_y one ib_sel] 9
foreach net {ct_sel out_p out_n} cell [list $centre_cap_cell $tune_a $tune_b] index {10 11 12} {
    lassign [plate $cell] x1 y1 x2 y2
    pin $net metal4 [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}] $index
}

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

write_gds gq_selector
quit -noprompt
