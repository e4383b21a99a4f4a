# ----------------------------------------------------------------------------
# easmix_dac.tcl  Trim string and tap switches from the kit generators
# ----------------------------------------------------------------------------

# ----------------------------------------------------------------------------
# Device sizes
# ----------------------------------------------------------------------------

# Total width, length and fingers as in spice/easmix_dac.spice. The string's
# pieces are read from the schematic itself, between its string markers.
set tgn_w       20
set tgn_l       0.15
set tgn_nf      4

set tgp_w       80
set tgp_l       0.35
set tgp_nf      16

set invn_w      0.5
set invp_w      1
set inv_l       0.15

set foot_w      40
set foot_l      0.15
set foot_nf     8

set res_w       5.73

set schematic   spice/easmix_dac.spice
set output      build/gds/easmix_dac.gds

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

# Strip pitch and contact head of the generator's 5.73 um pieces
set res_pitch     6.21
set head          2.08

# Rows, bottom to top
set y_ring_bot    2.0
set y_res         9.0
set y_ptap        16.0
set y_vref        17.5
set y_tgn         22.0
set y_tgp         28.5
set y_ntap        33.5
set y_ring_top    35.5
set y_top         36.5

# Nwell band over the PMOS row
set y_well0       25.6
set y_well1       34.3

# Column offsets from the boundary of the two segments that a tap joins
set dx_tap        -0.8
set dx_tgn        2.0
set dx_tgp        6.0
set dx_vref       12.5
set dx_inv        15.0
set dx_sel        17.0

# Widths of the vertical metal 3 lines
set w_tap         1.0
set w_vref        1.0
set w_sel         0.8

set x_ring_left   2.0
set x_first       6.5
set ring_half     0.4

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------

set top_cell easmix_dac
source [file join [file dirname [info script]] lib draw.tcl]

# Metal 1 to metal 3 stack centred on a point
proc via_stack {x y} {
    via1 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect metal2 [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]
    via2 [expr {$x - 0.4}] [expr {$x + 0.4}] [expr {$y - 0.4}] [expr {$y + 0.4}]
}

