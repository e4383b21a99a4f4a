* ----------------------------------------------------------------------------
* easmix_shift.spice  Matched level shifters for the common-mode loop
* ----------------------------------------------------------------------------

.subckt easmix_shift VDD VSS CMS VREF NBIAS VSP VRP

* ----------------------------------------------------------------------------
* Followers
* ----------------------------------------------------------------------------
* gm about 4.5 mS at 0.2 mA, 800 um2 of low-threshold gate for flicker
XFS    VDD   CMS   VSP   VSS  sky130_fd_pr__nfet_01v8_lvt w=800  l=1    nf=160
+      ad=116      as=117.45   pd=846.4     ps=856.98
XFR    VDD   VREF  VRP   VSS  sky130_fd_pr__nfet_01v8_lvt w=800  l=1    nf=160
+      ad=116      as=117.45   pd=846.4     ps=856.98

* ----------------------------------------------------------------------------
* Sinks
* ----------------------------------------------------------------------------
* About 0.2 mA from NBIAS. L is 16 instead of the l=2 of the bias rule,
* because the sink's flicker current reaches the loop unattenuated: at l=2
* it alone gives 25 nV/rtHz at 10 kHz, at l=8 about 5. W/L is 22.5.
* The gates add about 34 pF each to NBIAS, which the bias block charges
* with a wake-time boost.
XSS    VSP   NBIAS VSS   VSS  sky130_fd_pr__nfet_01v8     w=360  l=16   nf=72
+      ad=52.2     as=53.65    pd=380.88    ps=391.46
XSR    VRP   NBIAS VSS   VSS  sky130_fd_pr__nfet_01v8     w=360  l=16   nf=72
+      ad=52.2     as=53.65    pd=380.88    ps=391.46

.ends easmix_shift
