# ------------------------------------------------------------------------------
# gq_ppf.tcl   Polyphase filter layout from kit devices
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] draw.tcl]

# sizes (um)
set first_length   6.5
set second_length  5.0
set first_cap      6.5
set second_cap     6.0

# spacing and wires (um)
set margin         0.5
set cap_gap        2.5
set group_gap      0.6
set top_room       3.0
set channel        10.0
set strap          1.0
set wire           0.5
set shield         0.4
set in_offset      2.0

# kit cells measured from their outlines: resistor head, guard ring strip,
# reach of a dummy's head, MIM top plate inset
set head_inset     0.89
set head_length    2.045
set head_width     2.81
set ring_inset     0.265
set dummy_reach    4.6
set plate_inset    0.4

# ------------------------------------------------------------------------------
# Device outlines
# ------------------------------------------------------------------------------

load gq_ppf_leg -force

set first_group  [list l $first_length nx 3 viagl 100 viagr 100]
set second_group [list l $second_length nx 3 viagl 100 viagr 100]
set first_mim    [list w $first_cap l $first_cap]
set second_mim   [list w $second_cap l $second_cap]

lassign [size_of res_high_po_2p85 $first_group]  group_width first_height
lassign [size_of res_high_po_2p85 $second_group] -           second_height
lassign [size_of cap_mim_m3_1 $first_mim]        first_cap_width  first_cap_height
lassign [size_of cap_mim_m3_1 $second_mim]       second_cap_width second_cap_height

# ------------------------------------------------------------------------------
# Leg geometry
# ------------------------------------------------------------------------------

# The leg drawn is the east one of a pinwheel of four about the origin. Its
# capacitors take the previous leg's nodes on its south edge, at y = -hub,
# and it hands its own nodes across the channel to the next leg, at x = hub.
# A point (e, -hub) thus meets the next leg's (hub, e), so each export leaves
# at the height where the matching top plate sits across.

set cap_row      [expr {max($first_cap_height, $second_cap_height)}]
set second_y     [expr {$margin + $cap_row + $cap_gap}]
set first_y      [expr {$second_y + $second_height + $group_gap}]
set first_node_y [expr {$second_y + $second_height + $group_gap / 2.0}]
set input_y      [expr {$first_y + $first_height - $head_inset - $head_length / 2.0}]
set output_y     [expr {$margin + $cap_row + $cap_gap / 2.0}]

# Heights so far are over the south edge. The hub is the largest that keeps
# the second capacitor, under the first node's export, inside the leg.
set second_plate [expr {$plate_inset + $second_cap / 2.0}]
set first_plate  [expr {$plate_inset + $first_cap / 2.0}]
set hub  [on_grid [expr {($first_node_y - $second_plate - $margin - $channel) / 2.0}]]
set west [expr {$hub + $channel}]
set edge [on_grid [expr {max($input_y - $first_plate + $first_cap_width + $margin, \
                             $first_y + $first_height + $top_room) - $hub}]]

foreach name {second_y first_y first_node_y input_y output_y} {
    set $name [on_grid [expr {[set $name] - $hub}]]
}
set column_x [expr {$west + $margin}]
set centre_x [on_grid [expr {$column_x + $group_width / 2.0}]]
set cap_y    [expr {-$hub + $margin}]

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

set second_top [dict get [place rgroup_second res_high_po_2p85 $second_group $column_x $second_y] y2]
place rgroup_first res_high_po_2p85 $first_group $column_x $first_y
place cfirst  cap_mim_m3_1 $first_mim  [expr {$input_y - $first_plate}]       $cap_y
place csecond cap_mim_m3_1 $second_mim [expr {$first_node_y - $second_plate}] $cap_y

# ------------------------------------------------------------------------------
# Leg wiring
# ------------------------------------------------------------------------------

