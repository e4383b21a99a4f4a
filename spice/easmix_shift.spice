* ----------------------------------------------------------------------------
* easmix_shift.spice  Matched level shifters for the common-mode loop
* ----------------------------------------------------------------------------

.subckt easmix_shift VDD VSS CMS VREF NBIAS VSP VRP

* ----------------------------------------------------------------------------
* Followers
* ----------------------------------------------------------------------------
* gm 2.3 mS at 0.1 mA, 400 um2 of low-threshold gate for flicker
XFS    VDD   CMS   VSP   VSS  sky130_fd_pr__nfet_01v8_lvt  w=400 l=1  nf=80
+      ad=58     as=59.45  pd=423.2   ps=433.78
XFR    VDD   VREF  VRP   VSS  sky130_fd_pr__nfet_01v8_lvt  w=400 l=1  nf=80
+      ad=58     as=59.45  pd=423.2   ps=433.78

* ----------------------------------------------------------------------------
* Sinks
* ----------------------------------------------------------------------------
* About 0.1 mA from NBIAS. L is 8 instead of the l=2 of the bias rule,
* because the sink's flicker current reaches the loop unattenuated: at l=2
* it alone gives 25 nV/rtHz at 10 kHz. W/L 11.25 holds 99 to 108 uA.
XSS    VSP   NBIAS VSS   VSS  sky130_fd_pr__nfet_01v8      w=90  l=8  nf=18
+      ad=13.05  as=14.5   pd=95.22   ps=105.8
XSR    VRP   NBIAS VSS   VSS  sky130_fd_pr__nfet_01v8      w=90  l=8  nf=18
+      ad=13.05  as=14.5   pd=95.22   ps=105.8

.ends easmix_shift
