# ----------------------------------------------------------------------------
# easmix_shift.tcl  Matched follower and sink pairs from the kit generators
# ----------------------------------------------------------------------------

# ----------------------------------------------------------------------------
# Device sizes
# ----------------------------------------------------------------------------

# Total width, length and fingers as in spice/easmix_shift.spice. The unit
# sizes and row counts set how each pair is split for matching.
set follower_w       800
set follower_l       1
set follower_nf      160
set follower_unit_nf 8
set follower_rows    2
set follower_dummy   2

set sink_w           360
set sink_l           16
set sink_nf          72
set sink_unit_nf     2
set sink_rows        12
set sink_dummy       1

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

set unit_gap      1.0
set channel_gap   3.28
set line_gap      1.0
set ring_gap      2.0
set tap_gap       0.7

# Widths of the vertical metal 3 lines
set w_signal      1.0
set w_vdd         2.0

set y_ring_bot    2.5

set output      build/gds/easmix_shift.gds

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------

set top_cell easmix_shift
source [file join [file dirname [info script]] lib draw.tcl]

# One multi-finger transistor with its gates joined by poly and metal 1
# bars at the top (1), the bottom (-1) or both ends (0) of the fingers
proc fet {kind x y finger_w length nf {gate_side 0}} {
    set ends [list 1 -1]
    if {$gate_side != 0} {set ends [list $gate_side]}
    set top [expr {1 in $ends}]
    set bottom [expr {-1 in $ends}]
    place $kind [dict create w $finger_w l $length nf $nf guard 0 topc $top botc $bottom] $x $y

    set half [expr {$finger_w / 2.0}]
    set pitch [finger_pitch $length]
    set first [column_x $x $nf $length 0]
    set last [column_x $x $nf $length $nf]
    foreach side $ends {
        rect poly [expr {$first + $pitch / 2 - 0.25}] [expr {$y + $side * ($half + 0.09)}] \
                  [expr {$last - $pitch / 2 + 0.25}] [expr {$y + $side * ($half + 0.44)}]
        rect metal1 $first [expr {$y + $side * ($half + 0.16)}] \
                    $last  [expr {$y + $side * ($half + 0.39)}]
    }
}

# Dummy with gate, source and drain under one metal 1 plate, tied to the
# guard ring on the given side
proc dummy {kind x y finger_w length nf ring_x} {
    fet $kind $x $y $finger_w $length $nf
    set half [expr {$finger_w / 2.0}]
    set first [column_x $x $nf $length 0]
    set last [column_x $x $nf $length $nf]
    rect metal1 [expr {$first - 0.115}] [expr {$y - $half - 0.39}] \
                [expr {$last + 0.115}]  [expr {$y + $half + 0.39}]
    rect metal1 $x [expr {$y - 0.5}] $ring_x [expr {$y + 0.5}]
}

# Strap of a row from its span out to a channel line, with the via
proc strap_to {x_from x_line line_w y0 y1} {
    set x0 [expr {$x_line - $line_w / 2.0}]
    set x1 [expr {$x_line + $line_w / 2.0}]
    rect metal2 $x_from $y0 [expr {$x_line < 0 ? $x0 : $x1}] $y1
    via2 $x0 $x1 $y0 $y1
}

# A strip that meets the ring stops its contacts short of it by end_inset,
# because contact rows that merge at the joint break the contact spacing
proc ring_side {x0 y0 x1 y1 {end_inset 0.23}} {
    rect psd    $x0 $y0 $x1 $y1
    set inset 0.23
    rect psc    [expr {$x0 + $end_inset}] [expr {$y0 + $inset}] [expr {$x1 - $end_inset}] [expr {$y1 - $inset}]
    rect locali $x0 $y0 $x1 $y1
    rect mcon   [expr {$x0 + $end_inset}] [expr {$y0 + $inset}] [expr {$x1 - $end_inset}] [expr {$y1 - $inset}]
    rect metal1 $x0 $y0 $x1 $y1
}

# ----------------------------------------------------------------------------
# Derived sizes
# ----------------------------------------------------------------------------

set follower_fw [expr {double($follower_w) / $follower_nf}]
set sink_fw     [expr {double($sink_w) / $sink_nf}]

set follower_row_units [expr {2 * $follower_nf / $follower_unit_nf / $follower_rows}]
set sink_row_units     [expr {2 * $sink_nf / $sink_unit_nf / $sink_rows}]