# One multi-finger transistor with its gates joined by poly and metal 1
# bars at the contacted ends. A gate side other than 0 keeps the contacts
# on that side alone, which needs a length of 0.26 um or more, or one
# finger (shorter gates alternate their contacts). Side 2 draws no gate
# contact at all.
proc fet {kind x y finger_w length nf {gate_side 0}} {
    set ends [list 1 -1]
    if {$gate_side == 2} {
        set ends {}
    } elseif {$gate_side != 0} {
        set ends [list $gate_side]
    }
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

# Gate stubs on every fourth finger of a unit
proc gate_stubs {x y finger_w length nf side} {
    for {set k 1} {$k < $nf} {incr k 4} {
        gate_stub [expr {[column_x $x $nf $length $k] - [finger_pitch $length] / 2.0}] $y $finger_w $side
    }
}

# Strap of a row from its span out to a channel line, with the via
proc strap_to {x_from x_line line_w y0 y1} {
    set x0 [expr {$x_line - $line_w / 2.0}]
    set x1 [expr {$x_line + $line_w / 2.0}]
    rect metal2 $x_from $y0 [expr {$x_line < $x_from ? $x0 : $x1}] $y1
    via2 $x0 $x1 $y0 $y1
}

proc tap_strip {diffusion contact x0 y0 x1 y1} {
    rect $diffusion $x0 $y0 $x1 $y1
    set inset 0.23
    rect $contact [expr {$x0 + $inset}] [expr {$y0 + $inset}] [expr {$x1 - $inset}] [expr {$y1 - $inset}]
    rect locali $x0 $y0 $x1 $y1
    rect mcon   [expr {$x0 + $inset}] [expr {$y0 + $inset}] [expr {$x1 - $inset}] [expr {$y1 - $inset}]
    rect metal1 $x0 $y0 $x1 $y1
}

# ----------------------------------------------------------------------------
# String from the schematic
# ----------------------------------------------------------------------------

# Groups of pieces between the same two nets, in string order: each is a
# list of upper net, lower net, piece length and piece count
set handle [open $schematic]
set inside 0
set groups {}
foreach line [split [read $handle] "\n"] {
    if {[string match "* begin string*" $line]} {set inside 1; continue}
    if {[string match "* end string*" $line]} {set inside 0; continue}
    if {!$inside || ![regexp {^xr\S+\s+(\S+)\s+(\S+)\s+\S+\s+\S+\s+l=([0-9.]+)} $line -> upper lower length]} {
        continue
    }
    set last [lindex $groups end]
    if {[llength $groups] > 0 && [lindex $last 0] eq $upper && [lindex $last 1] eq $lower} {
        lset groups end 3 [expr {[lindex $last 3] + 1}]
    } else {
        lappend groups [list $upper $lower $length 1]
    }
}
close $handle
if {[llength $groups] == 0} {
    error "easmix_dac: no string pieces in $schematic"
}

# The rows above are set for pieces up to 6.7 um. Longer pieces lift the
# string's centre by half the excess and every row above it by all of it.
set longest 0.0
foreach group $groups {set longest [expr {max($longest, [lindex $group 2])}]}
set lift [expr {max(0.0, $longest - 6.7)}]
set y_res [expr {$y_res + $lift / 2.0}]
foreach row {y_ptap y_vref y_tgn y_tgp y_ntap y_ring_top y_top y_well0 y_well1} {
    set $row [expr {[set $row] + $lift}]
}

# Strip positions, one dummy at each end
set strips {}
set group_first {}
set group_last {}
set index 1
foreach group $groups {
    lassign $group upper lower length count
    lappend group_first $index
    for {set k 0} {$k < $count} {incr k} {
        lappend strips $length
        incr index
    }
    lappend group_last [expr {$index - 1}]
}
set strips [concat [list [lindex $strips 0]] $strips [list [lindex $strips end]]]
set strip_count [llength $strips]

proc strip_x {index} {
    global x_first res_pitch
    return [expr {$x_first + $index * $res_pitch}]
}

# Foot switch and the VSS line beyond the right dummy
set x_last      [strip_x [expr {$strip_count - 1}]]
set x_foot      [expr {$x_last + $res_w / 2.0 + 3.0 + [unit_width $foot_nf $foot_l] / 2.0}]
set x_vss       [expr {$x_foot + [unit_width $foot_nf $foot_l] / 2.0 + 2.5}]
set x_ring_right [expr {$x_vss + 3.0}]
set x_edge      [expr {$x_ring_right + $ring_half + 1.0}]

load easmix_dac -silent
snap internal

# ----------------------------------------------------------------------------
# String
# ----------------------------------------------------------------------------

for {set index 0} {$index < $strip_count} {incr index} {
    set length [lindex $strips $index]
    place sky130_fd_pr__res_high_po_5p73 [dict create w $res_w l $length nx 1 guard 0] [strip_x $index] $y_res
}

# Dummy ends shorted on their outer side and tied down to the ring
foreach index [list 0 [expr {$strip_count - 1}]] side {-1 1} {
    set length [lindex $strips $index]
    set outer [expr {$length / 2.0 + $head - 0.03}]
    set x_bar0 [expr {[strip_x $index] + $side * ($res_w / 2.0 - 0.3)}]
    set x_bar1 [expr {[strip_x $index] + $side * ($res_w / 2.0 + 0.5)}]
    rect metal1 $x_bar0 $y_ring_bot $x_bar1 [expr {$y_res + $outer}]
}

# The string runs as a serpentine: the net between groups g-1 and g lies at
# the top end for even g and at the bottom for odd g. Each net's bar covers
# the heads of both groups and reaches over the bodies to the row's centre,
# on metal 1 to metal 5. The whole segment current runs along the bar, and
# metal 1 alone would add several ohms to the 34 to 84 ohm steps, about 1%
# of tap ratio at the ends of the code range.
set nets {}
set net_bar {}
set net_count [expr {[llength $groups] + 1}]
for {set n 0} {$n < $net_count} {incr n} {
    set members {}
    if {$n > 0} {lappend members [expr {$n - 1}]}
    if {$n < [llength $groups]} {lappend members $n}
    set lengths {}
    foreach g $members {lappend lengths [lindex $groups $g 2]}
    set long [tcl::mathfunc::max {*}$lengths]
    set short [tcl::mathfunc::min {*}$lengths]
    set x0 [expr {[strip_x [lindex $group_first [lindex $members 0]]] - $res_w / 2.0 + 0.05}]
    set x1 [expr {[strip_x [lindex $group_last [lindex $members end]]] + $res_w / 2.0 - 0.05}]
    set side [expr {$n % 2 == 0 ? 1 : -1}]
    if {$n == 0} {
        lappend nets [lindex $groups 0 0]
    } else {
        lappend nets [lindex $groups [expr {$n - 1}] 1]
    }
    lappend net_bar [list $x0 $x1 $side \
        [expr {$y_res + $side * ($long / 2.0 + 0.3)}] \
        [expr {$y_res + $side * ($short / 2.0 + $head - 0.2)}] \
        [expr {$y_res + $side * 0.3}]]
}

# Column of each tap net, centred on the boundary of its two groups
proc boundary_x {n} {
    global group_first group_last
    return [expr {([strip_x [lindex $group_last [expr {$n - 1}]]] + [strip_x [lindex $group_first $n]]) / 2.0}]
}

set line_x [dict create]
for {set n 0} {$n < $net_count} {incr n} {
    if {[regexp {^tap\d+$} [lindex $nets $n]]} {
        dict set line_x $n [expr {[boundary_x $n] + $dx_tap}]
    }
}

# Metal 3 lines from the bottom bars cross the top bars, which leave a gap
# in their metal 3 there
proc bar {x0 x1 y_head0 y_head1 y_inner cuts} {
    set y_outer $y_head1
    rect metal1 $x0 $y_head0 $x1 $y_head1
    foreach layer {metal1 metal2 metal4} {
        rect $layer $x0 $y_inner $x1 $y_outer
    }
    set v0 [expr {min($y_inner, $y_outer) + 0.2}]
    set v1 [expr {max($y_inner, $y_outer) - 0.2}]
    rect via1 [expr {$x0 + 0.2}] $v0 [expr {$x1 - 0.2}] $v1

    # Metal 5 keeps 1.6 um from the next bar on every side
    set y_inner5 [expr {$y_inner + ($y_outer > $y_inner ? 0.5 : -0.5)}]
    rect metal5 [expr {$x0 + 0.55}] $y_inner5 [expr {$x1 - 0.55}] $y_outer
    rect via4 [expr {$x0 + 0.95}] [expr {min($y_inner5, $y_outer) + 0.4}] \
              [expr {$x1 - 0.95}] [expr {max($y_inner5, $y_outer) - 0.4}]
    set pieces [list $x0]
    foreach x [lsort -real $cuts] {
        if {$x > $x0 && $x < $x1} {
            lappend pieces [expr {$x - 1.0}] [expr {$x + 1.0}]
        }
    }
    lappend pieces $x1
    foreach {p0 p1} $pieces {
        if {$p1 - $p0 < 1.5} {continue}
        rect metal3 $p0 $y_inner $p1 $y_outer
        rect via2 [expr {$p0 + 0.2}] $v0 [expr {$p1 - 0.2}] $v1
        rect via3 [expr {$p0 + 0.2}] $v0 [expr {$p1 - 0.2}] $v1
    }
}

for {set n 0} {$n < $net_count} {incr n} {
    lassign [lindex $net_bar $n] x0 x1 side y_head0 y_head1 y_inner
    set cuts {}
    if {$side > 0} {
        dict for {m x} $line_x {
            if {$m % 2 == 1} {lappend cuts $x}
        }
    }
    bar $x0 $x1 $y_head0 $y_head1 $y_inner $cuts
}

# VDD from the first net's bar up to the rail
set x_vdd [strip_x [lindex $group_first 0]]
set y_bar [expr {([lindex $net_bar 0 3] + [lindex $net_bar 0 4]) / 2.0}]
via_stack $x_vdd $y_bar
vline $x_vdd 1.0 [expr {$y_bar - 0.4}] [expr {$y_ntap + 0.8}]
via2 [expr {$x_vdd - 0.5}] [expr {$x_vdd + 0.5}] [expr {$y_ntap - 0.7}] [expr {$y_ntap + 0.8}]

# The string takes VDD at its own pad on the left edge, so that no rail
# current runs through the top segment
lassign [lindex $net_bar 0] x0 x1 side y_head0 y_head1 y_inner
set vdd_pad [list 0 $y_inner $x0 [expr {$y_head1 - 0.2}]]
foreach layer {metal2 metal3 metal4} {
    rect $layer {*}$vdd_pad
}

# ----------------------------------------------------------------------------
# Tap switches and select inverters
# ----------------------------------------------------------------------------

set tgn_fw  [expr {double($tgn_w) / $tgn_nf}]
set tgp_fw  [expr {double($tgp_w) / $tgp_nf}]

# The inverter's NMOS sits low, so that its gate stub lands on the switch's
# gate line, and its PMOS sits level with the bottom of the PMOS switch
set y_invn [expr {$y_tgn - $tgn_fw / 2.0 + $invn_w / 2.0}]
set y_invp [expr {$y_tgp - $tgp_fw / 2.0 + $invp_w / 2.0}]

# The generator centres the NMOS with its bottom gate contact, so its
# diffusion sits 0.155 um above the placed centre
set y_invn_diff [expr {$y_invn + 0.155}]

lassign [straps $y_tgn $tgn_fw] ntap0 ntap1 nmid0 nmid1 nref0 nref1
lassign [straps $y_tgp $tgp_fw] ptap0 ptap1 pmid0 pmid1 pref0 pref1

set tap_nets {}
for {set n 0} {$n < $net_count} {incr n} {
    if {[regexp {^tap(\d+)$} [lindex $nets $n] -> code]} {
        lappend tap_nets $code $n
    }
}
if {[llength $tap_nets] != 32} {
    error "easmix_dac: found [expr {[llength $tap_nets] / 2}] taps in the string, expected 16"
}

set sel_x [dict create]
set x_vref_end 0
foreach {code n} $tap_nets {
    set x_b [boundary_x $n]
    set x_tap  [expr {$x_b + $dx_tap}]
    set x_tgn  [expr {$x_b + $dx_tgn}]
    set x_tgp  [expr {$x_b + $dx_tgp}]
    set x_vr   [expr {$x_b + $dx_vref}]
    set x_inv  [expr {$x_b + $dx_inv}]
    set x_sel  [expr {$x_b + $dx_sel}]
    dict set sel_x $code $x_sel
    set x_vref_end [expr {$x_vr + $w_vref / 2.0}]

    # Switch pair, tap on the odd columns and VREF on the even ones
    fet sky130_fd_pr__nfet_01v8_lvt $x_tgn $y_tgn $tgn_fw $tgn_l $tgn_nf 0
    strap_columns $x_tgn $tgn_nf $tgn_l [odd_columns $tgn_nf] $ntap0 $ntap1
    strap_columns $x_tgn $tgn_nf $tgn_l [even_columns $tgn_nf] $nref0 $nref1
    strap_to [column_x $x_tgn $tgn_nf $tgn_l $tgn_nf] $x_tap $w_tap $ntap0 $ntap1
    strap_to [column_x $x_tgn $tgn_nf $tgn_l 0] $x_vr $w_vref $nref0 $nref1

    fet sky130_fd_pr__pfet_01v8_lvt $x_tgp $y_tgp $tgp_fw $tgp_l $tgp_nf 1
    strap_columns $x_tgp $tgp_nf $tgp_l [odd_columns $tgp_nf] $ptap0 $ptap1
    strap_columns $x_tgp $tgp_nf $tgp_l [even_columns $tgp_nf] $pref0 $pref1
    strap_to [column_x $x_tgp $tgp_nf $tgp_l $tgp_nf] $x_tap $w_tap $ptap0 $ptap1
    strap_to [column_x $x_tgp $tgp_nf $tgp_l 0] $x_vr $w_vref $pref0 $pref1

    # Tap line from the string's bar to both straps
    set y_bar [expr {([lindex $net_bar $n 3] + [lindex $net_bar $n 4]) / 2.0}]
    via_stack $x_tap $y_bar
    vline $x_tap $w_tap [expr {$y_bar - 0.4}] $ptap1

    # VREF line from the common strap to both straps
    vline $x_vr $w_vref [expr {$y_vref - 0.5}] $pref1
    via2 [expr {$x_vr - $w_vref / 2.0}] [expr {$x_vr + $w_vref / 2.0}] [expr {$y_vref - 0.5}] [expr {$y_vref + 0.5}]

    # Inverter on one poly gate, contacted below the NMOS only
    fet sky130_fd_pr__nfet_01v8 $x_inv $y_invn $invn_w $inv_l 1 -1
    fet sky130_fd_pr__pfet_01v8_hvt $x_inv $y_invp $invp_w $inv_l 1 2
    rect poly [expr {$x_inv - $inv_l / 2.0}] [expr {$y_invn_diff + $invn_w / 2.0}] \
              [expr {$x_inv + $inv_l / 2.0}] [expr {$y_invp - $invp_w / 2.0}]
    set x_source [column_x $x_inv 1 $inv_l 0]
    set x_drain  [column_x $x_inv 1 $inv_l 1]

    # Sources out to the tap strips, drains joined on metal 1
    rect metal1 [expr {$x_source - 0.8}] [expr {$y_invn_diff - 0.12}] [expr {$x_source + 0.07}] [expr {$y_invn_diff + 0.12}]
    rect metal1 [expr {$x_source - 0.8}] $y_ptap [expr {$x_source - 0.5}] [expr {$y_invn_diff + 0.12}]
    rect metal1 [expr {$x_source - 0.8}] [expr {$y_invp - 0.12}] [expr {$x_source + 0.07}] [expr {$y_invp + 0.12}]
    rect metal1 [expr {$x_source - 0.8}] [expr {$y_invp - 0.12}] [expr {$x_source - 0.5}] $y_ntap
    rect metal1 [expr {$x_drain - 0.115}] $y_invn_diff [expr {$x_drain + 0.115}] $y_invp

    # SEL on the NMOS gates, selb from the inverter to the PMOS gate
    gate_stubs $x_tgn $y_tgn $tgn_fw $tgn_l $tgn_nf -1
    gate_stub $x_inv $y_invn $invn_w -1
    lassign [gate_line [column_x $x_tgn $tgn_nf $tgn_l 0] [expr {$x_sel + $w_sel / 2.0}] $y_tgn $tgn_fw -1] sel0 sel1
    vline $x_sel $w_sel $sel0 $y_top
    via2 [expr {$x_sel - $w_sel / 2.0}] [expr {$x_sel + $w_sel / 2.0}] $sel0 $sel1

    gate_stubs $x_tgp $y_tgp $tgp_fw $tgp_l $tgp_nf 1
    lassign [gate_line [column_x $x_tgp $tgp_nf $tgp_l 0] [expr {$x_drain + 0.25}] $y_tgp $tgp_fw 1] selb0 selb1
    via1 [expr {$x_drain - 0.13}] [expr {$y_invp - 0.2}] [expr {$x_drain + 0.13}] [expr {$y_invp + 0.2}]
    rect metal2 [expr {$x_drain - 0.25}] [expr {$y_invp - 0.25}] [expr {$x_drain + 0.25}] $selb1
}

# Common VREF strap, out through the left edge
rect metal2 0 [expr {$y_vref - 0.5}] $x_vref_end [expr {$y_vref + 0.5}]

# ----------------------------------------------------------------------------
# Foot switch
# ----------------------------------------------------------------------------

# Beside the right dummy at the height of the string. The drains reach the
# last net's bar over the dummy and the sources the VSS pad at the right
# edge, both 2 um wide on metal 2 to metal 4, so that the string current
# meets well under an ohm of wiring at its foot.
set foot_fw [expr {double($foot_w) / $foot_nf}]
set foot_left [column_x $x_foot $foot_nf $foot_l 0]
set foot_right [column_x $x_foot $foot_nf $foot_l $foot_nf]
set drain0  [expr {$y_res - $foot_fw / 2.0 + 0.2}]
set drain1  [expr {$y_res - 0.3}]
set source0 [expr {$y_res + 0.3}]
set source1 [expr {$y_res + $foot_fw / 2.0 - 0.2}]
set x_bar_foot [strip_x [lindex $group_last end]]

fet sky130_fd_pr__nfet_01v8 $x_foot $y_res $foot_fw $foot_l $foot_nf 0
strap_columns $x_foot $foot_nf $foot_l [odd_columns $foot_nf] $drain0 $drain1
strap_columns $x_foot $foot_nf $foot_l [even_columns $foot_nf] $source0 $source1

rect metal2 $x_bar_foot $drain0 $foot_right $drain1
foreach layer {metal3 metal4} {
    rect $layer $x_bar_foot $drain0 [expr {$foot_left - 0.2}] $drain1
}
rect via2 [expr {$x_bar_foot + 2.5}] [expr {$drain0 + 0.2}] [expr {$foot_left - 0.4}] [expr {$drain1 - 0.2}]
rect via3 [expr {$x_bar_foot + 2.5}] [expr {$drain0 + 0.2}] [expr {$foot_left - 0.4}] [expr {$drain1 - 0.2}]

set vss_pad [list [expr {$foot_right + 0.2}] $source0 $x_edge $source1]
rect metal2 $foot_left $source0 $x_edge $source1
foreach layer {metal3 metal4} {
    rect $layer {*}$vss_pad
}
rect via2 [expr {$foot_right + 0.4}] [expr {$source0 + 0.2}] [expr {$x_edge - 0.2}] [expr {$source1 - 0.2}]
rect via3 [expr {$foot_right + 0.4}] [expr {$source0 + 0.2}] [expr {$x_edge - 0.2}] [expr {$source1 - 0.2}]
vline $x_vss 2.0 0.5 $source1
via2 [expr {$x_vss - 1.0}] [expr {$x_vss + 1.0}] 0.5 3.5

set x_ena $x_foot
gate_stubs $x_foot $y_res $foot_fw $foot_l $foot_nf 1
lassign [gate_line $foot_left $foot_right $y_res $foot_fw 1] ena0 ena1
vline $x_ena $w_sel $ena0 $y_top
via2 [expr {$x_ena - $w_sel / 2.0}] [expr {$x_ena + $w_sel / 2.0}] $ena0 $ena1

# ----------------------------------------------------------------------------
# Wells, guard ring and supply rails
# ----------------------------------------------------------------------------

set x_well0 [expr {$x_ring_left + 2.0}]
set x_well1 [expr {$x_ring_right - 2.0}]
rect nwell $x_well0 $y_well0 $x_well1 $y_well1
tap_strip nsd nsc [expr {$x_well0 + 0.5}] [expr {$y_ntap - $ring_half}] \
                  [expr {$x_well1 - 0.5}] [expr {$y_ntap + $ring_half}]

foreach y [list $y_ring_bot $y_ring_top $y_ptap] {
    tap_strip psd psc [expr {$x_ring_left - $ring_half}] [expr {$y - $ring_half}] \
                      [expr {$x_ring_right + $ring_half}] [expr {$y + $ring_half}]
}
foreach x [list $x_ring_left $x_ring_right] {
    tap_strip psd psc [expr {$x - $ring_half}] [expr {$y_ring_bot - $ring_half}] \
                      [expr {$x + $ring_half}] [expr {$y_ring_top + $ring_half}]
}

# VSS rail over the bottom of the ring, VDD rail over the n-tap strip
via1 [expr {$x_ring_left}] [expr {$y_ring_bot - 0.15}] $x_ring_right [expr {$y_ring_bot + 0.15}]
rect metal2 0 0.5 $x_edge 3.5
via1 [expr {$x_well0 + 0.6}] [expr {$y_ntap - 0.15}] [expr {$x_well1 - 0.6}] [expr {$y_ntap + 0.15}]
rect metal2 0 [expr {$y_ntap - 0.8}] $x_edge [expr {$y_ntap + 0.8}]

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

set ports [list \
    VDD  metal4 0 [lindex $vdd_pad 1] 0.5 [lindex $vdd_pad 3] \
    VSS  metal4 [expr {$x_edge - 0.5}] [lindex $vss_pad 1] $x_edge [lindex $vss_pad 3]]
foreach code [lsort -integer [dict keys $sel_x]] {
    set x [dict get $sel_x $code]
    lappend ports SEL$code metal3 [expr {$x - $w_sel / 2.0}] [expr {$y_top - 0.5}] [expr {$x + $w_sel / 2.0}] $y_top
}
lappend ports \
    ENA  metal3 [expr {$x_ena - $w_sel / 2.0}] [expr {$y_top - 0.5}] [expr {$x_ena + $w_sel / 2.0}] $y_top \
    VREF metal2 0 [expr {$y_vref - 0.5}] 0.5 [expr {$y_vref + 0.5}]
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
puts "easmix_dac: [format %.2f [expr {[lindex $size 0] * 0.005}]] x [format %.2f [expr {[lindex $size 1] * 0.005}]] um, [expr {$strip_count - 2}] pieces in [llength $groups] groups"
file mkdir [file dirname $output]
gds write $output
quit -noprompt
