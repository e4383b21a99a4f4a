* ----------------------------------------------------------------------------
* easmix_bias.spice  Reference mirrors, gate biases, tail preset, wake pulse
* ----------------------------------------------------------------------------

.subckt easmix_bias VDD VSS IREF ENA ENB NBIAS PBIAS VB_RF VB_LO TGP WAKE

* ----------------------------------------------------------------------------
* Reference input
* ----------------------------------------------------------------------------
* lvt so that the switch stays on with the diode at 0.8 V and VDD at 1.62 V,
* l 0.5 to keep its off leakage near 0.2 nA at ff, 85 C
xsw      IREF   ENA    nref   VSS  sky130_fd_pr__nfet_01v8_lvt  w=5     l=0.5         ad=1.45 as=1.45 pd=10.58 ps=10.58
* 10 uA diode, l 4 and 40 um2 because its flicker reaches the amplifier
* tail through PBIAS
xref     nref   nref   VSS    VSS  sky130_fd_pr__nfet_01v8      w=10    l=4     nf=2  ad=1.45 as=2.9 pd=10.58 ps=21.16

* ----------------------------------------------------------------------------
* PBIAS and NBIAS
* ----------------------------------------------------------------------------
* 20 uA from the reference, twice its width at the same l
xpsink   PBIAS  nref   VSS    VSS  sky130_fd_pr__nfet_01v8      w=20    l=4     nf=4  ad=2.9 as=4.35 pd=21.16 ps=31.74
* PBIAS diode, 20 uA in 40 um so the amplifier tail needs little Vsd
xpdio    PBIAS  PBIAS  VDD    VDD  sky130_fd_pr__pfet_01v8      w=40    l=2     nf=8  ad=5.8 as=7.25 pd=42.32 ps=52.9
* 40 uA into NBIAS, twice the PBIAS diode
xnfeed   NBIAS  PBIAS  VDD    VDD  sky130_fd_pr__pfet_01v8      w=80    l=2     nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
* NBIAS diode, 40 uA
xndio    NBIAS  NBIAS  VSS    VSS  sky130_fd_pr__nfet_01v8      w=10    l=2     nf=2  ad=1.45 as=2.9 pd=10.58 ps=21.16
* While WAKE is high NBIAS gets nine times the current into nine times the
* diode, so it keeps its level and charges the 70 pF of shift-sink gate
* before WAKE ends. The diode's switch sits at its drain, so it does not
* degenerate the mirror.
xnbst    NBIAS  pwk    VDD    VDD  sky130_fd_pr__pfet_01v8      w=80    l=0.5   nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
xndbst   ndw    NBIAS  VSS    VSS  sky130_fd_pr__nfet_01v8      w=80    l=2     nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
xndsw    NBIAS  WAKE   ndw    VSS  sky130_fd_pr__nfet_01v8      w=20    l=0.15  nf=4  ad=2.9 as=4.35 pd=21.16 ps=31.74

* PBIAS carries the amplifier tail, and its 20 uA alone brings the line
* down from VDD only late in WAKE. The amplifier's mirror then stays off
* while VSP and VRP fall, their wiring pulls its diode node below ground,
* and the common mode undershoots by up to 89 mV at code 15 with the drawn
* amplifier. While WAKE is high a copy of the tail replica sinks 100 uA more
* into five times the diode, as in the quadrature pair's bias, and both
* switches sit on the PBIAS side, so the boost leaves the line together
* when WAKE falls.
xpbsink  pbs    vr     VSS    VSS  sky130_fd_pr__nfet_01v8      w=25    l=0.5   nf=5  ad=4.35 as=4.35 pd=31.74 ps=31.74
xpbsw    PBIAS  WAKE   pbs    VSS  sky130_fd_pr__nfet_01v8      w=10    l=0.15  nf=2  ad=1.45 as=2.9 pd=10.58 ps=21.16
xpdbst   pdw    PBIAS  VDD    VDD  sky130_fd_pr__pfet_01v8      w=200   l=2     nf=40 ad=29 as=30.45 pd=211.6 ps=222.18
xpdsw    pdw    WAKE   PBIAS  VSS  sky130_fd_pr__nfet_01v8      w=20    l=0.15  nf=4  ad=2.9 as=4.35 pd=21.16 ps=31.74