set follower_pitch [expr {[unit_width $follower_unit_nf $follower_l] + $unit_gap}]
set sink_pitch     [expr {[unit_width $sink_unit_nf $sink_l] + $unit_gap}]

set follower_span    [expr {$follower_row_units * $follower_pitch / 2.0}]
set follower_dummy_x [expr {$follower_span + ([unit_width $follower_dummy $follower_l] + $unit_gap) / 2.0}]
set sink_span        [expr {$sink_row_units * $sink_pitch / 2.0}]
set sink_dummy_x     [expr {$sink_span + ([unit_width $sink_dummy $sink_l] + $unit_gap) / 2.0}]

set row_pitch  [expr {max($follower_fw, $sink_fw) + 3.0}]
set ring_half  0.4

# Channel lines outside the widest row, sense side at negative x
set array_edge [expr {max($follower_dummy_x + [unit_width $follower_dummy $follower_l] / 2.0,
                          $sink_dummy_x + [unit_width $sink_dummy $sink_l] / 2.0)}]
set x_out   [expr {$array_edge + $channel_gap + $w_signal / 2.0}]
set x_gate  [expr {$x_out + $w_signal + $line_gap}]
set x_nbias [expr {$x_gate + $w_signal + $line_gap}]
set x_vdd   [expr {$x_nbias + ($w_signal + $w_vdd) / 2.0 + $line_gap}]
set x_ring  [expr {$x_vdd + $w_vdd / 2.0 + $ring_gap}]
set x_edge  [expr {$x_ring + 1.5}]

# Sink rows in pairs about a shared NBIAS line, a tap strip between pairs.
# The first row of a pair has its gate at the top, the second at the bottom.
set sink_half    [expr {$sink_fw / 2.0}]
set pair_pitch   [expr {$row_pitch + 2.0 * $sink_half + 2.0 * $tap_gap + 2.0 * $ring_half}]
set y_sink0      [expr {$y_ring_bot + $ring_half + $tap_gap + $sink_half}]

set follower_half [expr {$follower_fw / 2.0}]
set y_tap_top    [expr {$y_sink0 + ($sink_rows / 2) * $pair_pitch - $sink_half - $tap_gap - $ring_half}]
set y_follow0    [expr {$y_tap_top + $ring_half + $tap_gap + 1.1 + $follower_half}]
set y_ring_top   [expr {$y_follow0 + ($follower_rows - 1) * $row_pitch + $follower_half + 1.1 + $tap_gap + $ring_half}]
set y_top        [expr {$y_ring_top + 4.0}]

load easmix_shift -silent
snap internal

# ----------------------------------------------------------------------------
# Sinks, common centroid over the rows
# ----------------------------------------------------------------------------

# Rows alternate ABBAAB and BAABBA, so each sink has its centroid at the
# centre of the array. XSS (A) drains to VSP, XSR (B) to VRP, and the
# sources run in metal 1 straight to the nearer tap strip.
proc sink_pattern {units row} {
    set pattern {}
    for {set i 0} {$i < $units} {incr i} {
        set first [expr {($i % 4 == 0 || $i % 4 == 3) ? 0 : 1}]
        lappend pattern [lindex {A B} [expr {($first + $row) % 2}]]
    }
    return $pattern
}

