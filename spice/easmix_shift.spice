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
* About 0.1 mA from NBIAS. L is 16 instead of the l=2 of the bias rule,
* because the sink's flicker current reaches the loop unattenuated: at l=2
* it alone gives 25 nV/rtHz at 10 kHz, at l=8 about 5. W/L stays 11.25.
* The gates add about 16 pF each to NBIAS, which stretches the wake time
* to about 0.6 us.
XSS    VSP   NBIAS VSS   VSS  sky130_fd_pr__nfet_01v8      w=180 l=16 nf=36
+      ad=26.1   as=27.55  pd=190.44  ps=201.02
XSR    VRP   NBIAS VSS   VSS  sky130_fd_pr__nfet_01v8      w=180 l=16 nf=36
+      ad=26.1   as=27.55  pd=190.44  ps=201.02

.ends easmix_shift