* ----------------------------------------------------------------------------
* RF and LO gate biases
* ----------------------------------------------------------------------------
* Each bias is the Vgs of a replica plus the drop of 20 uA in a 0p69
* resistor, about 10 mV per um of l. Change the l to move it.
* 20 uA feeds, same size as the PBIAS diode
xrffeed  VB_RF  PBIAS  VDD    VDD  sky130_fd_pr__pfet_01v8      w=40    l=2     nf=8  ad=5.8 as=7.25 pd=42.32 ps=52.9
xlofeed  VB_LO  PBIAS  VDD    VDD  sky130_fd_pr__pfet_01v8      w=40    l=2     nf=8  ad=5.8 as=7.25 pd=42.32 ps=52.9
* RF replica at the pair's length and density (0.8 mA in 300/0.2), so
* VB_RF follows the pair's Vgs over the corners. LO replica at 8 uA/um.
xrfrep   VB_RF  VB_RF  srf    VSS  sky130_fd_pr__nfet_01v8      w=7.5   l=0.2         ad=2.175 as=2.175 pd=15.58 ps=15.58
xlorep   VB_LO  VB_LO  slo    VSS  sky130_fd_pr__nfet_01v8      w=2.5   l=0.15        ad=0.725 as=0.725 pd=5.58 ps=5.58
* IR drops, 17 kohm for VB_RF and 19.6 kohm for VB_LO. Both lines sit
* 80 mV under their first values, which moves the quad source down by as
* much and leaves the switches 200 mV at the LO peak at code 15, ss. The
* tail gives up that Vds and keeps 0.28 V at code 15, ss, 1.62 V, -40 C.
xrrf     srf    VSS    VSS  sky130_fd_pr__res_high_po_0p69 l=30
xrlo     slo    VSS    VSS  sky130_fd_pr__res_high_po_0p69 l=36.1

* ----------------------------------------------------------------------------
* Gate bias boost during wake
* ----------------------------------------------------------------------------
* While WAKE is high each bias line gets a second replica branch at nine
* times the current, with the same density and the same IR drop, so the
* line can source 200 uA into the input network's coupling capacitors.
* wake-only PMOS reference at 20 uA, l 0.5 to keep its gate node light.
* The switch sits on the drain side, since at the source it would
* degenerate the mirror.
xwsw     pwk    WAKE   wsink  VSS  sky130_fd_pr__nfet_01v8      w=1     l=0.15        ad=0.29 as=0.29 pd=2.58 ps=2.58
xwsink   wsink  nref   VSS    VSS  sky130_fd_pr__nfet_01v8      w=20    l=4     nf=4  ad=2.9 as=4.35 pd=21.16 ps=31.74
xwdio    pwk    pwk    VDD    VDD  sky130_fd_pr__pfet_01v8      w=5     l=0.5         ad=1.45 as=1.45 pd=10.58 ps=10.58
xwoff    pwk    WAKE   VDD    VDD  sky130_fd_pr__pfet_01v8_hvt  w=1     l=0.15        ad=0.29 as=0.29 pd=2.58 ps=2.58
* 180 uA feeds, nine fingers of the wake reference
xrfbst   VB_RF  pwk    VDD    VDD  sky130_fd_pr__pfet_01v8      w=45    l=0.5   nf=9  ad=7.25 as=7.25 pd=52.9 ps=52.9
xlobst   VB_LO  pwk    VDD    VDD  sky130_fd_pr__pfet_01v8      w=45    l=0.5   nf=9  ad=7.25 as=7.25 pd=52.9 ps=52.9
* nine replica fingers each
xrfrep9  VB_RF  VB_RF  srfw   VSS  sky130_fd_pr__nfet_01v8      w=67.5  l=0.2   nf=9  ad=10.875 as=10.875 pd=77.9 ps=77.9
xlorep9  VB_LO  VB_LO  slow   VSS  sky130_fd_pr__nfet_01v8      w=22.5  l=0.15  nf=9  ad=3.625 as=3.625 pd=27.9 ps=27.9
* about one ninth of the IR resistors, set so that each line moves by
* less than 20 mV when WAKE falls
xrrfw    srfw   drfw   VSS  sky130_fd_pr__res_high_po_0p69 l=2.45
xrlow    slow   dlow   VSS  sky130_fd_pr__res_high_po_0p69 l=3.4
* switches, about 80 ohm
xrfwsw   drfw   WAKE   VSS    VSS  sky130_fd_pr__nfet_01v8      w=10    l=0.15  nf=2  ad=1.45 as=2.9 pd=10.58 ps=21.16
xlowsw   dlow   WAKE   VSS    VSS  sky130_fd_pr__nfet_01v8      w=10    l=0.15  nf=2  ad=1.45 as=2.9 pd=10.58 ps=21.16

