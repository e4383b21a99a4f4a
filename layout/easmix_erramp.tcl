# ----------------------------------------------------------------------------
# easmix_erramp.tcl  Error amplifier layout under stacked MIM
# ----------------------------------------------------------------------------

# ----------------------------------------------------------------------------
# Device sizes
# ----------------------------------------------------------------------------

# Total width, length and fingers as in spice/easmix_erramp.spice. The unit
# sizes set how each device is split for matching.
set pair_w       2100
set pair_l       3.75
set pair_nf      420
set pair_unit_nf 14

set tail_w       500
set tail_l       2
set tail_nf      100

set mir_w        450
set mir_l        1
set mir_nf       90
set mir_unit_nf  10

set cg_w         440
set cg_l         4
set cg_nf        40
set cg_unit_nf   8

set rd_w         0.69
set rd_l         2.5
set rz_w         5.73
set rz_l         2.6

set clamp_w      10
set clamp_nf     2
set wn_w         1
set wp_w         2
set tn_w         20
set tn_nf        4
set tp_w         40
set tp_l         0.35
set tp_nf        8
set short_l      0.15

set keep_w       40
set keep_l       8
set keep_nf      2

set dummy_nf     2

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

# Eight MIM columns, one for each CZ net, over four bands spread from the
# gate capacitors to the tail
set mim_pitch    36.0
set mim_columns  8
set mim_half     15.0
set band_half    15.5
set band_edge    148.0

set unit_gap     1.0
set ring_half    0.4
set y_ring_bot   2.0

# Left channel lines (P side), right channel lines (N side and the
# preset). MD and TG have a line on each side.
set x_tail_l     -149.5
set x_md         -152.0
set x_vsp        -154.0
set x_pbias      -156.0
set x_tg_l       -158.0
set x_ring_l     -159.5
set x_tail_r     149.5
set x_tg         152.0
set x_vrp        154.0
set x_md_r       156.0
set x_wake       156.0
set x_wakeb      158.0
set x_tgp        160.0
set x_enb        162.0
set x_vdd        164.0
set x_small      170.0
set x_ring_r     176.0

set w_tail       2.0
set w_md         1.0
set w_track      0.3
set w_tg         1.5
set w_line       1.0

# Rows from the bottom
set y_rz         10.8
set y_cz         16.5
set y_cg0        24.0
set cg_row_pitch 13.2
set cg_rows      5
set cg_tap_gap   1.2
set cg_line_x    10.0
set mir_pitch    8.0
set pair_pitch   6.7
set pair_tap_gap 4.4
set group_rows   4

set output       build/gds/easmix_erramp.gds

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------

set top_cell easmix_erramp
source [file join [file dirname [info script]] lib draw.tcl]

# Square via stack about (x, y) between two metals, with a pad on each
# metal between them
proc stack {x y half from to} {
    set vias {1 via1 2 via2 3 via3 4 via4}
    for {set level $from} {$level <= $to} {incr level} {
        rect metal$level [expr {$x - $half - 0.2}] [expr {$y - $half - 0.2}] \
                         [expr {$x + $half + 0.2}] [expr {$y + $half + 0.2}]
    }
    for {set level $from} {$level < $to} {incr level} {
        rect [dict get $vias $level] [expr {$x - $half}] [expr {$y - $half}] \
                                     [expr {$x + $half}] [expr {$y + $half}]
    }
}

proc net_label {name layer x y} {
    box [grid [expr {$x - 0.1}]]um [grid [expr {$y - 0.1}]]um [grid [expr {$x + 0.1}]]um [grid [expr {$y + 0.1}]]um
    label $name c $layer
}

# One multi-finger transistor with its gates joined by poly and metal 1
# bars above and below the fingers, or on the one side given
proc fet {kind x y finger_w length nf {options {}} {sides {1 -1}}} {
    set contacts [dict create topc [expr {1 in $sides}] botc [expr {-1 in $sides}]]
    place $kind [dict merge [dict create w $finger_w l $length nf $nf guard 0] $contacts $options] $x $y
    set half [expr {$finger_w / 2.0}]
    set pitch [finger_pitch $length]
    set first [column_x $x $nf $length 0]
    set last [column_x $x $nf $length $nf]
    foreach side $sides {
        rect poly [expr {$first + $pitch / 2 - 0.25}] [expr {$y + $side * ($half + 0.09)}] \
                  [expr {$last - $pitch / 2 + 0.25}] [expr {$y + $side * ($half + 0.44)}]
        rect metal1 $first [expr {$y + $side * ($half + 0.16)}] \
                    $last  [expr {$y + $side * ($half + 0.39)}]
    }
}

# Stubs on the gates between columns 1 and 2, and every fourth after
proc gate_stubs {x y finger_w length nf side} {
    for {set k 1} {$k < $nf} {incr k 4} {
        gate_stub [expr {[column_x $x $nf $length $k] + [finger_pitch $length] / 2.0}] $y $finger_w $side
    }
}

# Dummy with gate, source and drain under one metal 1 plate, tied by a
# metal 1 bar at tie_y to the supply line at tie_x. A slot {y0 y1} leaves
# the plate open under a strap that passes over.
proc dummy {kind x y finger_w length nf tie_x {tie_y {}} {slot {}}} {
    fet $kind $x $y $finger_w $length $nf
    set half [expr {$finger_w / 2.0}]
    set first [column_x $x $nf $length 0]
    set last [column_x $x $nf $length $nf]
    set plate [list [expr {$y - $half - 0.39}] [expr {$y + $half + 0.39}]]
    if {$slot ne {}} {
        set plate [list [lindex $plate 0] [lindex $slot 0] [lindex $slot 1] [lindex $plate 1]]
    }
    foreach {y0 y1} $plate {
        rect metal1 [expr {$first - 0.115}] $y0 [expr {$last + 0.115}] $y1
    }
    if {$tie_y eq {}} {
        set tie_y $y
    }
    rect metal1 $x [expr {$tie_y - 0.5}] $tie_x [expr {$tie_y + 0.5}]
}

# Strap from a row out to a channel line, with the via
proc strap_to {x_from x_line line_w y0 y1} {
    set x0 [expr {$x_line - $line_w / 2.0}]
    set x1 [expr {$x_line + $line_w / 2.0}]
    rect metal2 $x_from $y0 [expr {$x_line < $x_from ? $x0 : $x1}] $y1
    via2 $x0 $x1 $y0 $y1
}

