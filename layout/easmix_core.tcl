# ----------------------------------------------------------------------------
# easmix_core.tcl  Gilbert core layout from the kit generators
# ----------------------------------------------------------------------------

# ----------------------------------------------------------------------------
# Device sizes
# ----------------------------------------------------------------------------

# Total width, length and fingers as in spice/easmix_core.spice. The unit
# sizes set how the pair and the quad are split for matching.
set tail_w      400
set tail_l      0.5
set tail_nf     40

set rf_w        300
set rf_l        0.2
set rf_nf       60
set rf_unit_nf  4

set sw_w        80
set sw_l        0.15
set sw_nf       16
set sw_unit_nf  4

set rl_w        2.85
set rl_l        4.8
set rs_w        1.41
set rs_l        10.1

set dummy_nf    2

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

set unit_gap      1.0
set block_gap     10.0
set channel_gap   3.28
set line_gap      1.0
set ring_gap      2.0

# Widths of the vertical metal 3 lines
set w_s           2.0
set w_x           1.6
set w_if          2.4
set w_lo          1.0
set w_rfg         1.0
set w_tg          1.0

set y_ring_bot    2.0

set output      build/gds/easmix_core.gds

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------

set top_cell easmix_core
source [file join [file dirname [info script]] lib draw.tcl]