for {set row 0} {$row < $sink_rows} {incr row} {
    set pair [expr {$row / 2}]
    set upper [expr {$row % 2}]
    set y [expr {$y_sink0 + $pair * $pair_pitch + $upper * $row_pitch}]
    set gate_side [expr {$upper ? -1 : 1}]
    set tap_side [expr {-$gate_side}]
    set y_tap [expr {$y + $tap_side * ($sink_half + $tap_gap + $ring_half)}]

    lassign [straps $y $sink_fw] vsp0 vsp1 mid0 mid1 vrp0 vrp1
    set u 0
    foreach device [sink_pattern $sink_row_units $row] {
        set x [expr {-$sink_span + ($u + 0.5) * $sink_pitch}]
        fet sky130_fd_pr__nfet_01v8 $x $y $sink_fw $sink_l $sink_unit_nf $gate_side
        if {$device eq "A"} {
            strap_columns $x $sink_unit_nf $sink_l [odd_columns $sink_unit_nf] $vsp0 $vsp1
        } else {
            strap_columns $x $sink_unit_nf $sink_l [odd_columns $sink_unit_nf] $vrp0 $vrp1
        }
        foreach k [even_columns $sink_unit_nf] {
            set xk [column_x $x $sink_unit_nf $sink_l $k]
            rect metal1 [expr {$xk - 0.15}] $y [expr {$xk + 0.15}] $y_tap
        }
        gate_stub $x $y $sink_fw $gate_side
        incr u
    }
    foreach side {-1 1} {
        dummy sky130_fd_pr__nfet_01v8 [expr {$side * $sink_dummy_x}] $y $sink_fw $sink_l $sink_dummy \
            [expr {$side * $x_ring}]
    }

    strap_to [expr {$sink_span}] [expr {-$x_out}] $w_signal $vsp0 $vsp1
    strap_to [expr {-$sink_span}] $x_out $w_signal $vrp0 $vrp1

    set line [gate_line [expr {-$sink_span}] [expr {$sink_span}] $y $sink_fw $gate_side]
    foreach side {-1 1} {
        strap_to [expr {-$side * $sink_span}] [expr {$side * $x_nbias}] $w_signal {*}$line
    }
}

# Join the two gate lines of each pair into one NBIAS strap
for {set pair 0} {$pair < $sink_rows / 2} {incr pair} {
    set y [expr {$y_sink0 + $pair * $pair_pitch}]
    rect metal2 [expr {-$sink_span}] [expr {$y + $sink_half + 0.6}] \
                $sink_span [expr {$y + $row_pitch - $sink_half - 0.6}]
}

# ----------------------------------------------------------------------------
# Followers, interdigitated in two rows
# ----------------------------------------------------------------------------

# XFS (A) takes CMS on the gate line above each row and drives VSP on the
# upper strap, XFR (B) takes VREF below and drives VRP on the lower strap.
# The drains share the middle strap to VDD. The upper row starts with XFR.
for {set row 0} {$row < $follower_rows} {incr row} {
    set y [expr {$y_follow0 + $row * $row_pitch}]
    lassign [straps $y $follower_fw] vsp0 vsp1 vdd0 vdd1 vrp0 vrp1
    for {set u 0} {$u < $follower_row_units} {incr u} {
        set x [expr {-$follower_span + ($u + 0.5) * $follower_pitch}]
        set side [expr {($u + $row) % 2 == 0 ? 1 : -1}]
        fet sky130_fd_pr__nfet_01v8_lvt $x $y $follower_fw $follower_l $follower_unit_nf $side
        strap_columns $x $follower_unit_nf $follower_l [even_columns $follower_unit_nf] $vdd0 $vdd1
        if {$side > 0} {
            strap_columns $x $follower_unit_nf $follower_l [odd_columns $follower_unit_nf] $vsp0 $vsp1
        } else {
            strap_columns $x $follower_unit_nf $follower_l [odd_columns $follower_unit_nf] $vrp0 $vrp1
        }
        gate_stub $x $y $follower_fw $side
    }
    foreach side {-1 1} {
        dummy sky130_fd_pr__nfet_01v8_lvt [expr {$side * $follower_dummy_x}] $y $follower_fw \
            $follower_l $follower_dummy [expr {$side * $x_ring}]
    }

    strap_to [expr {$follower_span}] [expr {-$x_out}] $w_signal $vsp0 $vsp1
    strap_to [expr {-$follower_span}] $x_out $w_signal $vrp0 $vrp1
    foreach side {-1 1} {
        strap_to [expr {-$side * $follower_span}] [expr {$side * $x_vdd}] $w_vdd $vdd0 $vdd1
    }

    set line [gate_line [expr {$follower_span}] [expr {-$follower_span}] $y $follower_fw 1]
    strap_to [expr {$follower_span}] [expr {-$x_gate}] $w_signal {*}$line
    set line [gate_line [expr {-$follower_span}] [expr {$follower_span}] $y $follower_fw -1]
    strap_to [expr {-$follower_span}] $x_gate $w_signal {*}$line
}

# ----------------------------------------------------------------------------
# Channel lines
# ----------------------------------------------------------------------------