# Narrow strap on a track about y, out to a channel line, with a pad
# wide enough for the via
proc track_to {x_from x_line line_w y} {
    global w_track
    set x0 [expr {$x_line - $line_w / 2.0}]
    set x1 [expr {$x_line + $line_w / 2.0}]
    rect metal2 $x_from [expr {$y - $w_track / 2.0}] [expr {$x_line < $x_from ? $x0 : $x1}] [expr {$y + $w_track / 2.0}]
    rect metal2 $x0 [expr {$y - 0.3}] $x1 [expr {$y + 0.3}]
    via2 $x0 $x1 [expr {$y - 0.3}] [expr {$y + 0.3}]
}

proc track_columns {x nf length columns y} {
    foreach k $columns {
        set xk [column_x $x $nf $length $k]
        via1 [expr {$xk - 0.13}] [expr {$y - 0.13}] [expr {$xk + 0.13}] [expr {$y + 0.13}]
    }
}

# Tap strip: diffusion, contacts, local interconnect and metal 1
proc tap_strip {kind x0 y0 x1 y1} {
    set inset 0.23
    if {$kind eq "p"} {
        rect psd $x0 $y0 $x1 $y1
        rect psc [expr {$x0 + $inset}] [expr {$y0 + $inset}] [expr {$x1 - $inset}] [expr {$y1 - $inset}]
    } else {
        rect nsd $x0 $y0 $x1 $y1
        rect nsc [expr {$x0 + $inset}] [expr {$y0 + $inset}] [expr {$x1 - $inset}] [expr {$y1 - $inset}]
    }
    rect locali $x0 $y0 $x1 $y1
    rect mcon   [expr {$x0 + $inset}] [expr {$y0 + $inset}] [expr {$x1 - $inset}] [expr {$y1 - $inset}]
    rect metal1 $x0 $y0 $x1 $y1
}

# ----------------------------------------------------------------------------
# Derived sizes
# ----------------------------------------------------------------------------

set pair_fw [expr {double($pair_w) / $pair_nf}]
set tail_fw [expr {double($tail_w) / $tail_nf}]
set mir_fw  [expr {double($mir_w) / $mir_nf}]
set cg_fw   [expr {double($cg_w) / $cg_nf}]

set pair_units  [expr {2 * $pair_nf / $pair_unit_nf}]
set pair_row_units 4
set pair_rows   [expr {$pair_units / $pair_row_units}]
set pair_pitch_x [expr {[unit_width $pair_unit_nf $pair_l] + $unit_gap}]
set pair_span   [expr {$pair_row_units * $pair_pitch_x / 2.0}]
set pair_dummy_x [expr {$pair_span + ([unit_width $dummy_nf $pair_l] + $unit_gap) / 2.0}]

set mir_units   [expr {$mir_nf / $mir_unit_nf}]
set mir_pitch_x [expr {[unit_width $mir_unit_nf $mir_l] + $unit_gap}]
set mir_span    [expr {$mir_units * $mir_pitch_x / 2.0}]
set mir_dummy_x [expr {$mir_span + ([unit_width $dummy_nf $mir_l] + $unit_gap) / 2.0}]
set x_mir       -75.0

set tail_left   [column_x 0 $tail_nf $tail_l 0]
set tail_right  [column_x 0 $tail_nf $tail_l $tail_nf]
set tail_dummy_x [expr {$tail_right + ([unit_width $dummy_nf $tail_l] + $unit_gap) / 2.0}]

set x_nwell     130.0
set x_vdd_tie   127.0

set y_mir_tap0  [expr {$y_cg0 + ($cg_rows - 1) * $cg_row_pitch + $cg_fw / 2.0 + $cg_tap_gap}]
set y_mir1      [expr {$y_mir_tap0 + 4.3}]
set y_mir2      [expr {$y_mir1 + $mir_pitch}]
set y_rd        [expr {$y_mir2 + 4.8}]
set y_mir_tap1  [expr {$y_rd + $rd_l / 2.0 + 2.08 + 1.0}]
set y_ntap0     [expr {$y_mir_tap1 + 4.9}]

# Four rows between n-tap strips keep every p-diffusion within 15 um of
# a tap. Within a group the rows flip in turn and share their gate lines.
set pair_y {}
set pair_taps {}
set y $y_ntap0
set left $pair_rows
while {$left > 0} {
    lappend pair_taps $y
    set rows [expr {min($left, $group_rows)}]
    for {set row 0} {$row < $rows} {incr row} {
        lappend pair_y [expr {$y + $pair_tap_gap + $row * $pair_pitch}]
    }
    set y [expr {[lindex $pair_y end] + $pair_tap_gap}]
    incr left -$rows
}
set y_ntap_top $y
lappend pair_taps $y
set y_tail     [expr {$y_ntap_top + 4.4}]
set y_ring_top [expr {$y_tail + 8.1}]
set y_top      [expr {$y_ring_top + 4.5}]

# Two bands over the gate capacitors and two over the pair, as far
# apart as the tail allows. The mirror between them stays out from under
# the metal 3 plates, since its gate is MD.
set band_first 35.0
set band_last  [expr {$y_tail - 12.9}]
set band_gap   1.0
set band_y [list $band_first [expr {$band_first + 2 * $band_half + $band_gap}] \
                 [expr {$band_first + 2 * ($band_last - $band_first) / 3.0}] $band_last]

load easmix_erramp -silent
snap internal

# ----------------------------------------------------------------------------
# Gate capacitors and nulling resistors
# ----------------------------------------------------------------------------

# Column k holds XCGk as units stacked under MIM column k. Two metal 2
# lines run over the units, CZk on the left and VSS on the right. Every
# source and drain is on VSS, so a metal 1 strap across the middle of a
# unit joins them, and a pad on the top gate bar under the CZ line takes
# the gate. XRZk sits under the CZ line, between the TG bus and the stack.
set cg_half [expr {$cg_fw / 2.0}]
set tg_bus0 [expr {$y_rz - $rz_l / 2.0 - 1.8}]
set tg_bus1 [expr {$y_rz - $rz_l / 2.0 - 0.1}]
set y_cg_top [expr {$y_cg0 + ($cg_rows - 1) * $cg_row_pitch}]

