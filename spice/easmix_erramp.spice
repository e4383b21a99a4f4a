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
* Mirror keepers
* ----------------------------------------------------------------------------
* About 5 uA from PBIAS into each side. While the loop slews TG after
* WAKE, XPS is off, and without a keeper MD falls to ground. The mirror
* then turns on late, TG overshoots, and the common mode undershot by up
* to 82 mV (ss, code 15, 1.98 V) before the keepers, 18 mV with them. The
* two keepers match, so the mirror stays balanced, and l=8 keeps their
* flicker noise to about 0.05 dB of the noise ratio.
XKD    MD    PBIAS VDD   VDD  sky130_fd_pr__pfet_01v8     w=40   l=8    nf=2
+      ad=11.6     as=11.6     pd=81.16     ps=81.16
XKO    TG    PBIAS VDD   VDD  sky130_fd_pr__pfet_01v8     w=40   l=8    nf=2
+      ad=11.6     as=11.6     pd=81.16     ps=81.16

* ----------------------------------------------------------------------------
* Compensation
* ----------------------------------------------------------------------------
* At least 216 pF for the dominant pole, in eight columns, each behind its
* own 220 ohm (27 ohm in all, zero near 27 MHz). The loop crosses near
* 20 MHz at code 15 and -40 C, beside the VSP, mirror and sense poles at
* 20 to 40 MHz, so the capacitance itself cannot shrink: at 108 pF the
* margin there falls below 25 degrees. A column is an inverted lvt NMOS
* gate, 12.4 pF at TG's lowest 0.73 V (ss, -40 C) and 13.9 pF at its
* highest 0.91 V (ff), under a stacked MIM pair of 14.5 pF (m3_1 below
* m3_2, met4 on CZ). The MIM plates also cover the pair, tail and mirror,
* so they add no area of their own.
XRZ0   TG    CZ0   VSS        sky130_fd_pr__res_high_po_5p73  l=2.6
XRZ1   TG    CZ1   VSS        sky130_fd_pr__res_high_po_5p73  l=2.6
XRZ2   TG    CZ2   VSS        sky130_fd_pr__res_high_po_5p73  l=2.6
XRZ3   TG    CZ3   VSS        sky130_fd_pr__res_high_po_5p73  l=2.6
XRZ4   TG    CZ4   VSS        sky130_fd_pr__res_high_po_5p73  l=2.6
XRZ5   TG    CZ5   VSS        sky130_fd_pr__res_high_po_5p73  l=2.6
XRZ6   TG    CZ6   VSS        sky130_fd_pr__res_high_po_5p73  l=2.6
XRZ7   TG    CZ7   VSS        sky130_fd_pr__res_high_po_5p73  l=2.6

XCG0   VSS   CZ0   VSS   VSS  sky130_fd_pr__nfet_01v8_lvt w=440  l=4    nf=40
+      ad=63.8     as=66.99    pd=451.6     ps=474.18
XCG1   VSS   CZ1   VSS   VSS  sky130_fd_pr__nfet_01v8_lvt w=440  l=4    nf=40
+      ad=63.8     as=66.99    pd=451.6     ps=474.18
XCG2   VSS   CZ2   VSS   VSS  sky130_fd_pr__nfet_01v8_lvt w=440  l=4    nf=40
+      ad=63.8     as=66.99    pd=451.6     ps=474.18
XCG3   VSS   CZ3   VSS   VSS  sky130_fd_pr__nfet_01v8_lvt w=440  l=4    nf=40
+      ad=63.8     as=66.99    pd=451.6     ps=474.18
XCG4   VSS   CZ4   VSS   VSS  sky130_fd_pr__nfet_01v8_lvt w=440  l=4    nf=40
+      ad=63.8     as=66.99    pd=451.6     ps=474.18
XCG5   VSS   CZ5   VSS   VSS  sky130_fd_pr__nfet_01v8_lvt w=440  l=4    nf=40
+      ad=63.8     as=66.99    pd=451.6     ps=474.18
XCG6   VSS   CZ6   VSS   VSS  sky130_fd_pr__nfet_01v8_lvt w=440  l=4    nf=40
+      ad=63.8     as=66.99    pd=451.6     ps=474.18
XCG7   VSS   CZ7   VSS   VSS  sky130_fd_pr__nfet_01v8_lvt w=440  l=4    nf=40
+      ad=63.8     as=66.99    pd=451.6     ps=474.18