set half_head    [expr {$head_width / 2.0}]
set second_south [expr {$second_y + $head_inset + $head_length / 2.0}]
set second_north [expr {$second_top - $head_inset - $head_length / 2.0}]
set first_south  [expr {$first_y + $head_inset + $head_length / 2.0}]
set ring_offset  [expr {$group_width / 2.0 - $ring_inset}]
set ring_x       [on_grid [expr {$centre_x - $ring_offset}]]
set corner       [expr {$edge - $strap / 2.0}]

# dummies tied to the guard ring on both sides
foreach side {-1 1} {
    foreach y [list $second_south $second_north $first_south $input_y] {
        rect m1 [expr {$centre_x + $side * $dummy_reach}] [expr {$y - 0.5}] \
            [expr {$centre_x + $side * $ring_offset}] [expr {$y + 0.5}]
    }
}

# guard rings joined, to the hub and to the leg's outer edge
rect m1 [expr {$ring_x - 0.115}] [expr {$second_y + 0.6}] [expr {$ring_x + 0.115}] $edge
rect m1 [expr {$west - 0.3}] [expr {$second_y + 1.0}] [expr {$ring_x + 0.115}] [expr {min($west, $second_top) - 1.0}]

# first node: bar between the groups, riser from the first capacitor, export
rect m1 [expr {$centre_x - $half_head}] $second_north [expr {$centre_x + $half_head}] $first_south
set riser_x [expr {$column_x + $group_width + 1.0}]
route m3 $strap [list $riser_x [expr {$cap_y + $first_cap_height - 0.5}] $riser_x $first_node_y $centre_x $first_node_y]
wire m4 $strap $hub $first_node_y $centre_x $first_node_y
vias 1 4 $centre_x $first_node_y

# input: export, and on to the leg's outer corner
wire m4 $strap $hub $input_y $centre_x $input_y
route m2 $strap [list $centre_x $input_y $centre_x $corner $edge $corner]
vias 1 4 $centre_x $input_y

# output: down to the second capacitor and west into the hub
route m2 $strap [list $centre_x $second_south $centre_x $output_y $west $output_y]
wire m3 $strap $centre_x $output_y $centre_x [expr {$cap_y + $second_cap_height - 0.5}]
vias 1 2 $centre_x $second_south
vias 2 3 $centre_x $output_y

# top plates from the previous leg
wire m4 $strap $first_node_y -$hub $first_node_y [expr {$cap_y + 1.5}]
wire m4 $strap $input_y -$hub $input_y [expr {$cap_y + 1.5}]

draw_vias

# ------------------------------------------------------------------------------
# Block
# ------------------------------------------------------------------------------

load gq_ppf -force
foreach angle {0 90 180 270} {
    box values 0 0 0 0
    getcell gq_ppf_leg $angle child 0 0 parent 0 0
}

# a rectangle or a wire drawn in the north channel and turned to the other three
proc turned {command layer args} {
    foreach {c s} {1 0 0 1 -1 0 0 -1} {
        set points {}
        foreach {x y} [lrange $args end-3 end] {
            lappend points [expr {$c * $x - $s * $y}] [expr {$s * $x + $c * $y}]
        }
        $command $layer {*}[lrange $args 0 end-4] {*}$points
    }
}

# vss plane under the hub and the four channels, edge shields in each channel
rect m1 -$west -$west $west $west
turned rect m1 $hub $west $west $edge
foreach x [list [expr {$hub + 0.3}] [expr {$west - 0.3}]] {
    turned wire m2 $shield $x [expr {$west + 0.5}] $x $edge
    for {set y [expr {$west + 1.5}]} {$y < $edge - 1.0} {set y [expr {$y + 5.0}]} {
        foreach {vx vy} [list $x $y [expr {-$y}] $x [expr {-$x}] [expr {-$y}] $y [expr {-$x}]] {
            vias 1 2 $vx $vy
        }
    }
}

# ------------------------------------------------------------------------------
# Outputs
# ------------------------------------------------------------------------------