for {set k 0} {$k < $mim_columns} {incr k} {
    set cx [expr {($k - ($mim_columns - 1) / 2.0) * $mim_pitch}]
    set x_cz [expr {$cx - $cg_line_x}]
    set x_vss [expr {$cx + $cg_line_x}]
    for {set row 0} {$row < $cg_rows} {incr row} {
        set y [expr {$y_cg0 + $row * $cg_row_pitch}]
        fet sky130_fd_pr__nfet_01v8_lvt $cx $y $cg_fw $cg_l $cg_unit_nf
        rect metal1 [expr {[column_x $cx $cg_unit_nf $cg_l 0] - 0.115}] [expr {$y - 0.3}] \
                    [expr {[column_x $cx $cg_unit_nf $cg_l $cg_unit_nf] + 0.115}] [expr {$y + 0.3}]
        via1 [expr {$x_vss - 0.3}] [expr {$y - 0.23}] [expr {$x_vss + 0.3}] [expr {$y + 0.23}]
        rect metal1 [expr {$x_cz - 0.2}] [expr {$y + $cg_half + 0.16}] [expr {$x_cz + 0.2}] [expr {$y + $cg_half + 0.62}]
        via1 [expr {$x_cz - 0.15}] [expr {$y + $cg_half + 0.3}] [expr {$x_cz + 0.15}] [expr {$y + $cg_half + 0.56}]
        set y_tap [expr {$y + $cg_half + $cg_tap_gap}]
        via1 [expr {$x_vss - 0.3}] [expr {$y_tap - 0.23}] [expr {$x_vss + 0.3}] [expr {$y_tap + 0.23}]
    }
    set y_tap [expr {$y_cg0 - $cg_half - $cg_tap_gap}]
    via1 [expr {$x_vss - 0.3}] [expr {$y_tap - 0.23}] [expr {$x_vss + 0.3}] [expr {$y_tap + 0.23}]
    rect metal2 [expr {$x_vss - 0.5}] [expr {$y_tap - 0.4}] [expr {$x_vss + 0.5}] \
                [expr {$y_cg_top + $cg_half + $cg_tap_gap + 0.4}]

    # CZ line from the resistor head up through the stack to the top unit
    place sky130_fd_pr__res_high_po_5p73 [dict create w $rz_w l $rz_l nx 1 guard 0] $x_cz $y_rz
    via1 [expr {$x_cz - 2.0}] [expr {$y_rz + $rz_l / 2.0 + 0.3}] [expr {$x_cz + 2.0}] [expr {$y_rz + $rz_l / 2.0 + 1.8}]
    via1 [expr {$x_cz - 2.0}] [expr {$tg_bus0 + 0.15}] [expr {$x_cz + 2.0}] [expr {$tg_bus1 - 0.15}]
    rect metal2 [expr {$x_cz - 0.5}] [expr {$y_rz + $rz_l / 2.0 + 0.25}] [expr {$x_cz + 0.5}] \
                [expr {$y_cg_top + $cg_half + 0.65}]
    stack $x_cz $y_cz 0.5 2 4
    rect metal4 [expr {$cx - $mim_half - 0.3}] [expr {$y_cz - 0.7}] [expr {$cx + $mim_half + 0.3}] \
                [expr {[lindex $band_y end] + $mim_half + 0.3}]
}

# TG bus under the resistor heads, out to the TG line
set x_cz0 [expr {-($mim_columns - 1) / 2.0 * $mim_pitch - $cg_line_x}]
rect metal2 [expr {$x_tg_l - $w_line / 2.0}] $tg_bus0 [expr {$x_tg + $w_tg / 2.0}] $tg_bus1
via2 [expr {$x_tg - $w_tg / 2.0}] [expr {$x_tg + $w_tg / 2.0}] $tg_bus0 $tg_bus1
via2 [expr {$x_tg_l - $w_line / 2.0}] [expr {$x_tg_l + $w_line / 2.0}] $tg_bus0 $tg_bus1

# Tap strips between the unit rows, tied to the left ring side in metal 1
# alone, because contacts that meet the ring's break the contact spacing
for {set row -1} {$row < $cg_rows} {incr row} {
    set y [expr {$y_cg0 + $row * $cg_row_pitch + $cg_half + $cg_tap_gap}]
    tap_strip p [expr {$x_ring_l + 1.2}] [expr {$y - $ring_half}] $band_edge [expr {$y + $ring_half}]
    rect metal1 $x_ring_l [expr {$y - $ring_half}] [expr {$x_ring_l + 1.3}] [expr {$y + $ring_half}]
}

# ----------------------------------------------------------------------------
# Mirror, interdigitated in two rows, and its degeneration
# ----------------------------------------------------------------------------

# Row 1 starts with XMD (A), row 2 with XMO (B). Straps from the top: SD
# (A sources), SO (B sources), TG (B drains). Gates are contacted on the
# top side only. XMD is a diode, so its drains join the top gate bar in
# metal 1, and the bar runs unbroken along the row to one stub at the
# left end, in place of an MD strap and a gate line on metal 2. Drain
# metal 1 covers only the end where it is taken, to keep it from under
# the source straps.
set x_rd   5.0
set rd_pitch 1.17
set x_sd   [expr {$x_rd - 0.5 * $rd_pitch}]
set x_so   [expr {$x_rd + 0.5 * $rd_pitch}]

