* ----------------------------------------------------------------------------
* easmix_erramp.spice  Common-mode error amplifier with tail-gate preset
* ----------------------------------------------------------------------------

.subckt easmix_erramp VDD VSS VSP VRP PBIAS ENB WAKE TGP TG

* ----------------------------------------------------------------------------
* Tail
* ----------------------------------------------------------------------------
* 200 uA, ten times the PBIAS diode, off when PBIAS is at VDD
XTAIL  TAIL  PBIAS VDD   VDD  sky130_fd_pr__pfet_01v8     w=400  l=2    nf=80
+      ad=58       as=59.45    pd=423.2     ps=433.78

* ----------------------------------------------------------------------------
* Input pair
* ----------------------------------------------------------------------------
* 100 uA a side, because the pair's channel noise sets the loop's floor at
* code 0. Vsg places TAIL between two limits, the tail's Vsd at code 0 (ss,
* -40 C) and the output-side device's Vsd at code 15 (ss, 85 C), where that
* device's gds sets the loop gain. W/L 560 at l 3.75 leaves the tail 0.22 V
* and the loop 37 dB at 10 kHz.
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
* 2 kohm of degeneration (0.19 V at tt) for low mirror noise. More drop
* puts XPS in triode at code 15 (ss, 1.62 V, 85 C), and the unbalanced pair
* then passes the tail's and PBIAS's noise to TG. l 1, because the diode's
* gate load over its degenerated gm sets the mirror pole, which at l 2 cost
* about 3 degrees of margin.
XMD    MD    MD    SD    VSS  sky130_fd_pr__nfet_01v8_lvt w=150  l=1    nf=30
+      ad=21.75    as=23.2     pd=158.7     ps=169.28
XMO    TG    MD    SO    VSS  sky130_fd_pr__nfet_01v8_lvt w=150  l=1    nf=30
+      ad=21.75    as=23.2     pd=158.7     ps=169.28
XRD    SD    VSS   VSS        sky130_fd_pr__res_high_po_0p69  l=3
XRO    SO    VSS   VSS        sky130_fd_pr__res_high_po_0p69  l=3

* ----------------------------------------------------------------------------
* Compensation
* ----------------------------------------------------------------------------
* 216 pF for the dominant pole, 120 units of 30 x 30 um. The pair's gm
* grew about fivefold, so C_TG did too, to hold the unity-gain frequency
* near 8 MHz.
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
XC14   TG    VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC15   TG    VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC16   TG    VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC17   TG    VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC18   TG    VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC19   TG    VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC20   TG    VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC21   TG    VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC22   TG    VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC23   TG    VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC24   TG    VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC25   TG    VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC26   TG    VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC27   TG    VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC28   TG    VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC29   TG    VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC30   TG    VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC31   TG    VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC32   TG    VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC33   TG    VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC34   TG    VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC35   TG    VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC36   TG    VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC37   TG    VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC38   TG    VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC39   TG    VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC40   TG    VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC41   TG    VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC42   TG    VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC43   TG    VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC44   TG    VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC45   TG    VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC46   TG    VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC47   TG    VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC48   TG    VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC49   TG    VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC50   TG    VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC51   TG    VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC52   TG    VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC53   TG    VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC54   TG    VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC55   TG    VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC56   TG    VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC57   TG    VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC58   TG    VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC59   TG    VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC60   TG    VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC61   TG    VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC62   TG    VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC63   TG    VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC64   TG    VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC65   TG    VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC66   TG    VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC67   TG    VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC68   TG    VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC69   TG    VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC70   TG    VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC71   TG    VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC72   TG    VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC73   TG    VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC74   TG    VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC75   TG    VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC76   TG    VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC77   TG    VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC78   TG    VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC79   TG    VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC80   TG    VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC81   TG    VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC82   TG    VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC83   TG    VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC84   TG    VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC85   TG    VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC86   TG    VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC87   TG    VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC88   TG    VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC89   TG    VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC90   TG    VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC91   TG    VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC92   TG    VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC93   TG    VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC94   TG    VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC95   TG    VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC96   TG    VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC97   TG    VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC98   TG    VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC99   TG    VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC100  TG    VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC101  TG    VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC102  TG    VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC103  TG    VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC104  TG    VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC105  TG    VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC106  TG    VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC107  TG    VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC108  TG    VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC109  TG    VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC110  TG    VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC111  TG    VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC112  TG    VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC113  TG    VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC114  TG    VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC115  TG    VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC116  TG    VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC117  TG    VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC118  TG    VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
XC119  TG    VSS  sky130_fd_pr__cap_mim_m3_1  w=30  l=30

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
