* ----------------------------------------------------------------------------
* easmix_core.spice  Gilbert cell core with common-mode sense
* ----------------------------------------------------------------------------

.subckt easmix_core VDD VSS RFGP RFGN LOGP LOGN IFP IFN CMS TG

* ----------------------------------------------------------------------------
* Tail
* ----------------------------------------------------------------------------
* L 0.5 for ro and leakage. 40 fingers of 10 um hold TG near 0.73 V at
* code 15 (ff, 1.62 V, 85 C), which leaves the amplifier's output device
* 0.22 V. Wider lowers TG further, but its lower flicker noise sets the
* held reference of the noise ratio, which at code 0 and 85 C keeps only
* 0.26 dB at this width. The TGP replica is a slice at the same density.
XTAIL  S    TG    VSS  VSS  sky130_fd_pr__nfet_01v8      w=400 l=0.5   nf=40
+      ad=58 as=60.9 pd=411.6 ps=432.18

* ----------------------------------------------------------------------------
* RF transconductance pair
* ----------------------------------------------------------------------------
* Moderate inversion (gm/Id 19 at 0.8 mA, tt), so gm/Id falls little as
* the current rises toward code 15 and the upper span varies less between
* corners. L 0.2 and w 300 hold the gate area of the former 200/0.3.
XRFP   XP   RFGP  S    VSS  sky130_fd_pr__nfet_01v8      w=300 l=0.2   nf=60
+      ad=43.5   as=44.95  pd=317.4   ps=327.98
XRFN   XN   RFGN  S    VSS  sky130_fd_pr__nfet_01v8      w=300 l=0.2   nf=60
+      ad=43.5   as=44.95  pd=317.4   ps=327.98

* ----------------------------------------------------------------------------
* LO switching quad
* ----------------------------------------------------------------------------
* Low threshold keeps VB_LO clear of a 1.62 V supply. Width 80 (5 uA/um at
* balance) commutates with the 0.3 V peak per side left by easmix_input.
XSWA   IFP  LOGP  XP   VSS  sky130_fd_pr__nfet_01v8_lvt  w=80  l=0.15  nf=16
+      ad=11.6   as=13.05  pd=84.64   ps=95.22
XSWB   IFN  LOGN  XP   VSS  sky130_fd_pr__nfet_01v8_lvt  w=80  l=0.15  nf=16
+      ad=11.6   as=13.05  pd=84.64   ps=95.22
XSWC   IFN  LOGP  XN   VSS  sky130_fd_pr__nfet_01v8_lvt  w=80  l=0.15  nf=16
+      ad=11.6   as=13.05  pd=84.64   ps=95.22
XSWD   IFP  LOGN  XN   VSS  sky130_fd_pr__nfet_01v8_lvt  w=80  l=0.15  nf=16
+      ad=11.6   as=13.05  pd=84.64   ps=95.22

* ----------------------------------------------------------------------------
* Loads and common-mode sense
* ----------------------------------------------------------------------------
* 690 ohm, 0.55 V drop at 0.8 mA
XRLP   VDD  IFP   VSS  sky130_fd_pr__res_high_po_2p85  l=4.8
XRLN   VDD  IFN   VSS  sky130_fd_pr__res_high_po_2p85  l=4.8
* 2.5 kohm each, 1.25 kohm seen from CMS. Their thermal noise reaches the
* output common mode one for one and was the loop's largest share at 4 kohm.
XRSP   IFP  CMS   VSS  sky130_fd_pr__res_high_po_1p41  l=10.1
XRSN   IFN  CMS   VSS  sky130_fd_pr__res_high_po_1p41  l=10.1

.ends easmix_core
