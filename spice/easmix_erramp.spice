* ----------------------------------------------------------------------------
* easmix_erramp.spice  Common-mode error amplifier with tail-gate preset
* ----------------------------------------------------------------------------

.subckt easmix_erramp VDD VSS VSP VRP PBIAS ENB WAKE TGP TG

* ----------------------------------------------------------------------------
* Tail
* ----------------------------------------------------------------------------
* 250 uA, 12.5 times the PBIAS diode, off when PBIAS is at VDD
XTAIL  TAIL  PBIAS VDD   VDD  sky130_fd_pr__pfet_01v8     w=500  l=2    nf=100
+      ad=72.5     as=73.95    pd=529       ps=539.58

* ----------------------------------------------------------------------------
* Input pair
* ----------------------------------------------------------------------------
* 125 uA a side, because the pair's channel noise sets the loop's floor at
* code 0. Vsg places TAIL between two limits, the tail's Vsd at code 0 (ss,
* -40 C) and the output-side device's Vsd at code 15 (ff, 1.62 V, 85 C),
* where that device's gds sets the loop gain. W/L 560 at l 3.75 leaves the
* tail 0.23 V, the output device 0.23 V and the loop 46 dB at 10 kHz.
* The wells go to VDD, not to TAIL, because the body effect then shrinks
* the tail node's travel over the codes by a fifth, which the tail's
* headroom at code 0 needs.
XPS    MD    VSP   TAIL  VDD  sky130_fd_pr__pfet_01v8_lvt w=2100 l=3.75 nf=420
+      ad=304.5    as=305.95   pd=2221.8    ps=2232.38
XPR    TG    VRP   TAIL  VDD  sky130_fd_pr__pfet_01v8_lvt w=2100 l=3.75 nf=420
+      ad=304.5    as=305.95   pd=2221.8    ps=2232.38

* ----------------------------------------------------------------------------
* Mirror load
* ----------------------------------------------------------------------------
* 1.7 kohm of degeneration (0.2 V at tt) for low mirror noise. More drop
* puts XPS in triode at code 15 (ff, 1.62 V, 85 C, resistors high), and the
* unbalanced pair then passes the tail's and PBIAS's noise to TG. W 450
* lowers the diode's Vgs for the same reason, and l 1, because the diode's
* gate load over its degenerated gm sets the mirror pole, which at l 2 cost
* about 3 degrees of margin.
XMD    MD    MD    SD    VSS  sky130_fd_pr__nfet_01v8_lvt w=450  l=1    nf=90
+      ad=65.25    as=66.7     pd=476.1     ps=486.68
XMO    TG    MD    SO    VSS  sky130_fd_pr__nfet_01v8_lvt w=450  l=1    nf=90
+      ad=65.25    as=66.7     pd=476.1     ps=486.68
XRD    SD    VSS   VSS        sky130_fd_pr__res_high_po_0p69  l=2.5
XRO    SO    VSS   VSS        sky130_fd_pr__res_high_po_0p69  l=2.5