XC0    CZ0   VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC1    CZ0   VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC2    CZ0   VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC3    CZ0   VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC4    CZ1   VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC5    CZ1   VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC6    CZ1   VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC7    CZ1   VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC8    CZ2   VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC9    CZ2   VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC10   CZ2   VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC11   CZ2   VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC12   CZ3   VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC13   CZ3   VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC14   CZ3   VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC15   CZ3   VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC16   CZ4   VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC17   CZ4   VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC18   CZ4   VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC19   CZ4   VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC20   CZ5   VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC21   CZ5   VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC22   CZ5   VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC23   CZ5   VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC24   CZ6   VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC25   CZ6   VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC26   CZ6   VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC27   CZ6   VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC28   CZ7   VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC29   CZ7   VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC30   CZ7   VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC31   CZ7   VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30

* Top plate first, metal 5 on VSS over the metal 4 plate on CZ
XD0    VSS  CZ0  sky130_fd_pr__cap_mim_m3_2  w=30  l=30
XD1    VSS  CZ0  sky130_fd_pr__cap_mim_m3_2  w=30  l=30
XD2    VSS  CZ0  sky130_fd_pr__cap_mim_m3_2  w=30  l=30
XD3    VSS  CZ0  sky130_fd_pr__cap_mim_m3_2  w=30  l=30
XD4    VSS  CZ1  sky130_fd_pr__cap_mim_m3_2  w=30  l=30
XD5    VSS  CZ1  sky130_fd_pr__cap_mim_m3_2  w=30  l=30
XD6    VSS  CZ1  sky130_fd_pr__cap_mim_m3_2  w=30  l=30
XD7    VSS  CZ1  sky130_fd_pr__cap_mim_m3_2  w=30  l=30
XD8    VSS  CZ2  sky130_fd_pr__cap_mim_m3_2  w=30  l=30
XD9    VSS  CZ2  sky130_fd_pr__cap_mim_m3_2  w=30  l=30
XD10   VSS  CZ2  sky130_fd_pr__cap_mim_m3_2  w=30  l=30
XD11   VSS  CZ2  sky130_fd_pr__cap_mim_m3_2  w=30  l=30
XD12   VSS  CZ3  sky130_fd_pr__cap_mim_m3_2  w=30  l=30
XD13   VSS  CZ3  sky130_fd_pr__cap_mim_m3_2  w=30  l=30
XD14   VSS  CZ3  sky130_fd_pr__cap_mim_m3_2  w=30  l=30
XD15   VSS  CZ3  sky130_fd_pr__cap_mim_m3_2  w=30  l=30
XD16   VSS  CZ4  sky130_fd_pr__cap_mim_m3_2  w=30  l=30
XD17   VSS  CZ4  sky130_fd_pr__cap_mim_m3_2  w=30  l=30
XD18   VSS  CZ4  sky130_fd_pr__cap_mim_m3_2  w=30  l=30
XD19   VSS  CZ4  sky130_fd_pr__cap_mim_m3_2  w=30  l=30
XD20   VSS  CZ5  sky130_fd_pr__cap_mim_m3_2  w=30  l=30
XD21   VSS  CZ5  sky130_fd_pr__cap_mim_m3_2  w=30  l=30
XD22   VSS  CZ5  sky130_fd_pr__cap_mim_m3_2  w=30  l=30
XD23   VSS  CZ5  sky130_fd_pr__cap_mim_m3_2  w=30  l=30
XD24   VSS  CZ6  sky130_fd_pr__cap_mim_m3_2  w=30  l=30
XD25   VSS  CZ6  sky130_fd_pr__cap_mim_m3_2  w=30  l=30
XD26   VSS  CZ6  sky130_fd_pr__cap_mim_m3_2  w=30  l=30
XD27   VSS  CZ6  sky130_fd_pr__cap_mim_m3_2  w=30  l=30
XD28   VSS  CZ7  sky130_fd_pr__cap_mim_m3_2  w=30  l=30
XD29   VSS  CZ7  sky130_fd_pr__cap_mim_m3_2  w=30  l=30
XD30   VSS  CZ7  sky130_fd_pr__cap_mim_m3_2  w=30  l=30
XD31   VSS  CZ7  sky130_fd_pr__cap_mim_m3_2  w=30  l=30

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