# The four outputs enter the hub from the legs (south i_p, east q_p, north
# i_n, west q_n) and leave up the north channel on tracks in that order from
# the west: i_n, q_n, i_p, q_p. The route across the hub, from the west, sets
# the length; the others take a hairpin, a dip or a serpentine to match it.
set pitch [expr {$channel / 4.0}]
foreach name {i_n q_n i_p q_p} k {0 1 2 3} {
    set track($name) [on_grid [expr {$hub + $pitch * ($k + 0.5)}]]
}
set turn_i_p [expr {-$output_y - 2.0}]

set length [expr {$track(q_n) + $west + $edge + $output_y}]
set turn_i_n [on_grid [expr {($track(i_n) - $track(q_n)) / 2.0}]]
set turn_q_p [on_grid [expr {-($track(q_n) + $track(q_p)) / 2.0}]]
set extra_i_p [expr {$length - ($west + $track(i_p) - $output_y + $edge)}]

set folds 2
set fold [on_grid [expr {$extra_i_p / (2.0 * $folds)}]]
set pitch_i_p [expr {($turn_i_p + $west - 1.0) / (2.0 * $folds)}]
set serpentine [list $output_y -$west]
for {set k 0} {$k < $folds} {incr k} {
    set y [expr {-$west + 0.5 + 2.0 * $k * $pitch_i_p}]
    lappend serpentine $output_y $y [expr {$output_y - $fold}] $y \
        [expr {$output_y - $fold}] [expr {$y + $pitch_i_p}] $output_y [expr {$y + $pitch_i_p}]
}

set paths [dict create]
dict set paths q_n [list -$west -$output_y $track(q_n) -$output_y $track(q_n) $edge]
dict set paths i_n [list -$output_y $west -$output_y $turn_i_n $track(i_n) $turn_i_n $track(i_n) $edge]
dict set paths i_p [concat $serpentine [list $output_y $turn_i_p $track(i_p) $turn_i_p $track(i_p) $edge]]
dict set paths q_p [list $west $output_y [expr {$west - 0.5}] $output_y [expr {$west - 0.5}] $turn_q_p \
    $track(q_p) $turn_q_p $track(q_p) $edge]

dict for {name points} $paths {
    puts [format "route %s: %.3f um" $name [route m2 $wire $points]]
}

# shields between the tracks, from where two routes first run side by side
foreach x [list [expr {$hub + $pitch}] [expr {$hub + 2 * $pitch}] [expr {$hub + 3 * $pitch}]] \
        from [list [expr {$turn_i_n + 0.8}] [expr {-$output_y + 0.8}] [expr {$turn_i_p + 0.8}]] {
    wire m2 $shield $x $from $x $edge
    for {set y [expr {$from + 1.0}]} {$y < $edge - 1.0} {set y [expr {$y + 5.0}]} {
        vias 1 2 $x $y
    }
}

# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

# in_p to the south and east legs' corners, in_n to the north and west ones
set in_x  [expr {$edge + $in_offset}]
set floor [expr {-$edge - 4.0}]
set step  [expr {$edge + 1.5}]
wire m3 $strap $in_x $floor $in_x $corner
route m2 $strap [list $corner -$edge $corner -$step $in_x -$step]
route m2 $strap [list $edge $corner $in_x $corner]
vias 2 3 $in_x -$step
vias 2 3 $in_x $corner
wire m3 $strap -$in_x $floor -$in_x $step
route m2 $strap [list -$corner $edge -$corner $step -$in_x $step]
route m2 $strap [list -$edge -$corner -$in_x -$corner]
vias 2 3 -$in_x $step
vias 2 3 -$in_x -$corner
draw_vias

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

pin vss  m1 0 0 1
pin in_p m3 $in_x $floor 2
pin in_n m3 -$in_x $floor 3
foreach name {i_p q_p i_n q_n} index {4 5 6 7} {
    pin $name m2 $track($name) $edge $index
}

puts "gq_ppf: hub $hub, channel $channel, core [expr {2 * $edge}] um square"

write_gds gq_ppf
quit -noprompt