foreach y [list $y_mir1 $y_mir2] row {0 1} {
    set sd0 [expr {$y + 0.55}]
    set sd1 [expr {$y + 1.15}]
    set so0 [expr {$y - 1.15}]
    set so1 [expr {$y - 0.55}]
    set tg0 [expr {$y - 2.3}]
    set tg1 [expr {$y - 1.7}]
    for {set u 0} {$u < $mir_units} {incr u} {
        set x [expr {$x_mir - $mir_span + ($u + 0.5) * $mir_pitch_x}]
        if {($u + $row) % 2 == 0} {
            fet sky130_fd_pr__nfet_01v8_lvt $x $y $mir_fw $mir_l $mir_unit_nf {viasrc -10 viadrn 60} 1
            foreach k [odd_columns $mir_unit_nf] {
                set xk [column_x $x $mir_unit_nf $mir_l $k]
                rect metal1 [expr {$xk - [finger_pitch $mir_l] / 2.0}] [expr {$y + $mir_fw / 2.0 - 0.4}] \
                            [expr {$xk + [finger_pitch $mir_l] / 2.0}] [expr {$y + $mir_fw / 2.0 + 0.3}]
            }
            strap_columns $x $mir_unit_nf $mir_l [even_columns $mir_unit_nf] $sd0 $sd1
        } else {
            fet sky130_fd_pr__nfet_01v8_lvt $x $y $mir_fw $mir_l $mir_unit_nf {viasrc +20 viadrn 60} 1
            strap_columns $x $mir_unit_nf $mir_l [odd_columns $mir_unit_nf] $tg0 $tg1
            strap_columns $x $mir_unit_nf $mir_l [even_columns $mir_unit_nf] $so0 $so1
        }
    }
    set left [expr {$x_mir - $mir_span}]
    set right [expr {$x_mir + $mir_span}]
    dummy sky130_fd_pr__nfet_01v8_lvt [expr {$x_mir - $mir_dummy_x}] $y $mir_fw $mir_l $dummy_nf $x_ring_l
    set x_dummy [expr {$x_mir + $mir_dummy_x}]
    dummy sky130_fd_pr__nfet_01v8_lvt $x_dummy $y $mir_fw $mir_l $dummy_nf [expr {$x_dummy + 0.5}]
    if {$row == 0} {
        rect metal1 [expr {$x_dummy - 0.5}] $y_mir_tap0 [expr {$x_dummy + 0.5}] $y
    } else {
        rect metal1 [expr {$x_dummy - 0.5}] $y [expr {$x_dummy + 0.5}] $y_mir_tap1
    }

    set x0 [column_x [expr {$left + 0.5 * $mir_pitch_x}] $mir_unit_nf $mir_l 0]
    rect metal1 $x0 [expr {$y + $mir_fw / 2.0 + 0.16}] [expr {2 * $x_mir - $x0}] [expr {$y + $mir_fw / 2.0 + 0.39}]
    set x_stub [expr {[column_x [expr {$left + 0.5 * $mir_pitch_x}] $mir_unit_nf $mir_l 1] + [finger_pitch $mir_l] / 2.0}]
    gate_stub $x_stub $y $mir_fw 1
    set line [gate_line [expr {$x_stub + 0.3}] $left $y $mir_fw 1]
    strap_to $left $x_md $w_md {*}$line
    # Right MD line joined from the end of the upper bar
    if {$row == 1} {
        set x_stub [expr {2 * $x_mir - $x_stub}]
        gate_stub $x_stub $y $mir_fw 1
        set y_md_join [expr {$y + $mir_fw / 2.0 + 0.85}]
        track_to [expr {$x_stub - 0.13}] $x_md_r $w_md $y_md_join
    }
    rect metal2 $left $sd0 [expr {$x_sd + 0.3}] $sd1
    via1 [expr {$x_sd - 0.2}] [expr {$sd0 + 0.07}] [expr {$x_sd + 0.2}] [expr {$sd1 - 0.07}]
    rect metal2 $left $so0 [expr {$x_so + 0.3}] $so1
    via1 [expr {$x_so - 0.2}] [expr {$so0 + 0.07}] [expr {$x_so + 0.2}] [expr {$so1 - 0.07}]
    strap_to $left $x_tg $w_tg $tg0 $tg1
}

# Four strips, the outer two dummies. The bottom heads take SD and SO
# from metal 1 lines up from the straps, the top heads go to the tap.
set head 2.08
place sky130_fd_pr__res_high_po_0p69 [dict create w $rd_w l $rd_l nx 4 guard 0] $x_rd $y_rd
set inner [expr {$rd_l / 2.0 - 0.055}]
set outer [expr {$rd_l / 2.0 + $head - 0.03}]
foreach side {-1 1} {
    set x_strip [expr {$x_rd + $side * 1.5 * $rd_pitch}]
    set x_bar0 [expr {$x_strip + $side * ($rd_w / 2.0 - 0.3)}]
    set x_bar1 [expr {$x_strip + $side * ($rd_w / 2.0 + 0.5)}]
    rect metal1 $x_bar0 [expr {$y_rd - $outer}] $x_bar1 $y_mir_tap1
}
foreach x [list $x_sd $x_so] {
    rect metal1 [expr {$x - 0.3}] [expr {$y_mir1 - 1.2}] [expr {$x + 0.3}] [expr {$y_rd - $inner - 0.5}]
    rect metal1 [expr {$x - 0.3}] [expr {$y_rd + $inner + 0.5}] [expr {$x + 0.3}] $y_mir_tap1
}

tap_strip p [expr {$x_ring_l + 1.2}] [expr {$y_mir_tap1 - $ring_half}] $band_edge [expr {$y_mir_tap1 + $ring_half}]
rect metal1 $x_ring_l [expr {$y_mir_tap1 - $ring_half}] [expr {$x_ring_l + 1.3}] [expr {$y_mir_tap1 + $ring_half}]

# ----------------------------------------------------------------------------
# Input pair, common centroid with dummies
# ----------------------------------------------------------------------------

