# ----------------------------------------------------------------------------
# draw.tcl  Drawing procedures shared by the block layouts
# ----------------------------------------------------------------------------

# Sourced by each script in layout/ after it sets top_cell. Places are in
# um, snapped to the 5 nm grid.

proc grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x0 y0 x1 y1} {
    set left   [grid [expr {min($x0, $x1)}]]
    set right  [grid [expr {max($x0, $x1)}]]
    set bottom [grid [expr {min($y0, $y1)}]]
    set top    [grid [expr {max($y0, $y1)}]]
    box ${left}um ${bottom}um ${right}um ${top}um
    paint $layer
}

proc via1 {x0 y0 x1 y1} {
    rect via1 $x0 $y0 $x1 $y1
    rect metal1 [expr {min($x0, $x1) - 0.05}] $y0 [expr {max($x0, $x1) + 0.05}] $y1
    rect metal2 $x0 [expr {min($y0, $y1) - 0.05}] $x1 [expr {max($y0, $y1) + 0.05}]
}

# Via from a horizontal metal 2 strap to a vertical metal 3 line, both
# given by their edges
proc via2 {x0 x1 y0 y1} {
    rect via2 [expr {$x0 + 0.1}] [expr {$y0 + 0.1}] [expr {$x1 - 0.1}] [expr {$y1 - 0.1}]
}

proc place_label {name layer x0 y0 x1 y1 index} {
    rect $layer $x0 $y0 $x1 $y1
    label $name c $layer
    port make $index
}

# Finger pitch and column x of the kit generator, for fingers drawn
# vertically about the unit centre
proc finger_pitch {length} {
    return [expr {max($length + 0.29, 0.48)}]
}

proc column_x {x nf length k} {
    return [expr {$x + ($k - $nf / 2.0) * [finger_pitch $length]}]
}

proc unit_width {nf length} {
    return [expr {$nf * [finger_pitch $length] + 0.29}]
}

# Vias from the chosen source or drain columns up to a metal 2 strap
proc strap_columns {x nf length columns y0 y1} {
    foreach k $columns {
        set xk [column_x $x $nf $length $k]
        via1 [expr {$xk - 0.13}] [expr {$y0 + 0.07}] [expr {$xk + 0.13}] [expr {$y1 - 0.07}]
    }
}

proc even_columns {nf} {
    set columns {}
    for {set k 0} {$k <= $nf} {incr k 2} {lappend columns $k}
    return $columns
}

proc odd_columns {nf} {
    set columns {}
    for {set k 1} {$k <= $nf} {incr k 2} {lappend columns $k}
    return $columns
}

# Gate stub from the top (side 1) or bottom (side -1) gate bar to a
# metal 2 line 0.6 to 1.1 um beyond the fingers
proc gate_stub {x y finger_w side} {
    set half [expr {$finger_w / 2.0}]
    rect metal1 [expr {$x - 0.18}] [expr {$y + $side * ($half + 0.16)}] \
                [expr {$x + 0.18}] [expr {$y + $side * ($half + 1.1)}]
    via1 [expr {$x - 0.13}] [expr {$y + $side * ($half + 0.66)}] \
         [expr {$x + 0.13}] [expr {$y + $side * ($half + 1.04)}]
}

proc vline {x_line line_w y0 y1} {
    rect metal3 [expr {$x_line - $line_w / 2.0}] $y0 [expr {$x_line + $line_w / 2.0}] $y1
}

# The generators draw about the origin of the edit cell, so each device is
# drawn once in a cell of its own and placed by its centre
set device_cells [dict create]

proc place {kind parameters x y} {
    global device_cells top_cell
    set key [list $kind $parameters]
    if {![dict exists $device_cells $key]} {
        set name "${top_cell}_[llength [dict keys $device_cells]]"
        dict set device_cells $key $name
        load $name -silent
        box values 0 0 0 0
        sky130::${kind}_draw [dict merge [sky130::${kind}_defaults] $parameters]
        load $top_cell -silent
    }
    box values 0 0 0 0
    getcell [dict get $device_cells $key] child 0 0 parent [grid $x]um [grid $y]um
}

# Metal 2 gate line 0.6 to 1.1 um beyond the fingers on the given side, and
# its two edges from the bottom up
proc gate_line {x0 x1 y finger_w side} {
    set half [expr {$finger_w / 2.0}]
    rect metal2 $x0 [expr {$y + $side * ($half + 0.6)}] $x1 [expr {$y + $side * ($half + 1.1)}]
    return [lsort -real [list [expr {$y + $side * ($half + 0.6)}] [expr {$y + $side * ($half + 1.1)}]]]
}

# Strap rows 0.6 um wide inside a finger: top, middle and bottom
proc straps {y finger_w} {
    set half [expr {$finger_w / 2.0}]
    set width 0.6
    set top1 [expr {$y + $half - 0.2}]
    set top0 [expr {$top1 - $width}]
    set mid0 [expr {$y - $width / 2.0}]
    set mid1 [expr {$y + $width / 2.0}]
    set bot0 [expr {$y - $half + 0.2}]
    set bot1 [expr {$bot0 + $width}]
    return [list $top0 $top1 $mid0 $mid1 $bot0 $bot1]
}