* ----------------------------------------------------------------------------
* Compensation
* ----------------------------------------------------------------------------
* 216 pF for the dominant pole, 120 units of 30 x 30 um in eight columns of
* 15 plates. Each column sits behind its own 220 ohm, 27 ohm in all, for a
* zero near 27 MHz. The wider tail and pair current took the loop's crossing
* to about 20 MHz at code 15 and -40 C, next to the mirror, follower and
* sense poles at 25 to 40 MHz. 40 ohm cost about ten degrees there.
XRZ0   TG    CZ0   VSS        sky130_fd_pr__res_high_po_5p73  l=2.6
XRZ1   TG    CZ1   VSS        sky130_fd_pr__res_high_po_5p73  l=2.6
XRZ2   TG    CZ2   VSS        sky130_fd_pr__res_high_po_5p73  l=2.6
XRZ3   TG    CZ3   VSS        sky130_fd_pr__res_high_po_5p73  l=2.6
XRZ4   TG    CZ4   VSS        sky130_fd_pr__res_high_po_5p73  l=2.6
XRZ5   TG    CZ5   VSS        sky130_fd_pr__res_high_po_5p73  l=2.6
XRZ6   TG    CZ6   VSS        sky130_fd_pr__res_high_po_5p73  l=2.6
XRZ7   TG    CZ7   VSS        sky130_fd_pr__res_high_po_5p73  l=2.6
XC0    CZ0   VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC1    CZ0   VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC2    CZ0   VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC3    CZ0   VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC4    CZ0   VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC5    CZ0   VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC6    CZ0   VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC7    CZ0   VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC8    CZ0   VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC9    CZ0   VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC10   CZ0   VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC11   CZ0   VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC12   CZ0   VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC13   CZ0   VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC14   CZ0   VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC15   CZ1   VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC16   CZ1   VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC17   CZ1   VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC18   CZ1   VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC19   CZ1   VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC20   CZ1   VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC21   CZ1   VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC22   CZ1   VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC23   CZ1   VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC24   CZ1   VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC25   CZ1   VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC26   CZ1   VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC27   CZ1   VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC28   CZ1   VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC29   CZ1   VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC30   CZ2   VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC31   CZ2   VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC32   CZ2   VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC33   CZ2   VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC34   CZ2   VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC35   CZ2   VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC36   CZ2   VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC37   CZ2   VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC38   CZ2   VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC39   CZ2   VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC40   CZ2   VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC41   CZ2   VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC42   CZ2   VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC43   CZ2   VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC44   CZ2   VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC45   CZ3   VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC46   CZ3   VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC47   CZ3   VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC48   CZ3   VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC49   CZ3   VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC50   CZ3   VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC51   CZ3   VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC52   CZ3   VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC53   CZ3   VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC54   CZ3   VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC55   CZ3   VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC56   CZ3   VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC57   CZ3   VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC58   CZ3   VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC59   CZ3   VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC60   CZ4   VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC61   CZ4   VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC62   CZ4   VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC63   CZ4   VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC64   CZ4   VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC65   CZ4   VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC66   CZ4   VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC67   CZ4   VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC68   CZ4   VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC69   CZ4   VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC70   CZ4   VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC71   CZ4   VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC72   CZ4   VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC73   CZ4   VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC74   CZ4   VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC75   CZ5   VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC76   CZ5   VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC77   CZ5   VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC78   CZ5   VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC79   CZ5   VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC80   CZ5   VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC81   CZ5   VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC82   CZ5   VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC83   CZ5   VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC84   CZ5   VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC85   CZ5   VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC86   CZ5   VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC87   CZ5   VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC88   CZ5   VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC89   CZ5   VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC90   CZ6   VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC91   CZ6   VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC92   CZ6   VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC93   CZ6   VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC94   CZ6   VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC95   CZ6   VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC96   CZ6   VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC97   CZ6   VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC98   CZ6   VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC99   CZ6   VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC100  CZ6   VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC101  CZ6   VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC102  CZ6   VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC103  CZ6   VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC104  CZ6   VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC105  CZ7   VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC106  CZ7   VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC107  CZ7   VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC108  CZ7   VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC109  CZ7   VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC110  CZ7   VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC111  CZ7   VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC112  CZ7   VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC113  CZ7   VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC114  CZ7   VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC115  CZ7   VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC116  CZ7   VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC117  CZ7   VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC118  CZ7   VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC119  CZ7   VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30

* ----------------------------------------------------------------------------
* Power-down clamp
* ----------------------------------------------------------------------------
* Empties C_TG in about 90 ns
XCLAMP TG    ENB   VSS   VSS  sky130_fd_pr__nfet_01v8      w=10  l=0.15 nf=2
+      ad=1.45   as=2.9    pd=10.58   ps=21.16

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
