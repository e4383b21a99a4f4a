* ----------------------------------------------------------------------------
* easmix_erramp.spice  Common-mode error amplifier with tail-gate preset
* ----------------------------------------------------------------------------

.subckt easmix_erramp VDD VSS VSP VRP PBIAS ENB WAKE TGP TG

* ----------------------------------------------------------------------------
* Tail
* ----------------------------------------------------------------------------
* 40 uA, twice the PBIAS diode, off when PBIAS is at VDD
XTAIL  TAIL  PBIAS VDD   VDD  sky130_fd_pr__pfet_01v8      w=80  l=2    nf=16
+      ad=11.6   as=13.05  pd=84.64   ps=95.22

* ----------------------------------------------------------------------------
* Input pair
* ----------------------------------------------------------------------------
* W/L 150 for gm, because the pair's channel noise sets the loop's floor
* at code 0. L 3 for flicker and ro.
* The wells go to VDD, not to TAIL, because the body effect then shrinks
* the tail node's travel over the codes by a fifth, which the tail's
* headroom at code 0 needs.
XPS    MD    VSP   TAIL  VDD  sky130_fd_pr__pfet_01v8_lvt  w=450 l=3    nf=90
+      ad=65.25  as=66.7   pd=476.1   ps=486.68
XPR    TG    VRP   TAIL  VDD  sky130_fd_pr__pfet_01v8_lvt  w=450 l=3    nf=90
+      ad=65.25  as=66.7   pd=476.1   ps=486.68

* ----------------------------------------------------------------------------
* Mirror load
* ----------------------------------------------------------------------------
* 5 kohm degeneration (0.1 V) keeps MD low. With 0.3 V the diode side put
* XPS in triode at code 15 (ss, 1.62 V, 85 C), and the unbalanced pair then
* passed its tail current noise, and with it the PBIAS noise, to TG.
XMD    MD    MD    SD    VSS  sky130_fd_pr__nfet_01v8_lvt  w=20  l=2    nf=4
+      ad=2.9    as=4.35   pd=21.16   ps=31.74
XMO    TG    MD    SO    VSS  sky130_fd_pr__nfet_01v8_lvt  w=20  l=2    nf=4
+      ad=2.9    as=4.35   pd=21.16   ps=31.74
XRD    SD    VSS   VSS        sky130_fd_pr__res_high_po_0p69  l=10
XRO    SO    VSS   VSS        sky130_fd_pr__res_high_po_0p69  l=10

* ----------------------------------------------------------------------------
* Compensation
* ----------------------------------------------------------------------------
* 25.4 pF for the dominant pole, fourteen 30 x 30 um units
XC0    TG    VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC1    TG    VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC2    TG    VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC3    TG    VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC4    TG    VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC5    TG    VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC6    TG    VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC7    TG    VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC8    TG    VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC9    TG    VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC10   TG    VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC11   TG    VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC12   TG    VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC13   TG    VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30

* ----------------------------------------------------------------------------
* Power-down clamp
* ----------------------------------------------------------------------------
* Empties C_TG in about 50 ns
XCLAMP TG    ENB   VSS   VSS  sky130_fd_pr__nfet_01v8      w=2   l=0.15 nf=1
+      ad=0.58   as=0.58   pd=4.58    ps=4.58

* ----------------------------------------------------------------------------
* Wake preset
* ----------------------------------------------------------------------------
* WAKE inverter, minimum size
XWN    WAKEB WAKE  VSS   VSS  sky130_fd_pr__nfet_01v8      w=1   l=0.15 nf=1
+      ad=0.29   as=0.29   pd=2.58    ps=2.58
XWP    WAKEB WAKE  VDD   VDD  sky130_fd_pr__pfet_01v8      w=2   l=0.15 nf=1
+      ad=0.58   as=0.58   pd=4.58    ps=4.58
* Low-threshold pass devices, because at 1.62 V and -40 C a standard pair
* leaves TG near 0.95 V with neither device on. About 450 ohm there.
XTN    TG    WAKE  TGP   VSS  sky130_fd_pr__nfet_01v8_lvt  w=20  l=0.15 nf=4
+      ad=2.9    as=4.35   pd=21.16   ps=31.74
XTP    TG    WAKEB TGP   VDD  sky130_fd_pr__pfet_01v8_lvt  w=40  l=0.35 nf=8
+      ad=5.8    as=7.25   pd=42.32   ps=52.9

.ends easmix_erramp