* ----------------------------------------------------------------------------
* Tail replica and TGP driver
* ----------------------------------------------------------------------------
* The replica is a tail slice at the code 8 density, 100 uA in 25 um. A current
* mirror amplifier copies its gate to TGP through a x12 PMOS output, which
* sources up to 1 mA. Everything here is off while WAKE is low.
* 100 uA feed, five fingers of the wake reference
xtfeed   vr     pwk    VDD    VDD  sky130_fd_pr__pfet_01v8      w=25    l=0.5   nf=5  ad=4.35 as=4.35 pd=31.74 ps=31.74
* 25 um of tail width, 4 uA/um as in the tail at code 8
xtrep    vr     vr     VSS    VSS  sky130_fd_pr__nfet_01v8      w=25    l=0.5   nf=5  ad=4.35 as=4.35 pd=31.74 ps=31.74
* amplifier tail at the replica gate, about 85 uA in triode
xatail   atail  vr     VSS    VSS  sky130_fd_pr__nfet_01v8      w=12.5  l=0.5         ad=3.625 as=3.625 pd=25.58 ps=25.58
* input pair, lvt for headroom under a 1.05 V input at ss, 1.62 V
xain     amir   vr     atail  VSS  sky130_fd_pr__nfet_01v8_lvt  w=20    l=0.5   nf=4  ad=2.9 as=4.35 pd=21.16 ps=31.74
xafb     afb    TGP    atail  VSS  sky130_fd_pr__nfet_01v8_lvt  w=20    l=0.5   nf=4  ad=2.9 as=4.35 pd=21.16 ps=31.74
* The PMOS sit on a rail switched by an hvt device, because lvt PMOS leak
* about 15 nA/um at ff, 85 C. The diodes share the rail, so its drop does
* not upset the mirror ratio.
xrail    vdda   wakeb  VDD    VDD  sky130_fd_pr__pfet_01v8_hvt  w=60    l=0.15  nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06
* mirror diode at 4 uA/um for headroom at ss, and a dummy that matches
* the pair's drain voltages
xamir    amir   amir   vdda   VDD  sky130_fd_pr__pfet_01v8_lvt  w=10    l=1     nf=2  ad=1.45 as=2.9 pd=10.58 ps=21.16
xafbld   afb    afb    vdda   VDD  sky130_fd_pr__pfet_01v8_lvt  w=10    l=1     nf=2  ad=1.45 as=2.9 pd=10.58 ps=21.16
* x12 output, l 1 for its ratio at ff
xaout    TGP    amir   vdda   VDD  sky130_fd_pr__pfet_01v8_lvt  w=120   l=1     nf=24 ad=17.4 as=18.85 pd=126.96 ps=137.54
* standing sink, 62.5 um at the replica gate, so the output stage
* settles with the pair near balance (12 x 42 uA)
xasink   TGP    vr     VSS    VSS  sky130_fd_pr__nfet_01v8      w=62.5  l=0.5   nf=5  ad=10.875 as=10.875 pd=76.74 ps=76.74
* off state, minimum size
xvroff   vr     wakeb  VSS    VSS  sky130_fd_pr__nfet_01v8      w=1     l=0.15        ad=0.29 as=0.29 pd=2.58 ps=2.58
xmiroff  amir   WAKE   vdda   VDD  sky130_fd_pr__pfet_01v8_hvt  w=1     l=0.15        ad=0.29 as=0.29 pd=2.58 ps=2.58
xtgpoff  TGP    wakeb  VSS    VSS  sky130_fd_pr__nfet_01v8      w=1     l=0.15        ad=0.29 as=0.29 pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* Wake pulse
* ----------------------------------------------------------------------------
* WAKE is ENA and not(delay). The delay node charges from ENA through
* 290 kohm into 2 pF and is reset by ENB within a few ns.
xrw0     ENA    rw1    VSS  sky130_fd_pr__res_high_po_0p35 l=72
xrw1     rw1    rw2    VSS  sky130_fd_pr__res_high_po_0p35 l=72
xrw2     rw2    rw3    VSS  sky130_fd_pr__res_high_po_0p35 l=72
xrw3     rw3    wdly   VSS  sky130_fd_pr__res_high_po_0p35 l=72
xcw      wdly   VSS    sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xwrst    wdly   ENB    VSS    VSS  sky130_fd_pr__nfet_01v8      w=1     l=0.15        ad=0.29 as=0.29 pd=2.58 ps=2.58
* threshold inverter, l 0.5 to limit crowbar current on the slow ramp
xdinvp   wdlyb  wdly   VDD    VDD  sky130_fd_pr__pfet_01v8_hvt  w=1     l=0.5         ad=0.29 as=0.29 pd=2.58 ps=2.58
xdinvn   wdlyb  wdly   VSS    VSS  sky130_fd_pr__nfet_01v8      w=0.5   l=0.5         ad=0.145 as=0.145 pd=1.58 ps=1.58
* nand of ENA and the inverted delay
xnandp1  wakeb  ENA    VDD    VDD  sky130_fd_pr__pfet_01v8_hvt  w=1     l=0.15        ad=0.29 as=0.29 pd=2.58 ps=2.58
xnandp2  wakeb  wdlyb  VDD    VDD  sky130_fd_pr__pfet_01v8_hvt  w=1     l=0.15        ad=0.29 as=0.29 pd=2.58 ps=2.58
xnandn1  wakeb  ENA    nmid   VSS  sky130_fd_pr__nfet_01v8      w=1     l=0.15        ad=0.29 as=0.29 pd=2.58 ps=2.58
xnandn2  nmid   wdlyb  VSS    VSS  sky130_fd_pr__nfet_01v8      w=1     l=0.15        ad=0.29 as=0.29 pd=2.58 ps=2.58
* WAKE driver, sized for the amplifier's preset switch
xwdrvp   WAKE   wakeb  VDD    VDD  sky130_fd_pr__pfet_01v8_hvt  w=4     l=0.15        ad=1.16 as=1.16 pd=8.58 ps=8.58
xwdrvn   WAKE   wakeb  VSS    VSS  sky130_fd_pr__nfet_01v8      w=2     l=0.15        ad=0.58 as=0.58 pd=4.58 ps=4.58

* ----------------------------------------------------------------------------
* Power-down clamps
* ----------------------------------------------------------------------------
* minimum size, the clamped nodes carry no current
xnrefoff nref   ENB    VSS    VSS  sky130_fd_pr__nfet_01v8      w=1     l=0.15        ad=0.29 as=0.29 pd=2.58 ps=2.58
xpboff   PBIAS  ENA    VDD    VDD  sky130_fd_pr__pfet_01v8_hvt  w=1     l=0.15        ad=0.29 as=0.29 pd=2.58 ps=2.58
xnboff   NBIAS  ENB    VSS    VSS  sky130_fd_pr__nfet_01v8      w=1     l=0.15        ad=0.29 as=0.29 pd=2.58 ps=2.58
xrfoff   VB_RF  ENB    VSS    VSS  sky130_fd_pr__nfet_01v8      w=1     l=0.15        ad=0.29 as=0.29 pd=2.58 ps=2.58
xlooff   VB_LO  ENB    VSS    VSS  sky130_fd_pr__nfet_01v8      w=1     l=0.15        ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends easmix_bias