# One multi-finger transistor with its gates joined by poly and metal 1
# bars above and below the fingers. A drain strapped at the top (1) or the
# bottom (-1) gets metal 1 only under its strap and the source only in the
# middle, which keeps the drain's coupling to the source columns low. The
# drain takes the inner columns (odd) or the outer ones (even), and the
# generator names the outer ones its drain. A gate side other than 0 keeps
# the gate contacts and bars on that side alone, which needs a length of
# 0.26 um or more (shorter gates alternate their contacts).
proc fet {kind x y finger_w length nf {drain_side 0} {drain_columns odd} {gate_side 0}} {
    set ends [list 1 -1]
    if {$gate_side != 0} {set ends [list $gate_side]}
    set top [expr {1 in $ends}]
    set bottom [expr {-1 in $ends}]
    set parameters [dict create w $finger_w l $length nf $nf guard 0 topc $top botc $bottom]
    if {$drain_side != 0} {
        set cover 20
        set drain_via [expr {$drain_columns eq "odd" ? "viasrc" : "viadrn"}]
        set source_via [expr {$drain_columns eq "odd" ? "viadrn" : "viasrc"}]

        # A sign anchors the vias at the top (-) or the bottom (+)
        dict set parameters $drain_via [string map {1 - -1 +} $drain_side]$cover
        dict set parameters $source_via $cover
    }
    place $kind $parameters $x $y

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

# ----------------------------------------------------------------------------
# Derived sizes
# ----------------------------------------------------------------------------

set tail_fw [expr {double($tail_w) / $tail_nf}]
set rf_fw   [expr {double($rf_w) / $rf_nf}]
set sw_fw   [expr {double($sw_w) / $sw_nf}]

set rf_units  [expr {$rf_nf / $rf_unit_nf}]
set sw_units  [expr {$sw_nf / $sw_unit_nf}]

set rf_pitch  [expr {[unit_width $rf_unit_nf $rf_l] + $unit_gap}]
set sw_pitch  [expr {[unit_width $sw_unit_nf $sw_l] + $unit_gap}]
set row_pitch [expr {max($rf_fw, $sw_fw) + 3.0}]

set rf_row_units $rf_units
set rf_span      [expr {$rf_row_units * $rf_pitch / 2.0}]
set rf_dummy_x   [expr {$rf_span + ([unit_width $dummy_nf $rf_l] + $unit_gap) / 2.0}]
set sw_row_units [expr {2 * $sw_units}]
set sw_span      [expr {$sw_row_units * $sw_pitch / 2.0}]
set sw_dummy_x   [expr {$sw_span + ([unit_width $dummy_nf $sw_l] + $unit_gap) / 2.0}]
set tail_left    [column_x 0 $tail_nf $tail_l 0]
set tail_right   [column_x 0 $tail_nf $tail_l $tail_nf]
set tail_half    [expr {$tail_fw / 2.0}]

# The tail sits 5.5 um above the ring and 5 um below the RF pair, whatever
# its finger width
set y_tail       [expr {$y_ring_bot + $tail_half + 5.5}]

# Channel lines outside the widest row, P side at negative x
set array_edge [expr {max($rf_dummy_x + [unit_width $dummy_nf $rf_l] / 2.0,
                          $sw_dummy_x + [unit_width $dummy_nf $sw_l] / 2.0, $tail_right)}]
set x_s    [expr {$array_edge + $channel_gap + $w_s / 2.0}]
set x_x    [expr {$x_s + ($w_s + $w_x) / 2.0 + $line_gap}]
set x_if   [expr {$x_x + ($w_x + $w_if) / 2.0 + $line_gap}]
set x_lo   [expr {$x_if + ($w_if + $w_lo) / 2.0 + $line_gap}]
set x_rfg  [expr {$x_lo + ($w_lo + $w_rfg) / 2.0 + $line_gap}]
set x_ring [expr {$x_rfg + $w_rfg / 2.0 + $ring_gap}]
set x_edge [expr {$x_ring + 1.5}]

load easmix_core -silent
snap internal

# ----------------------------------------------------------------------------
# Tail
# ----------------------------------------------------------------------------

fet sky130_fd_pr__nfet_01v8 0 $y_tail $tail_fw $tail_l $tail_nf

# Drain strap to S, sources down to the VSS rail
set s0 [expr {$y_tail + 0.3}]
set s1 [expr {$y_tail + $tail_half - 0.2}]
set v0 [expr {$y_tail - $tail_half + 0.2}]
set v1 [expr {$y_tail - 0.3}]
rect metal2 $tail_left $s0 $tail_right $s1
strap_columns 0 $tail_nf $tail_l [odd_columns $tail_nf] $s0 $s1
strap_columns 0 $tail_nf $tail_l [even_columns $tail_nf] $v0 $v1
rect metal2 $tail_left $v0 $tail_right $v1
rect metal2 [expr {$tail_left + 0.5}] [expr {$y_ring_bot}] [expr {$tail_right - 0.5}] $v1
foreach side {-1 1} {
    strap_to [expr {$side * $tail_right}] [expr {$side * $x_s}] $w_s $s0 $s1
}

# Gate line above the fingers, TG leaves through the bottom edge
set tg [gate_line $tail_left $tail_right $y_tail $tail_fw 1]
for {set k 1} {$k < $tail_nf} {incr k 4} {
    gate_stub [expr {[column_x 0 $tail_nf $tail_l $k] + [finger_pitch $tail_l] / 2.0}] $y_tail $tail_fw 1
}
vline 0 $w_tg 0 [lindex $tg 1]
via2 [expr {-$w_tg / 2.0}] [expr {$w_tg / 2.0}] [lindex $tg 0] [lindex $tg 1]

# ----------------------------------------------------------------------------
# RF pair, interdigitated in two rows
# ----------------------------------------------------------------------------

set y_rf1 [expr {$y_tail + $tail_half + $rf_fw / 2.0 + $block_gap / 2.0}]
set y_rf2 [expr {$y_rf1 + $row_pitch}]

# Gates under 0.26 um get contacts at both ends, since the generator
# alternates them there
foreach y [list $y_rf1 $y_rf2] row {0 1} {
    lassign [straps $y $rf_fw] xn0 xn1 sr0 sr1 xp0 xp1
    for {set u 0} {$u < $rf_row_units} {incr u} {
        set x [expr {-$rf_span + ($u + 0.5) * $rf_pitch}]
        set side [expr {($u + $row) % 2 == 0 ? 1 : -1}]
        set rf_gate_side [expr {$rf_l < 0.26 ? 0 : $side}]
        fet sky130_fd_pr__nfet_01v8 $x $y $rf_fw $rf_l $rf_unit_nf [expr {-$side}] odd $rf_gate_side
        strap_columns $x $rf_unit_nf $rf_l [even_columns $rf_unit_nf] $sr0 $sr1
        if {$side > 0} {
            strap_columns $x $rf_unit_nf $rf_l [odd_columns $rf_unit_nf] $xp0 $xp1
            gate_stub $x $y $rf_fw 1
        } else {
            strap_columns $x $rf_unit_nf $rf_l [odd_columns $rf_unit_nf] $xn0 $xn1
            gate_stub $x $y $rf_fw -1
        }
    }
    foreach side {-1 1} {
        dummy sky130_fd_pr__nfet_01v8 [expr {$side * $rf_dummy_x}] $y $rf_fw $rf_l $dummy_nf \
            [expr {$side * $x_ring}]
    }

    strap_to [expr {$rf_span}] [expr {-$x_x}] $w_x $xp0 $xp1
    strap_to [expr {-$rf_span}] $x_x $w_x $xn0 $xn1
    strap_to [expr {$rf_span}] [expr {-$x_s}] $w_s $sr0 $sr1
    strap_to [expr {-$rf_span}] $x_s $w_s $sr0 $sr1

    set line [gate_line [expr {$rf_span}] [expr {-$rf_span}] $y $rf_fw 1]
    strap_to [expr {-$rf_span}] [expr {-$x_rfg}] $w_rfg {*}$line
    set line [gate_line [expr {-$rf_span}] [expr {$rf_span}] $y $rf_fw -1]
    strap_to [expr {$rf_span}] $x_rfg $w_rfg {*}$line
}

# ----------------------------------------------------------------------------
# LO quad, common centroid in two rows
# ----------------------------------------------------------------------------

# Row patterns ABBA CDDC over BAAB DCCD. XSWA and XSWD drain to IFP, XSWB
# and XSWC to IFN, XSWA and XSWC take LOGP. The drains take the outer
# columns, so that no unit end adds junction to the RF-pair drains.
proc quad_pattern {units row} {
    set half {}
    for {set i 0} {$i < $units / 2} {incr i} {
        set first [expr {($i % 4 == 0 || $i % 4 == 3) ? 0 : 1}]
        lappend half [expr {($first + $row) % 2}]
    }
    set pattern {}
    foreach k $half {lappend pattern [lindex {A B} $k]}
    foreach k $half {lappend pattern [lindex {C D} $k]}
    return $pattern
}

set y_q1 [expr {$y_rf2 + $block_gap}]
set y_q2 [expr {$y_q1 + $row_pitch}]

foreach y [list $y_q1 $y_q2] row {0 1} {
    lassign [straps $y $sw_fw] ifp0 ifp1 src0 src1 ifn0 ifn1
    set u 0
    foreach device [quad_pattern $sw_row_units $row] {
        set x [expr {-$sw_span + ($u + 0.5) * $sw_pitch}]
        set side [expr {$device eq "A" || $device eq "D" ? 1 : -1}]
        fet sky130_fd_pr__nfet_01v8_lvt $x $y $sw_fw $sw_l $sw_unit_nf $side even
        strap_columns $x $sw_unit_nf $sw_l [odd_columns $sw_unit_nf] $src0 $src1
        if {$side > 0} {
            strap_columns $x $sw_unit_nf $sw_l [even_columns $sw_unit_nf] $ifp0 $ifp1
        } else {
            strap_columns $x $sw_unit_nf $sw_l [even_columns $sw_unit_nf] $ifn0 $ifn1
        }
        if {$device eq "A" || $device eq "C"} {
            gate_stub $x $y $sw_fw 1
        } else {
            gate_stub $x $y $sw_fw -1
        }
        incr u
    }
    foreach side {-1 1} {
        dummy sky130_fd_pr__nfet_01v8_lvt [expr {$side * $sw_dummy_x}] $y $sw_fw $sw_l $dummy_nf \
            [expr {$side * $x_ring}]
    }

    strap_to [expr {$sw_span}] [expr {-$x_if}] $w_if $ifp0 $ifp1
    strap_to [expr {-$sw_span}] $x_if $w_if $ifn0 $ifn1
    strap_to -0.5 [expr {-$x_x}] $w_x $src0 $src1
    strap_to 0.5 $x_x $w_x $src0 $src1

    set line [gate_line [expr {$sw_span}] [expr {-$sw_span}] $y $sw_fw 1]
    strap_to [expr {-$sw_span}] [expr {-$x_lo}] $w_lo {*}$line
    set line [gate_line [expr {-$sw_span}] [expr {$sw_span}] $y $sw_fw -1]
    strap_to [expr {$sw_span}] $x_lo $w_lo {*}$line
}

# ----------------------------------------------------------------------------
# Loads and sense resistors
# ----------------------------------------------------------------------------

# Four strips each, dummies outside. Strip pitch and contact heads are the
# generator's: 3.33 um and 2.08 um for the 2.85 um strips, 1.89 um and
# 2.08 um for the 1.41 um strips.
set rs_pitch    1.89
set rl_pitch    3.33
set head        2.08

set y_cms  [expr {$y_q2 + $row_pitch / 2.0 + 2.0}]
set y_rs   [expr {$y_cms + 1.4 + $rs_l / 2.0 + $head}]
set y_rl   [expr {$y_rs + $rs_l / 2.0 + $head + 2.0 + $rl_l / 2.0 + $head}]
set y_ring_top [expr {$y_rl + $rl_l / 2.0 + $head + 1.2}]
set y_top  [expr {$y_ring_top + 4.0}]

foreach {kind w l y pitch} [list sky130_fd_pr__res_high_po_1p41 $rs_w $rs_l $y_rs $rs_pitch \
                                 sky130_fd_pr__res_high_po_2p85 $rl_w $rl_l $y_rl $rl_pitch] {
    place $kind [dict create w $w l $l nx 4 guard 0] 0 $y

    # Dummy ends shorted and tied to the ring
    set inner [expr {$l / 2.0 - 0.055}]
    set outer [expr {$l / 2.0 + $head - 0.03}]
    foreach side {-1 1} {
        set x_strip [expr {$side * 1.5 * $pitch}]
        set x_bar0 [expr {$x_strip + $side * ($w / 2.0 - 0.3)}]
        set x_bar1 [expr {$x_strip + $side * ($w / 2.0 + 0.5)}]
        rect metal1 $x_bar0 [expr {$y - $outer}] $x_bar1 [expr {$y + $outer}]
        rect metal1 $x_bar1 [expr {$y - 0.5}] [expr {$side * $x_ring}] [expr {$y + 0.5}]
    }
}

# IF nodes: RL bottom and RS top joined in metal 1, out on a metal 2 strap
set if0 [expr {$y_rs + $rs_l / 2.0}]
set if1 [expr {$y_rl - $rl_l / 2.0}]
foreach side {-1 1} {
    set x_rs [expr {$side * 0.5 * $rs_pitch}]
    set x_rl [expr {$side * 0.5 * $rl_pitch}]
    rect metal1 [expr {$x_rs - $rs_w / 2.0 + 0.05}] $if0 [expr {$x_rs + $rs_w / 2.0 - 0.05}] $if1
    set strap0 [expr {($if0 + $if1) / 2.0 - 0.6}]
    set strap1 [expr {($if0 + $if1) / 2.0 + 0.6}]
    via1 [expr {$x_rs - 0.4}] [expr {$strap0 + 0.1}] [expr {$x_rs + 0.4}] [expr {$strap1 - 0.1}]
    strap_to $x_rs [expr {$side * $x_if}] $w_if $strap0 $strap1
}

# VDD from the RL tops
set vdd0 [expr {$y_rl + $rl_l / 2.0 + 0.3}]
set vdd1 [expr {$y_rl + $rl_l / 2.0 + $head - 0.3}]
foreach side {-1 1} {
    set x_rl [expr {$side * 0.5 * $rl_pitch}]
    via1 [expr {$x_rl - 1.0}] $vdd0 [expr {$x_rl + 1.0}] $vdd1
}
rect metal2 [expr {-$rl_pitch}] $vdd0 $rl_pitch $y_top

# CMS from the RS bottoms, out through the left edge
set cms0 [expr {$y_rs - $rs_l / 2.0 - $head + 0.3}]
set cms1 [expr {$y_rs - $rs_l / 2.0 - 0.3}]
rect metal1 [expr {-$rs_pitch / 2.0}] $cms0 [expr {$rs_pitch / 2.0}] $cms1
via1 -0.6 [expr {$cms0 + 0.2}] 0.6 [expr {$cms1 - 0.2}]
rect metal2 [expr {-$x_edge}] [expr {$cms0 + 0.2}] 0.6 [expr {$cms1 - 0.2}]

# ----------------------------------------------------------------------------
# Channel lines
# ----------------------------------------------------------------------------

foreach side {-1 1} {
    vline [expr {$side * $x_s}] $w_s [expr {$y_tail}] [expr {$y_rf2}]
    vline [expr {$side * $x_x}] $w_x [expr {$y_rf1 - 3.0}] [expr {$y_q2 + 1.0}]
    vline [expr {$side * $x_if}] $w_if [expr {$y_q1 - 3.0}] $y_top
    vline [expr {$side * $x_lo}] $w_lo 0 [expr {$y_q2 + $row_pitch / 2.0}]
    vline [expr {$side * $x_rfg}] $w_rfg 0 [expr {$y_rf2 + $row_pitch / 2.0}]
}

# ----------------------------------------------------------------------------
# Guard ring and supply rails
# ----------------------------------------------------------------------------

proc ring_side {x0 y0 x1 y1} {
    rect psd    $x0 $y0 $x1 $y1
    set inset 0.23
    rect psc    [expr {$x0 + $inset}] [expr {$y0 + $inset}] [expr {$x1 - $inset}] [expr {$y1 - $inset}]
    rect locali $x0 $y0 $x1 $y1
    rect mcon   [expr {$x0 + $inset}] [expr {$y0 + $inset}] [expr {$x1 - $inset}] [expr {$y1 - $inset}]
    rect metal1 $x0 $y0 $x1 $y1
}

set ring_half 0.4
ring_side [expr {-$x_ring - $ring_half}] [expr {$y_ring_bot - $ring_half}] \
          [expr {$x_ring + $ring_half}]  [expr {$y_ring_bot + $ring_half}]
ring_side [expr {-$x_ring - $ring_half}] [expr {$y_ring_top - $ring_half}] \
          [expr {$x_ring + $ring_half}]  [expr {$y_ring_top + $ring_half}]
foreach side {-1 1} {
    ring_side [expr {$side * $x_ring - $ring_half}] [expr {$y_ring_bot - $ring_half}] \
              [expr {$side * $x_ring + $ring_half}] [expr {$y_ring_top + $ring_half}]
}

# Tap strips across the core keep every n-diffusion within 15 um of a tap
foreach y [list [expr {($y_tail + $tail_half + $y_rf1 - $rf_fw / 2.0) / 2.0}] [expr {($y_rf2 + $y_q1) / 2.0}] \
                [expr {$y_q2 + $row_pitch / 2.0 + 1.0}]] {
    ring_side [expr {-$x_ring}] [expr {$y - $ring_half}] $x_ring [expr {$y + $ring_half}]
}

# VSS rail over the bottom of the ring
via1 [expr {-$x_ring}] [expr {$y_ring_bot - 0.15}] $x_ring [expr {$y_ring_bot + 0.15}]
rect metal2 [expr {-$x_edge}] 0.5 $x_edge 3.5
rect metal2 [expr {-$x_edge}] [expr {$y_top - 3.5}] $x_edge [expr {$y_top - 0.5}]

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

set ports [list \
    VDD  metal2 [expr {-$x_edge}] [expr {$y_top - 3.5}] $x_edge [expr {$y_top - 0.5}] \
    VSS  metal2 [expr {-$x_edge}] 0.5 $x_edge 3.5 \
    RFGP metal3 [expr {-$x_rfg - $w_rfg / 2.0}] 0 [expr {-$x_rfg + $w_rfg / 2.0}] 0.5 \
    RFGN metal3 [expr {$x_rfg - $w_rfg / 2.0}] 0 [expr {$x_rfg + $w_rfg / 2.0}] 0.5 \
    LOGP metal3 [expr {-$x_lo - $w_lo / 2.0}] 0 [expr {-$x_lo + $w_lo / 2.0}] 0.5 \
    LOGN metal3 [expr {$x_lo - $w_lo / 2.0}] 0 [expr {$x_lo + $w_lo / 2.0}] 0.5 \
    IFP  metal3 [expr {-$x_if - $w_if / 2.0}] [expr {$y_top - 0.5}] [expr {-$x_if + $w_if / 2.0}] $y_top \
    IFN  metal3 [expr {$x_if - $w_if / 2.0}] [expr {$y_top - 0.5}] [expr {$x_if + $w_if / 2.0}] $y_top \
    CMS  metal2 [expr {-$x_edge}] [expr {$cms0 + 0.2}] [expr {-$x_edge + 0.5}] [expr {$cms1 - 0.2}] \
    TG   metal3 [expr {-$w_tg / 2.0}] 0 [expr {$w_tg / 2.0}] 0.5]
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
puts "easmix_core: [expr {[lindex $size 0] * 0.005}] x [expr {[lindex $size 1] * 0.005}] um, channels from [format %.2f $x_s] to [format %.2f $x_rfg] um"
file mkdir [file dirname $output]
gds write $output
quit -noprompt