# XPS is A and XPR is B. Each pair of rows holds A A B B over B B A A,
# and the middle row A B B A, so both centroids lie at the array centre.
# Rows flip in turn: A takes its gate (VSP) from the top in the first and
# B its gate (VRP) from the bottom, each contacted on that side only.
# TAIL is a full strap along the B gate edge. MD and TG run on narrow
# tracks in the middle of the fingers and stop at their own units, MD to
# the left line or the right one, TG to the right line or the left one.
# In the middle row TG crosses the right A unit on a track of its own.
#
# The drain coupling to the gates is set by how far the drain contacts
# run along the fingers, so the diffusion contacts cover only the middle
# tenth of each column, and the sources get added contacts at the TAIL
# end. The kit centres a unit contacted on one side 0.18 um away from
# that side, and each drain track lies on the centre of its own units.
set middle [expr {$pair_rows / 2}]
set contact_cover 10
set drain_cover 10
set cross_cover 15
set tail_cover 20
set contact_shift 0.18
set md_left {}
set md_right {}
set row 0
foreach y $pair_y {
    set flip [expr {$row % 2 == 0 ? 1 : -1}]
    set tail0 [expr {$y - $flip * 2.3}]
    set tail1 [expr {$y - $flip * 1.7}]
    set y_track [expr {$y - $flip * $contact_shift}]
    set y_cross [expr {$y + $flip * $contact_shift}]
    if {$row == $middle} {
        set y_track [expr {$y - $flip * 0.35}]
        set y_cross [expr {$y + $flip * 0.3}]
        set pattern {A B B A}
    } elseif {($row < $middle) == ($row % 2 == 0)} {
        set pattern {A A B B}
    } else {
        set pattern {B B A A}
    }
    set u 0
    foreach device $pattern {
        set x [expr {-$pair_span + ($u + 0.5) * $pair_pitch_x}]
        set y_drain [expr {$device eq "B" ? $y_cross : $y_track}]
        set cover [expr {$row == $middle ? $cross_cover : $drain_cover}]
        set side [expr {$device eq "A" ? $flip : -$flip}]
        fet sky130_fd_pr__pfet_01v8_lvt $x $y $pair_fw $pair_l $pair_unit_nf \
            [dict create diffcov $contact_cover viasrc $cover viadrn [expr {$flip > 0 ? "+" : "-"}]$tail_cover] $side
        set y_end [expr {$y - $side * $contact_shift - $flip * $pair_fw / 2.0}]
        set y0 [expr {$y_end + $flip * 0.12}]
        set y1 [expr {$y - $flip * 1.3}]
        foreach k [even_columns $pair_unit_nf] {
            set xk [column_x $x $pair_unit_nf $pair_l $k]
            rect pdiffc [expr {$xk - 0.085}] $y0 [expr {$xk + 0.085}] $y1
            rect locali [expr {$xk - 0.085}] [expr {$y0 - $flip * 0.08}] [expr {$xk + 0.085}] [expr {$y1 + $flip * 0.08}]
        }
        strap_columns $x $pair_unit_nf $pair_l [even_columns $pair_unit_nf] \
            [expr {min($tail0, $tail1)}] [expr {max($tail0, $tail1)}]
        track_columns $x $pair_unit_nf $pair_l [odd_columns $pair_unit_nf] $y_drain
        gate_stubs $x $y $pair_fw $pair_l $pair_unit_nf [expr {$device eq "A" ? $flip : -$flip}]
        incr u
    }
    foreach side {-1 1} {
        dummy sky130_fd_pr__pfet_01v8_lvt [expr {$side * $pair_dummy_x}] $y $pair_fw $pair_l $dummy_nf \
            [expr {$side * $x_vdd_tie}] [expr {$y + $flip * 1.7}] [list [expr {$y - 0.5}] [expr {$y + 0.5}]]
    }

    # Drain tracks from the inner drain column of each group outwards
    set inner_l [column_x [expr {-$pair_span + 1.5 * $pair_pitch_x}] $pair_unit_nf $pair_l [expr {$pair_unit_nf - 1}]]
    set inner_r [expr {-$inner_l}]
    set mid_l [column_x [expr {-$pair_span + 0.5 * $pair_pitch_x}] $pair_unit_nf $pair_l [expr {$pair_unit_nf - 1}]]
    set mid_r [expr {-$mid_l}]
    set cross_l [column_x [expr {-$pair_span + 1.5 * $pair_pitch_x}] $pair_unit_nf $pair_l 1]
    switch -- $pattern {
        {A A B B} {
            lappend md_left $y_track
            track_to [expr {$inner_l + 0.13}] $x_md $w_md $y_track
            track_to [expr {$inner_r - 0.13}] $x_tg $w_tg $y_cross
        }
        {B B A A} {
            lappend md_right $y_track
            track_to [expr {$inner_r - 0.13}] $x_md_r $w_md $y_track
            track_to [expr {$inner_l + 0.13}] $x_tg_l $w_line $y_cross
        }
        default {
            lappend md_left $y_track
            lappend md_right $y_track
            track_to [expr {$mid_l + 0.13}] $x_md $w_md $y_track
            track_to [expr {$mid_r - 0.13}] $x_md_r $w_md $y_track
            track_to [expr {$cross_l - 0.13}] $x_tg $w_tg $y_cross
        }
    }
    strap_to [expr {$pair_span}] $x_tail_l $w_tail [expr {min($tail0, $tail1)}] [expr {max($tail0, $tail1)}]
    strap_to [expr {-$pair_span}] $x_tail_r $w_tail [expr {min($tail0, $tail1)}] [expr {max($tail0, $tail1)}]
    set line [gate_line [expr {$pair_span}] [expr {-$pair_span}] $y $pair_fw $flip]
    strap_to [expr {$pair_span}] $x_vsp $w_line {*}$line
    set line [gate_line [expr {-$pair_span}] [expr {$pair_span}] $y $pair_fw [expr {-$flip}]]
    strap_to [expr {-$pair_span}] $x_vrp $w_line {*}$line
    incr row
}

# ----------------------------------------------------------------------------
# Tail
# ----------------------------------------------------------------------------

# Sources to the VDD rail above, drains to both TAIL lines, gate (PBIAS)
# from the bottom
fet sky130_fd_pr__pfet_01v8 0 $y_tail $tail_fw $tail_l $tail_nf
set tail_half [expr {$tail_fw / 2.0}]
set v0 [expr {$y_tail + 0.3}]
set v1 [expr {$y_tail + $tail_half - 0.2}]
set t0 [expr {$y_tail - $tail_half + 0.2}]
set t1 [expr {$y_tail - 0.3}]
strap_columns 0 $tail_nf $tail_l [even_columns $tail_nf] $v0 $v1
strap_columns 0 $tail_nf $tail_l [odd_columns $tail_nf] $t0 $t1
rect metal2 [expr {$tail_left + 0.5}] $v0 [expr {$tail_right - 0.5}] [expr {$y_top - 0.5}]
rect metal2 [expr {-$x_vdd_tie - 0.5}] $v0 [expr {$x_vdd_tie + 0.5}] $v1
strap_to $tail_right $x_tail_l $w_tail $t0 $t1
strap_to $tail_left $x_tail_r $w_tail $t0 $t1
gate_stubs 0 $y_tail $tail_fw $tail_l $tail_nf -1
set line [gate_line $tail_right $tail_left $y_tail $tail_fw -1]
strap_to $tail_right $x_pbias $w_line {*}$line
foreach side {-1 1} {
    dummy sky130_fd_pr__pfet_01v8 [expr {$side * $tail_dummy_x}] $y_tail $tail_fw $tail_l $dummy_nf \
        [expr {$side * $x_vdd_tie}]
}

# ----------------------------------------------------------------------------
# N-well, well taps and VDD ties
# ----------------------------------------------------------------------------