set y_follow_top [expr {$y_follow0 + ($follower_rows - 1) * $row_pitch}]
set y_sink_top   [expr {$y_sink0 + ($sink_rows / 2 - 1) * $pair_pitch + $row_pitch}]
foreach side {-1 1} {
    vline [expr {$side * $x_out}] $w_signal [expr {$y_sink0 - $sink_half}] $y_top
    vline [expr {$side * $x_gate}] $w_signal [expr {$y_follow0 - $row_pitch / 2.0}] $y_top
    vline [expr {$side * $x_nbias}] $w_signal 0 [expr {$y_sink_top - $sink_half}]
    vline [expr {$side * $x_vdd}] $w_vdd [expr {$y_follow0 - 1.0}] $y_top
}

# ----------------------------------------------------------------------------
# Guard ring and supply rails
# ----------------------------------------------------------------------------

ring_side [expr {-$x_ring - $ring_half}] [expr {$y_ring_bot - $ring_half}] \
          [expr {$x_ring + $ring_half}]  [expr {$y_ring_bot + $ring_half}]
ring_side [expr {-$x_ring - $ring_half}] [expr {$y_ring_top - $ring_half}] \
          [expr {$x_ring + $ring_half}]  [expr {$y_ring_top + $ring_half}]
foreach side {-1 1} {
    ring_side [expr {$side * $x_ring - $ring_half}] [expr {$y_ring_bot - $ring_half}] \
              [expr {$side * $x_ring + $ring_half}] [expr {$y_ring_top + $ring_half}]
}

# Tap strips between the sink pairs and under the followers, which also
# take the sink sources
for {set pair 1} {$pair <= $sink_rows / 2} {incr pair} {
    set y [expr {$y_sink0 + $pair * $pair_pitch - $sink_half - $tap_gap - $ring_half}]
    ring_side [expr {-$x_ring}] [expr {$y - $ring_half}] $x_ring [expr {$y + $ring_half}] 1.0
}

# VSS rail over the bottom of the ring, VDD rail along the top edge
via1 [expr {-$x_ring}] [expr {$y_ring_bot - 0.15}] $x_ring [expr {$y_ring_bot + 0.15}]
rect metal2 [expr {-$x_edge}] 0.5 $x_edge 3.0
rect metal2 [expr {-$x_edge}] [expr {$y_top - 3.5}] $x_edge [expr {$y_top - 0.5}]
foreach side {-1 1} {
    via2 [expr {$side * $x_vdd - $w_vdd / 2.0}] [expr {$side * $x_vdd + $w_vdd / 2.0}] \
         [expr {$y_top - 3.5}] [expr {$y_top - 0.5}]
}

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

set ports [list \
    VDD   metal2 [expr {-$x_edge}] [expr {$y_top - 3.5}] $x_edge [expr {$y_top - 0.5}] \
    VSS   metal2 [expr {-$x_edge}] 0.5 $x_edge 3.0 \
    CMS   metal3 [expr {-$x_gate - $w_signal / 2.0}] [expr {$y_top - 0.5}] [expr {-$x_gate + $w_signal / 2.0}] $y_top \
    VREF  metal3 [expr {$x_gate - $w_signal / 2.0}] [expr {$y_top - 0.5}] [expr {$x_gate + $w_signal / 2.0}] $y_top \
    NBIAS metal3 [expr {-$x_nbias - $w_signal / 2.0}] 0 [expr {-$x_nbias + $w_signal / 2.0}] 0.5 \
    VSP   metal3 [expr {-$x_out - $w_signal / 2.0}] [expr {$y_top - 0.5}] [expr {-$x_out + $w_signal / 2.0}] $y_top \
    VRP   metal3 [expr {$x_out - $w_signal / 2.0}] [expr {$y_top - 0.5}] [expr {$x_out + $w_signal / 2.0}] $y_top]
set index 1
foreach {name layer x0 y0 x1 y1} $ports {
    place_label $name $layer $x0 $y0 $x1 $y1 $index
    incr index
}

# ----------------------------------------------------------------------------
# Checks and output
# ----------------------------------------------------------------------------

select top cell
set size [box size]
puts "easmix_shift: [format %.2f [expr {[lindex $size 0] * 0.005}]] x [format %.2f [expr {[lindex $size 1] * 0.005}]] um, channels from [format %.2f $x_out] to [format %.2f $x_vdd] um"
file mkdir [file dirname $output]
gds write $output
quit -noprompt
