# ------------------------------------------------------------------------------
# draw.tcl   Drawing primitives shared by the layout scripts
# ------------------------------------------------------------------------------

units microns
snap internal

set draw_grid 200.0

# ------------------------------------------------------------------------------
# Coordinates
# ------------------------------------------------------------------------------

# every coordinate on the 5 nm manufacturing grid
proc on_grid {value} {
    global draw_grid
    return [expr {round($value * $draw_grid) / $draw_grid}]
}

proc um {value} {
    return [format %.3fum [on_grid $value]]
}

# ------------------------------------------------------------------------------
# Shapes
# ------------------------------------------------------------------------------

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# bars of width w with flush ends, along x at y or along y at x
proc hwire {layer y x1 x2 w} {
    rect $layer $x1 [expr {$y - $w / 2.0}] $x2 [expr {$y + $w / 2.0}]
}

proc vwire {layer x y1 y2 w} {
    rect $layer [expr {$x - $w / 2.0}] $y1 [expr {$x + $w / 2.0}] $y2
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# wire of width w from (x1, y1) to (x2, y2), horizontal or vertical, with
# square ends that reach w/2 past both points
proc wire {layer w x1 y1 x2 y2} {
    set half [expr {$w / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
}

# polyline through {x y x y ...}; returns its centre-line length
proc route {layer w points} {
    set length 0.0
    foreach {x1 y1} [lrange $points 0 end-2] {x2 y2} [lrange $points 2 end] {
        if {$x2 eq ""} {
            break
        }
        wire $layer $w $x1 $y1 $x2 $y2
        set length [expr {$length + abs($x2 - $x1) + abs($y2 - $y1)}]
    }
    return $length
}

# ------------------------------------------------------------------------------
# Vias
# ------------------------------------------------------------------------------

# Vias are queued and painted by draw_vias once the wires are down, since
# paint over a via cut replaces it. Each cut gets its minimum square and the
# metal on both sides an enclosure that is longer along y, so that stacks on
# a 0.44 um finger pitch keep their spacing.
set via_queue {}

proc vias {from to x y} {
    global via_queue
    lappend via_queue [list $from $to [on_grid $x] [on_grid $y]]
}

proc draw_vias {} {
    global via_queue
    set cut   {1 via1 2 via2 3 via3 4 via4}
    set size  {1 0.26 2 0.28 3 0.32 4 0.8}
    set below {1 {0.13 0.16} 2 {0.14 0.19} 3 {0.2 0.31} 4 {0.59 0.59}}
    set above {1 {0.13 0.16} 2 {0.18 0.18} 3 {0.2 0.2} 4 {0.71 0.71}}
    set metal {1 metal1 2 metal2 3 metal3 4 metal4 5 metal5}
    foreach pass {metal cut} {
        foreach via $via_queue {
            lassign $via from to x y
            for {set level $from} {$level < $to} {incr level} {
                if {$pass eq "cut"} {
                    square [dict get $cut $level] $x $y [dict get $size $level]
                    continue
                }
                lassign [dict get $below $level] dx dy
                rect [dict get $metal $level] [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
                lassign [dict get $above $level] dx dy
                rect [dict get $metal [expr {$level + 1}]] [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
            }
        }
    }
    set via_queue {}
}

# ------------------------------------------------------------------------------
# Kit cells
# ------------------------------------------------------------------------------

# Place kit device KIND (sky130_fd_pr__KIND) as cell NAME with the point that
# anchor names at (x, y): {left|middle|right bottom|middle|top}. Returns a
# dict of the outline (x1 y1 x2 y2 cx cy) and the generator's parameters.
proc place {name kind parameters x y {anchor {left bottom}}} {
    global draw_grid

    # select bbox answers in the current units, so the outline is read in
    # internal units (1/draw_grid um) and the caller's units are put back
    set saved_units [units]
    units internal
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$kind $name {*}$parameters
    select cell $name
    lassign [select bbox] x1 y1 x2 y2
    set width  [expr {($x2 - $x1) / $draw_grid}]
    set height [expr {($y2 - $y1) / $draw_grid}]
    switch [lindex $anchor 0] {
        middle { set x [expr {$x - $width / 2.0}] }
        right  { set x [expr {$x - $width}] }
    }
    switch [lindex $anchor 1] {
        middle { set y [expr {$y - $height / 2.0}] }
        top    { set y [expr {$y - $height}] }
    }
    move to [um $x] [um $y]
    lassign [select bbox] x1 y1 x2 y2
    select clear
    set cell [dict create name $name kind $kind \
        x1 [expr {$x1 / $draw_grid}] y1 [expr {$y1 / $draw_grid}] \
        x2 [expr {$x2 / $draw_grid}] y2 [expr {$y2 / $draw_grid}]]
    dict set cell cx [expr {([dict get $cell x1] + [dict get $cell x2]) / 2.0}]
    dict set cell cy [expr {([dict get $cell y1] + [dict get $cell y2]) / 2.0}]
    foreach {key value} $parameters {
        dict set cell $key $value
    }
    units {*}$saved_units
    return $cell
}

proc value {cell key} {
    return [dict get $cell $key]
}

# x of source or drain finger i, and of gate j, of a placed transistor with
# its finger pitch, 0 at the left
proc finger_x {cell i pitch} {
    return [expr {[value $cell cx] + ($i - [value $cell nf] / 2.0) * $pitch}]
}

proc gate_x {cell j pitch} {
    return [expr {[value $cell cx] + ($j - ([value $cell nf] - 1) / 2.0) * $pitch}]
}

# width and height of a kit device, from a probe drawn and deleted
proc size_of {kind parameters} {
    set probe [place draw_probe $kind $parameters 0 0]
    select cell draw_probe
    delete
    select clear
    return [list [expr {[dict get $probe x2] - [dict get $probe x1]}] \
                 [expr {[dict get $probe y2] - [dict get $probe y1]}]]
}

# ------------------------------------------------------------------------------
# Taps and ports
# ------------------------------------------------------------------------------

# substrate (p) or well (n) tap strip from x1 to x2 over y, metal1 on top;
# returns the strip's centre line
proc tap {kind x1 x2 y {height 0.6}} {
    set diffusion [expr {$kind eq "p" ? "psd" : "nsd"}]
    set contact   [expr {$kind eq "p" ? "psc" : "nsc"}]
    rect $diffusion $x1 $y $x2 [expr {$y + $height}]
    set middle [expr {$y + $height / 2.0}]
    rect $contact [expr {$x1 + 0.13}] [expr {$middle - 0.085}] [expr {$x2 - 0.13}] [expr {$middle + 0.085}]
    rect locali [expr {$x1 + 0.05}] [expr {$middle - 0.17}] [expr {$x2 - 0.05}] [expr {$middle + 0.17}]
    rect mcon [expr {$x1 + 0.13}] [expr {$middle - 0.085}] [expr {$x2 - 0.13}] [expr {$middle + 0.085}]
    rect metal1 [expr {$x1 + 0.05}] [expr {$middle - 0.15}] [expr {$x2 - 0.05}] [expr {$middle + 0.15}]
    return $middle
}

# port NAME labelled on LAYER at (x, y), with its order in the cell
proc pin {name layer x y index} {
    square $layer $x $y 0.4
    box [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    port $name make $index
}

# write the top cell's GDS into GQ_LAYOUT_DIR, or build/layout
proc write_gds {cell} {
    global env
    set folder [expr {[info exists env(GQ_LAYOUT_DIR)] ? $env(GQ_LAYOUT_DIR) : "build/layout"}]
    file mkdir $folder
    gds write [file join $folder $cell.gds]
}