set y_nwell0 [expr {$y_ntap0 - 2.0}]
set y_nwell1 [expr {$y_tail + $tail_half + 1.5}]
rect nwell [expr {-$x_nwell}] $y_nwell0 $x_nwell $y_nwell1
foreach y $pair_taps {
    tap_strip n [expr {-$x_vdd_tie - 0.6}] [expr {$y - $ring_half}] [expr {$x_vdd_tie + 0.6}] [expr {$y + $ring_half}]
}
foreach side {-1 1} {
    set x [expr {$side * $x_vdd_tie}]
    rect metal1 [expr {$x - 0.6}] [expr {$y_ntap0 - $ring_half}] [expr {$x + 0.6}] $v1
    via1 [expr {$x - 0.4}] [expr {$v0 + 0.07}] [expr {$x + 0.4}] [expr {$v1 - 0.07}]
}

# ----------------------------------------------------------------------------
# Power-down clamp, WAKE inverter and preset pair
# ----------------------------------------------------------------------------

# One column right of the channel lines, NMOS below and PMOS in a well
# of their own above. Every net leaves on a metal 2 strap to a metal 3 line.
set y_clamp 10.0
set y_tn    20.0
set y_wn    29.5
set y_wp    42.0
set y_tp    52.0
set y_small_tap 46.3

fet sky130_fd_pr__nfet_01v8 $x_small $y_clamp [expr {$clamp_w / $clamp_nf}] $short_l $clamp_nf
lassign [straps $y_clamp [expr {$clamp_w / $clamp_nf}]] top0 top1 mid0 mid1 bot0 bot1
strap_columns $x_small $clamp_nf $short_l [odd_columns $clamp_nf] $top0 $top1
strap_columns $x_small $clamp_nf $short_l [even_columns $clamp_nf] $bot0 $bot1
strap_to $x_small $x_tg $w_tg $top0 $top1
rect metal2 [column_x $x_small $clamp_nf $short_l 0] $bot0 $x_ring_r $bot1
via1 [expr {$x_ring_r - 0.3}] [expr {$bot0 + 0.07}] [expr {$x_ring_r + 0.3}] [expr {$bot1 - 0.07}]
gate_stub $x_small $y_clamp [expr {$clamp_w / $clamp_nf}] 1
set line [gate_line $x_small [expr {$x_small - 1.0}] $y_clamp [expr {$clamp_w / $clamp_nf}] 1]
strap_to $x_small $x_enb $w_line {*}$line

set tn_fw [expr {$tn_w / $tn_nf}]
fet sky130_fd_pr__nfet_01v8_lvt $x_small $y_tn $tn_fw $short_l $tn_nf
lassign [straps $y_tn $tn_fw] top0 top1 mid0 mid1 bot0 bot1
strap_columns $x_small $tn_nf $short_l [odd_columns $tn_nf] $top0 $top1
strap_columns $x_small $tn_nf $short_l [even_columns $tn_nf] $bot0 $bot1
strap_to [column_x $x_small $tn_nf $short_l $tn_nf] $x_tg $w_tg $top0 $top1
strap_to [column_x $x_small $tn_nf $short_l $tn_nf] $x_tgp $w_line $bot0 $bot1
gate_stub $x_small $y_tn $tn_fw -1
set line [gate_line $x_small [expr {$x_small - 1.0}] $y_tn $tn_fw -1]
strap_to $x_small $x_wake $w_line {*}$line

# A single finger 1 um wide takes its two vias staggered, since their
# metal 1 pads side by side are too close
fet sky130_fd_pr__nfet_01v8 $x_small $y_wn $wn_w $short_l 1
set x_d [column_x $x_small 1 $short_l 0]
set x_s [column_x $x_small 1 $short_l 1]
via1 [expr {$x_d - 0.13}] [expr {$y_wn + 0.1}] [expr {$x_d + 0.13}] [expr {$y_wn + 0.36}]
via1 [expr {$x_s - 0.13}] [expr {$y_wn - 0.36}] [expr {$x_s + 0.13}] [expr {$y_wn - 0.1}]
strap_to [expr {$x_d + 0.13}] $x_wakeb $w_line [expr {$y_wn + 0.05}] [expr {$y_wn + 0.65}]
rect metal2 [expr {$x_s - 0.13}] [expr {$y_wn - 0.41}] $x_ring_r [expr {$y_wn - 0.05}]
via1 [expr {$x_ring_r - 0.3}] [expr {$y_wn - 0.36}] [expr {$x_ring_r + 0.3}] [expr {$y_wn - 0.1}]
gate_stub $x_small $y_wn $wn_w 1
set line [gate_line $x_small [expr {$x_small - 1.0}] $y_wn $wn_w 1]
strap_to $x_small $x_wake $w_line {*}$line

rect nwell [expr {$x_small - 4.0}] [expr {$y_wp - 4.0}] [expr {$x_ring_r - 2.0}] [expr {$y_tp + 5.0}]

fet sky130_fd_pr__pfet_01v8 $x_small $y_wp $wp_w $short_l 1
set x_d [column_x $x_small 1 $short_l 0]
set x_s [column_x $x_small 1 $short_l 1]
via1 [expr {$x_d - 0.13}] [expr {$y_wp + 0.15}] [expr {$x_d + 0.13}] [expr {$y_wp + 0.75}]
via1 [expr {$x_s - 0.13}] [expr {$y_wp - 0.75}] [expr {$x_s + 0.13}] [expr {$y_wp - 0.05}]
strap_to [expr {$x_d + 0.13}] $x_wakeb $w_line [expr {$y_wp + 0.2}] [expr {$y_wp + 0.7}]
strap_to [expr {$x_s + 0.13}] $x_vdd $w_line [expr {$y_wp - 0.7}] [expr {$y_wp - 0.1}]
gate_stub $x_small $y_wp $wp_w -1
set line [gate_line $x_small [expr {$x_small - 1.0}] $y_wp $wp_w -1]
strap_to $x_small $x_wake $w_line {*}$line

set tp_fw [expr {$tp_w / $tp_nf}]
fet sky130_fd_pr__pfet_01v8_lvt $x_small $y_tp $tp_fw $tp_l $tp_nf
lassign [straps $y_tp $tp_fw] top0 top1 mid0 mid1 bot0 bot1
strap_columns $x_small $tp_nf $tp_l [odd_columns $tp_nf] $top0 $top1
strap_columns $x_small $tp_nf $tp_l [even_columns $tp_nf] $bot0 $bot1
strap_to [column_x $x_small $tp_nf $tp_l $tp_nf] $x_tg $w_tg $top0 $top1
strap_to [column_x $x_small $tp_nf $tp_l $tp_nf] $x_tgp $w_line $bot0 $bot1
gate_stub $x_small $y_tp $tp_fw 1
set line [gate_line $x_small [expr {$x_small - 1.0}] $y_tp $tp_fw 1]
strap_to $x_small $x_wakeb $w_line {*}$line

tap_strip n [expr {$x_small - 3.0}] [expr {$y_small_tap - $ring_half}] [expr {$x_small + 3.0}] [expr {$y_small_tap + $ring_half}]
via1 [expr {$x_small - 1.0}] [expr {$y_small_tap - 0.23}] [expr {$x_small + 1.0}] [expr {$y_small_tap + 0.23}]
strap_to [expr {$x_small + 1.0}] $x_vdd $w_line [expr {$y_small_tap - 0.3}] [expr {$y_small_tap + 0.3}]

# ----------------------------------------------------------------------------
# Mirror keepers
# ----------------------------------------------------------------------------

# Each keeper is two fingers 20 um long, stacked in a well of their own
# right of the channel lines with an n-tap strip between every two, XKD
# below XKO. A drain leaves on a metal 2 strap in a tap gap of the pair,
# where no row strap runs, XKD's to the right MD line and XKO's to the TG
# line, and a metal 2 line joins the drains of each keeper's two fingers.
# The gates join on metal 2 in the gaps, and PBIAS comes from the tail's
# gate line.
set x_keep    169.3
set keep_fw   [expr {$keep_w / $keep_nf}]
set keep_half [expr {$keep_fw / 2.0}]
set keep_tap0 103.5
set keep_step 24.5

set x_keep_source [column_x $x_keep 1 $keep_l 0]
set x_keep_drain  [column_x $x_keep 1 $keep_l 1]
set keep_y {}
for {set k 0} {$k < 2 * $keep_nf} {incr k} {
    lappend keep_y [expr {$keep_tap0 + ($k + 0.5) * $keep_step}]
}

foreach y $keep_y {
    fet sky130_fd_pr__pfet_01v8 $x_keep $y $keep_fw $keep_l 1
    set y_source [expr {$y + 5.0}]
    strap_columns $x_keep 1 $keep_l {0} [expr {$y_source - 0.3}] [expr {$y_source + 0.3}]
    strap_to $x_keep_source $x_vdd $w_line [expr {$y_source - 0.3}] [expr {$y_source + 0.3}]
}

foreach keeper {0 1} drain_line [list $x_md_r $x_tg] drain_w [list $w_md $w_tg] \
        y_drain [list [lindex $pair_taps 1] [lindex $pair_taps 3]] {
    set first [lindex $keep_y [expr {$keep_nf * $keeper}]]
    set y_join [expr {$first - 5.0}]
    strap_columns $x_keep 1 $keep_l {1} [expr {$y_join - 0.25}] [expr {$y_join + 0.25}]
    strap_columns $x_keep 1 $keep_l {1} [expr {$y_drain - 0.25}] [expr {$y_drain + 0.25}]
    rect metal2 [expr {$x_keep_drain - 0.25}] [expr {$y_join - 0.3}] [expr {$x_keep_drain + 0.25}] [expr {$y_drain + 0.3}]
    strap_to $x_keep_drain $drain_line $drain_w [expr {$y_drain - 0.25}] [expr {$y_drain + 0.25}]
}

foreach lower [lrange $keep_y 0 end-1] upper [lrange $keep_y 1 end] {
    gate_stub $x_keep $lower $keep_fw 1
    gate_stub $x_keep $upper $keep_fw -1
    rect metal2 [expr {$x_keep - 0.25}] [expr {$lower + $keep_half + 0.6}] [expr {$x_keep + 0.25}] \
                [expr {$upper - $keep_half - 0.6}]
}
set top [lindex $keep_y end]
set y_gate_line [expr {$y_tail - $tail_half - 1.1}]
gate_stub $x_keep $top $keep_fw 1
rect metal2 [expr {$x_keep - 0.25}] [expr {$top + $keep_half + 0.6}] [expr {$x_keep + 0.25}] [expr {$y_gate_line + 0.5}]
rect metal2 $tail_right $y_gate_line [expr {$x_keep + 0.25}] [expr {$y_gate_line + 0.5}]

set keep_taps {}
for {set k 0} {$k <= 2 * $keep_nf} {incr k} {
    lappend keep_taps [expr {$keep_tap0 + $k * $keep_step}]
}
rect nwell [expr {$x_keep - 4.6}] [expr {[lindex $keep_taps 0] - 1.0}] [expr {$x_ring_r - 2.0}] \
           [expr {[lindex $keep_taps end] + 1.0}]
foreach y $keep_taps {
    tap_strip n [expr {$x_keep - 3.8}] [expr {$y - $ring_half}] [expr {$x_keep + 3.2}] [expr {$y + $ring_half}]
    via1 [expr {$x_keep - 3.6}] [expr {$y - 0.23}] [expr {$x_keep - 2.6}] [expr {$y + 0.23}]
    strap_to [expr {$x_keep - 2.6}] $x_vdd $w_line [expr {$y - 0.3}] [expr {$y + 0.3}]
}

# ----------------------------------------------------------------------------
# Channel lines
# ----------------------------------------------------------------------------

set y_pair_top [expr {[lindex $pair_y end] + $pair_fw / 2.0 + 1.1}]
set y_pair_bot [expr {[lindex $pair_y 0] - $pair_fw / 2.0 - 1.1}]
vline $x_tail_l $w_tail $y_pair_bot [expr {$y_tail}]
vline $x_tail_r $w_tail $y_pair_bot [expr {$y_tail}]
set y_md_top [expr {[tcl::mathfunc::max {*}$md_left] + 0.3}]
vline $x_md $w_md [expr {$y_mir1 + $mir_fw / 2.0 + 0.6}] $y_md_top
vline $x_md_r $w_md [expr {$y_md_join - 0.3}] [expr {[tcl::mathfunc::max {*}$md_right] + 0.3}]
vline $x_tg_l $w_line $tg_bus0 $y_pair_top
vline $x_vsp $w_line 0 $y_pair_top
vline $x_pbias $w_line 0 $y_tail
vline $x_tg $w_tg 0 $y_pair_top
vline $x_vrp $w_line 0 $y_pair_top
vline $x_wake $w_line 0 [expr {$y_wp - 1.0}]
vline $x_wakeb $w_line [expr {$y_wn - 0.5}] [expr {$y_tp + 4.0}]
vline $x_tgp $w_line 0 [expr {$y_tp - 1.5}]
vline $x_enb $w_line 0 [expr {$y_clamp + 4.0}]
vline $x_vdd $w_line [expr {$y_wp - 1.0}] [expr {$y_top - 0.5}]
via2 [expr {$x_vdd - $w_line / 2.0}] [expr {$x_vdd + $w_line / 2.0}] [expr {$y_top - 3.5}] [expr {$y_top - 0.5}]

# ----------------------------------------------------------------------------
# Stacked MIM
# ----------------------------------------------------------------------------

# Each band is one metal 3 plate on VSS under the m3_1 dielectric of all
# eight columns. Metal 4 runs the height of each column as CZk, the m3_1
# top and the m3_2 bottom, and metal 5 over everything is the m3_2 top on
# VSS. Stacks at both ends of each band tie metal 3 to metal 5.
foreach yb $band_y {
    rect metal3 [expr {-$band_edge}] [expr {$yb - $band_half}] $band_edge [expr {$yb + $band_half}]
    for {set k 0} {$k < $mim_columns} {incr k} {
        set cx [expr {($k - ($mim_columns - 1) / 2.0) * $mim_pitch}]
        rect mimcap  [expr {$cx - $mim_half}] [expr {$yb - $mim_half}] [expr {$cx + $mim_half}] [expr {$yb + $mim_half}]
        rect mimcc   [expr {$cx - $mim_half + 0.2}] [expr {$yb - $mim_half + 0.2}] \
                     [expr {$cx + $mim_half - 0.2}] [expr {$yb + $mim_half - 0.2}]
        rect mimcap2 [expr {$cx - $mim_half}] [expr {$yb - $mim_half}] [expr {$cx + $mim_half}] [expr {$yb + $mim_half}]
        rect mim2cc  [expr {$cx - $mim_half + 0.5}] [expr {$yb - $mim_half + 0.5}] \
                     [expr {$cx + $mim_half - 0.5}] [expr {$yb + $mim_half - 0.5}]
    }
    foreach side {-1 1} {
        set x [expr {$side * ($band_edge - 2.2)}]
        rect metal4 [expr {$x - 1.8}] [expr {$yb - 10.0}] [expr {$x + 1.8}] [expr {$yb + 10.0}]
        rect via3 [expr {$x - 1.2}] [expr {$yb - 9.4}] [expr {$x + 1.2}] [expr {$yb + 9.4}]
        rect via4 [expr {$x - 1.2}] [expr {$yb - 9.4}] [expr {$x + 1.2}] [expr {$yb + 9.4}]
    }
}
set y_m5_0 [expr {[lindex $band_y 0] - $band_half}]
set y_m5_1 [expr {[lindex $band_y end] + $band_half}]
rect metal5 [expr {-$band_edge}] $y_m5_0 $band_edge $y_m5_1

# Metal 5 down to the VSS rail at the lower left corner
rect metal5 [expr {$x_ring_l - 1.5}] 0.5 [expr {-$band_edge + 1.0}] [expr {$y_m5_0 + 4.0}]
stack [expr {$x_ring_l + 0.5}] 2.0 0.8 2 5

# ----------------------------------------------------------------------------
# Guard ring and supply rails
# ----------------------------------------------------------------------------

proc ring_side {x0 y0 x1 y1} {
    tap_strip p $x0 $y0 $x1 $y1
}

ring_side [expr {$x_ring_l - $ring_half}] [expr {$y_ring_bot - $ring_half}] \
          [expr {$x_ring_r + $ring_half}] [expr {$y_ring_bot + $ring_half}]
ring_side [expr {$x_ring_l - $ring_half}] [expr {$y_ring_top - $ring_half}] \
          [expr {$x_ring_r + $ring_half}] [expr {$y_ring_top + $ring_half}]
foreach x [list $x_ring_l $x_ring_r] {
    ring_side [expr {$x - $ring_half}] [expr {$y_ring_bot - $ring_half}] \
              [expr {$x + $ring_half}] [expr {$y_ring_top + $ring_half}]
}

via1 $x_ring_l [expr {$y_ring_bot - 0.15}] $x_ring_r [expr {$y_ring_bot + 0.15}]
set x_edge0 [expr {$x_ring_l - 1.5}]
set x_edge1 [expr {$x_ring_r + 1.5}]
rect metal2 $x_edge0 0.5 $x_edge1 3.5
rect metal2 $x_edge0 [expr {$y_top - 3.5}] $x_edge1 [expr {$y_top - 0.5}]

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

proc line_port {x w} {
    return [list [expr {$x - $w / 2.0}] 0 [expr {$x + $w / 2.0}] 0.5]
}

set ports [list \
    VDD   metal2 $x_edge0 [expr {$y_top - 3.5}] $x_edge1 [expr {$y_top - 0.5}] \
    VSS   metal2 $x_edge0 0.5 $x_edge1 3.5 \
    VSP   metal3 {*}[line_port $x_vsp $w_line] \
    VRP   metal3 {*}[line_port $x_vrp $w_line] \
    PBIAS metal3 {*}[line_port $x_pbias $w_line] \
    ENB   metal3 {*}[line_port $x_enb $w_line] \
    WAKE  metal3 {*}[line_port $x_wake $w_line] \
    TGP   metal3 {*}[line_port $x_tgp $w_line] \
    TG    metal3 {*}[line_port $x_tg $w_tg]]
set index 1
foreach {name layer x0 y0 x1 y1} $ports {
    place_label $name $layer $x0 $y0 $x1 $y1 $index
    incr index
}

# Inner nets named for the extracted netlist
for {set k 0} {$k < $mim_columns} {incr k} {
    net_label CZ$k metal4 [expr {($k - ($mim_columns - 1) / 2.0) * $mim_pitch}] $y_cz
}
net_label MD metal3 $x_md [expr {$y_md_top - 0.2}]
net_label TAIL metal3 $x_tail_l $y_tail
net_label SD metal1 $x_sd $y_mir1
net_label SO metal1 $x_so $y_mir1
net_label WAKEB metal3 $x_wakeb $y_tp

# ----------------------------------------------------------------------------
# Checks and output
# ----------------------------------------------------------------------------

select top cell
set size [box size]
puts "easmix_erramp: [format %.2f [expr {[lindex $size 0] * 0.005}]] x [format %.2f [expr {[lindex $size 1] * 0.005}]] um, [llength $band_y] MIM bands of $mim_columns columns"
file mkdir [file dirname $output]
gds write $output
quit -noprompt
