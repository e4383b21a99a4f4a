* ----------------------------------------------------------------------------
* easmix_dac.spice  Tapered trim string with one-hot tap switches
* ----------------------------------------------------------------------------

.subckt easmix_dac VDD VSS SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 SEL8 SEL9 SEL10 SEL11 SEL12 SEL13 SEL14 SEL15 ENA VREF

* ----------------------------------------------------------------------------
* String
* ----------------------------------------------------------------------------
* res_high_po_5p73 pieces of 5 to 7 um keep the head share near 0.14 in
* every segment, so the tap ratios hold across corners. Each step segment
* is five to twelve such pieces in parallel, which puts its mismatch near
* 0.2% (1 sigma), against 0.5 to 0.9% for the earlier 2p85 pieces of 2 um.
* Segment values come from scripts/dac_taps.py. The bottom segment is short
* by the foot switch's 19 ohm.

* begin string, typed out by scripts/dac_taps.py
* VDD to tap 0, 902.6 ohm
xrtop_0     VDD       top_1     VSS  sky130_fd_pr__res_high_po_5p73 l=6.68
xrtop_1     top_1     tap0      VSS  sky130_fd_pr__res_high_po_5p73 l=6.68
* tap 0 to 1, 33.7 ohm
xrstep0_0   tap0      tap1      VSS  sky130_fd_pr__res_high_po_5p73 l=5.86
xrstep0_1   tap0      tap1      VSS  sky130_fd_pr__res_high_po_5p73 l=5.86
xrstep0_2   tap0      tap1      VSS  sky130_fd_pr__res_high_po_5p73 l=5.86
xrstep0_3   tap0      tap1      VSS  sky130_fd_pr__res_high_po_5p73 l=5.86
xrstep0_4   tap0      tap1      VSS  sky130_fd_pr__res_high_po_5p73 l=5.86
xrstep0_5   tap0      tap1      VSS  sky130_fd_pr__res_high_po_5p73 l=5.86
xrstep0_6   tap0      tap1      VSS  sky130_fd_pr__res_high_po_5p73 l=5.86
xrstep0_7   tap0      tap1      VSS  sky130_fd_pr__res_high_po_5p73 l=5.86
xrstep0_8   tap0      tap1      VSS  sky130_fd_pr__res_high_po_5p73 l=5.86
xrstep0_9   tap0      tap1      VSS  sky130_fd_pr__res_high_po_5p73 l=5.86
xrstep0_10  tap0      tap1      VSS  sky130_fd_pr__res_high_po_5p73 l=5.86
xrstep0_11  tap0      tap1      VSS  sky130_fd_pr__res_high_po_5p73 l=5.86
* tap 1 to 2, 35.2 ohm
xrstep1_0   tap1      tap2      VSS  sky130_fd_pr__res_high_po_5p73 l=6.17
xrstep1_1   tap1      tap2      VSS  sky130_fd_pr__res_high_po_5p73 l=6.17
xrstep1_2   tap1      tap2      VSS  sky130_fd_pr__res_high_po_5p73 l=6.17
xrstep1_3   tap1      tap2      VSS  sky130_fd_pr__res_high_po_5p73 l=6.17
xrstep1_4   tap1      tap2      VSS  sky130_fd_pr__res_high_po_5p73 l=6.17
xrstep1_5   tap1      tap2      VSS  sky130_fd_pr__res_high_po_5p73 l=6.17
xrstep1_6   tap1      tap2      VSS  sky130_fd_pr__res_high_po_5p73 l=6.17
xrstep1_7   tap1      tap2      VSS  sky130_fd_pr__res_high_po_5p73 l=6.17
xrstep1_8   tap1      tap2      VSS  sky130_fd_pr__res_high_po_5p73 l=6.17
xrstep1_9   tap1      tap2      VSS  sky130_fd_pr__res_high_po_5p73 l=6.17
xrstep1_10  tap1      tap2      VSS  sky130_fd_pr__res_high_po_5p73 l=6.17
xrstep1_11  tap1      tap2      VSS  sky130_fd_pr__res_high_po_5p73 l=6.17
* tap 2 to 3, 36.9 ohm
xrstep2_0   tap2      tap3      VSS  sky130_fd_pr__res_high_po_5p73 l=5.88
xrstep2_1   tap2      tap3      VSS  sky130_fd_pr__res_high_po_5p73 l=5.88
xrstep2_2   tap2      tap3      VSS  sky130_fd_pr__res_high_po_5p73 l=5.88
xrstep2_3   tap2      tap3      VSS  sky130_fd_pr__res_high_po_5p73 l=5.88
xrstep2_4   tap2      tap3      VSS  sky130_fd_pr__res_high_po_5p73 l=5.88
xrstep2_5   tap2      tap3      VSS  sky130_fd_pr__res_high_po_5p73 l=5.88
xrstep2_6   tap2      tap3      VSS  sky130_fd_pr__res_high_po_5p73 l=5.88
xrstep2_7   tap2      tap3      VSS  sky130_fd_pr__res_high_po_5p73 l=5.88
xrstep2_8   tap2      tap3      VSS  sky130_fd_pr__res_high_po_5p73 l=5.88
xrstep2_9   tap2      tap3      VSS  sky130_fd_pr__res_high_po_5p73 l=5.88
xrstep2_10  tap2      tap3      VSS  sky130_fd_pr__res_high_po_5p73 l=5.88
* tap 3 to 4, 38.4 ohm
xrstep3_0   tap3      tap4      VSS  sky130_fd_pr__res_high_po_5p73 l=6.17
xrstep3_1   tap3      tap4      VSS  sky130_fd_pr__res_high_po_5p73 l=6.17
xrstep3_2   tap3      tap4      VSS  sky130_fd_pr__res_high_po_5p73 l=6.17
xrstep3_3   tap3      tap4      VSS  sky130_fd_pr__res_high_po_5p73 l=6.17
xrstep3_4   tap3      tap4      VSS  sky130_fd_pr__res_high_po_5p73 l=6.17
xrstep3_5   tap3      tap4      VSS  sky130_fd_pr__res_high_po_5p73 l=6.17
xrstep3_6   tap3      tap4      VSS  sky130_fd_pr__res_high_po_5p73 l=6.17
xrstep3_7   tap3      tap4      VSS  sky130_fd_pr__res_high_po_5p73 l=6.17
xrstep3_8   tap3      tap4      VSS  sky130_fd_pr__res_high_po_5p73 l=6.17
xrstep3_9   tap3      tap4      VSS  sky130_fd_pr__res_high_po_5p73 l=6.17
xrstep3_10  tap3      tap4      VSS  sky130_fd_pr__res_high_po_5p73 l=6.17
* tap 4 to 5, 40.6 ohm
xrstep4_0   tap4      tap5      VSS  sky130_fd_pr__res_high_po_5p73 l=5.89
xrstep4_1   tap4      tap5      VSS  sky130_fd_pr__res_high_po_5p73 l=5.89
xrstep4_2   tap4      tap5      VSS  sky130_fd_pr__res_high_po_5p73 l=5.89
xrstep4_3   tap4      tap5      VSS  sky130_fd_pr__res_high_po_5p73 l=5.89
xrstep4_4   tap4      tap5      VSS  sky130_fd_pr__res_high_po_5p73 l=5.89
xrstep4_5   tap4      tap5      VSS  sky130_fd_pr__res_high_po_5p73 l=5.89
xrstep4_6   tap4      tap5      VSS  sky130_fd_pr__res_high_po_5p73 l=5.89
xrstep4_7   tap4      tap5      VSS  sky130_fd_pr__res_high_po_5p73 l=5.89
xrstep4_8   tap4      tap5      VSS  sky130_fd_pr__res_high_po_5p73 l=5.89
xrstep4_9   tap4      tap5      VSS  sky130_fd_pr__res_high_po_5p73 l=5.89
* tap 5 to 6, 42.9 ohm
xrstep5_0   tap5      tap6      VSS  sky130_fd_pr__res_high_po_5p73 l=6.29
xrstep5_1   tap5      tap6      VSS  sky130_fd_pr__res_high_po_5p73 l=6.29
xrstep5_2   tap5      tap6      VSS  sky130_fd_pr__res_high_po_5p73 l=6.29
xrstep5_3   tap5      tap6      VSS  sky130_fd_pr__res_high_po_5p73 l=6.29
xrstep5_4   tap5      tap6      VSS  sky130_fd_pr__res_high_po_5p73 l=6.29
xrstep5_5   tap5      tap6      VSS  sky130_fd_pr__res_high_po_5p73 l=6.29
xrstep5_6   tap5      tap6      VSS  sky130_fd_pr__res_high_po_5p73 l=6.29
xrstep5_7   tap5      tap6      VSS  sky130_fd_pr__res_high_po_5p73 l=6.29
xrstep5_8   tap5      tap6      VSS  sky130_fd_pr__res_high_po_5p73 l=6.29
xrstep5_9   tap5      tap6      VSS  sky130_fd_pr__res_high_po_5p73 l=6.29
* tap 6 to 7, 44.6 ohm
xrstep6_0   tap6      tap7      VSS  sky130_fd_pr__res_high_po_5p73 l=5.81
xrstep6_1   tap6      tap7      VSS  sky130_fd_pr__res_high_po_5p73 l=5.81
xrstep6_2   tap6      tap7      VSS  sky130_fd_pr__res_high_po_5p73 l=5.81
xrstep6_3   tap6      tap7      VSS  sky130_fd_pr__res_high_po_5p73 l=5.81
xrstep6_4   tap6      tap7      VSS  sky130_fd_pr__res_high_po_5p73 l=5.81
xrstep6_5   tap6      tap7      VSS  sky130_fd_pr__res_high_po_5p73 l=5.81
xrstep6_6   tap6      tap7      VSS  sky130_fd_pr__res_high_po_5p73 l=5.81
xrstep6_7   tap6      tap7      VSS  sky130_fd_pr__res_high_po_5p73 l=5.81
xrstep6_8   tap6      tap7      VSS  sky130_fd_pr__res_high_po_5p73 l=5.81
* tap 7 to 8, 47.4 ohm
xrstep7_0   tap7      tap8      VSS  sky130_fd_pr__res_high_po_5p73 l=6.24
xrstep7_1   tap7      tap8      VSS  sky130_fd_pr__res_high_po_5p73 l=6.24
xrstep7_2   tap7      tap8      VSS  sky130_fd_pr__res_high_po_5p73 l=6.24
xrstep7_3   tap7      tap8      VSS  sky130_fd_pr__res_high_po_5p73 l=6.24
xrstep7_4   tap7      tap8      VSS  sky130_fd_pr__res_high_po_5p73 l=6.24
xrstep7_5   tap7      tap8      VSS  sky130_fd_pr__res_high_po_5p73 l=6.24
xrstep7_6   tap7      tap8      VSS  sky130_fd_pr__res_high_po_5p73 l=6.24
xrstep7_7   tap7      tap8      VSS  sky130_fd_pr__res_high_po_5p73 l=6.24
xrstep7_8   tap7      tap8      VSS  sky130_fd_pr__res_high_po_5p73 l=6.24
* tap 8 to 9, 52.9 ohm
xrstep8_0   tap8      tap9      VSS  sky130_fd_pr__res_high_po_5p73 l=6.19
xrstep8_1   tap8      tap9      VSS  sky130_fd_pr__res_high_po_5p73 l=6.19
xrstep8_2   tap8      tap9      VSS  sky130_fd_pr__res_high_po_5p73 l=6.19
xrstep8_3   tap8      tap9      VSS  sky130_fd_pr__res_high_po_5p73 l=6.19
xrstep8_4   tap8      tap9      VSS  sky130_fd_pr__res_high_po_5p73 l=6.19
xrstep8_5   tap8      tap9      VSS  sky130_fd_pr__res_high_po_5p73 l=6.19
xrstep8_6   tap8      tap9      VSS  sky130_fd_pr__res_high_po_5p73 l=6.19
xrstep8_7   tap8      tap9      VSS  sky130_fd_pr__res_high_po_5p73 l=6.19
* tap 9 to 10, 56.2 ohm
xrstep9_0   tap9      tap10     VSS  sky130_fd_pr__res_high_po_5p73 l=5.66
xrstep9_1   tap9      tap10     VSS  sky130_fd_pr__res_high_po_5p73 l=5.66
xrstep9_2   tap9      tap10     VSS  sky130_fd_pr__res_high_po_5p73 l=5.66
xrstep9_3   tap9      tap10     VSS  sky130_fd_pr__res_high_po_5p73 l=5.66
xrstep9_4   tap9      tap10     VSS  sky130_fd_pr__res_high_po_5p73 l=5.66
xrstep9_5   tap9      tap10     VSS  sky130_fd_pr__res_high_po_5p73 l=5.66
xrstep9_6   tap9      tap10     VSS  sky130_fd_pr__res_high_po_5p73 l=5.66
* tap 10 to 11, 60.4 ohm
xrstep10_0  tap10     tap11     VSS  sky130_fd_pr__res_high_po_5p73 l=6.17
xrstep10_1  tap10     tap11     VSS  sky130_fd_pr__res_high_po_5p73 l=6.17
xrstep10_2  tap10     tap11     VSS  sky130_fd_pr__res_high_po_5p73 l=6.17
xrstep10_3  tap10     tap11     VSS  sky130_fd_pr__res_high_po_5p73 l=6.17
xrstep10_4  tap10     tap11     VSS  sky130_fd_pr__res_high_po_5p73 l=6.17
xrstep10_5  tap10     tap11     VSS  sky130_fd_pr__res_high_po_5p73 l=6.17
xrstep10_6  tap10     tap11     VSS  sky130_fd_pr__res_high_po_5p73 l=6.17
* tap 11 to 12, 64.4 ohm
xrstep11_0  tap11     tap12     VSS  sky130_fd_pr__res_high_po_5p73 l=5.53
xrstep11_1  tap11     tap12     VSS  sky130_fd_pr__res_high_po_5p73 l=5.53
xrstep11_2  tap11     tap12     VSS  sky130_fd_pr__res_high_po_5p73 l=5.53
xrstep11_3  tap11     tap12     VSS  sky130_fd_pr__res_high_po_5p73 l=5.53
xrstep11_4  tap11     tap12     VSS  sky130_fd_pr__res_high_po_5p73 l=5.53
xrstep11_5  tap11     tap12     VSS  sky130_fd_pr__res_high_po_5p73 l=5.53
* tap 12 to 13, 69.6 ohm
xrstep12_0  tap12     tap13     VSS  sky130_fd_pr__res_high_po_5p73 l=6.08
xrstep12_1  tap12     tap13     VSS  sky130_fd_pr__res_high_po_5p73 l=6.08
xrstep12_2  tap12     tap13     VSS  sky130_fd_pr__res_high_po_5p73 l=6.08
xrstep12_3  tap12     tap13     VSS  sky130_fd_pr__res_high_po_5p73 l=6.08
xrstep12_4  tap12     tap13     VSS  sky130_fd_pr__res_high_po_5p73 l=6.08
xrstep12_5  tap12     tap13     VSS  sky130_fd_pr__res_high_po_5p73 l=6.08
* tap 13 to 14, 75.9 ohm
xrstep13_0  tap13     tap14     VSS  sky130_fd_pr__res_high_po_5p73 l=5.42
xrstep13_1  tap13     tap14     VSS  sky130_fd_pr__res_high_po_5p73 l=5.42
xrstep13_2  tap13     tap14     VSS  sky130_fd_pr__res_high_po_5p73 l=5.42
xrstep13_3  tap13     tap14     VSS  sky130_fd_pr__res_high_po_5p73 l=5.42
xrstep13_4  tap13     tap14     VSS  sky130_fd_pr__res_high_po_5p73 l=5.42
* tap 14 to 15, 83.5 ohm
xrstep14_0  tap14     tap15     VSS  sky130_fd_pr__res_high_po_5p73 l=6.09
xrstep14_1  tap14     tap15     VSS  sky130_fd_pr__res_high_po_5p73 l=6.09
xrstep14_2  tap14     tap15     VSS  sky130_fd_pr__res_high_po_5p73 l=6.09
xrstep14_3  tap14     tap15     VSS  sky130_fd_pr__res_high_po_5p73 l=6.09
xrstep14_4  tap14     tap15     VSS  sky130_fd_pr__res_high_po_5p73 l=6.09
* tap 15 to foot, 2295.8 ohm
xrbottom_0  tap15     bottom_1  VSS  sky130_fd_pr__res_high_po_5p73 l=5.47
xrbottom_1  bottom_1  bottom_2  VSS  sky130_fd_pr__res_high_po_5p73 l=5.47
xrbottom_2  bottom_2  bottom_3  VSS  sky130_fd_pr__res_high_po_5p73 l=5.47
xrbottom_3  bottom_3  bottom_4  VSS  sky130_fd_pr__res_high_po_5p73 l=5.47
xrbottom_4  bottom_4  bottom_5  VSS  sky130_fd_pr__res_high_po_5p73 l=5.47
xrbottom_5  bottom_5  foot      VSS  sky130_fd_pr__res_high_po_5p73 l=5.47
* end string

* ----------------------------------------------------------------------------
* Foot switch
* ----------------------------------------------------------------------------
* 19 ohm on, about 0.1 nA off at ff, 85 C
xfoot       foot      ENA       VSS     VSS  sky130_fd_pr__nfet_01v8       w=40    l=0.15  nf=8  ad=5.8 as=7.25 pd=42.32 ps=52.9

* ----------------------------------------------------------------------------
* Tap switches
* ----------------------------------------------------------------------------
* lvt devices keep the PMOS at least 170 mV above threshold at ss, 1.62 V,
* -40 C, on every code. The NMOS only helps on the high codes.

* select inverters, minimum size since they drive only the PMOS gates
xinvp0      selb0     SEL0      VDD     VDD  sky130_fd_pr__pfet_01v8_hvt   w=1     l=0.15        ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvn0      selb0     SEL0      VSS     VSS  sky130_fd_pr__nfet_01v8       w=0.5   l=0.15        ad=0.145 as=0.145 pd=1.58 ps=1.58
xinvp1      selb1     SEL1      VDD     VDD  sky130_fd_pr__pfet_01v8_hvt   w=1     l=0.15        ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvn1      selb1     SEL1      VSS     VSS  sky130_fd_pr__nfet_01v8       w=0.5   l=0.15        ad=0.145 as=0.145 pd=1.58 ps=1.58
xinvp2      selb2     SEL2      VDD     VDD  sky130_fd_pr__pfet_01v8_hvt   w=1     l=0.15        ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvn2      selb2     SEL2      VSS     VSS  sky130_fd_pr__nfet_01v8       w=0.5   l=0.15        ad=0.145 as=0.145 pd=1.58 ps=1.58
xinvp3      selb3     SEL3      VDD     VDD  sky130_fd_pr__pfet_01v8_hvt   w=1     l=0.15        ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvn3      selb3     SEL3      VSS     VSS  sky130_fd_pr__nfet_01v8       w=0.5   l=0.15        ad=0.145 as=0.145 pd=1.58 ps=1.58
xinvp4      selb4     SEL4      VDD     VDD  sky130_fd_pr__pfet_01v8_hvt   w=1     l=0.15        ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvn4      selb4     SEL4      VSS     VSS  sky130_fd_pr__nfet_01v8       w=0.5   l=0.15        ad=0.145 as=0.145 pd=1.58 ps=1.58
xinvp5      selb5     SEL5      VDD     VDD  sky130_fd_pr__pfet_01v8_hvt   w=1     l=0.15        ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvn5      selb5     SEL5      VSS     VSS  sky130_fd_pr__nfet_01v8       w=0.5   l=0.15        ad=0.145 as=0.145 pd=1.58 ps=1.58
xinvp6      selb6     SEL6      VDD     VDD  sky130_fd_pr__pfet_01v8_hvt   w=1     l=0.15        ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvn6      selb6     SEL6      VSS     VSS  sky130_fd_pr__nfet_01v8       w=0.5   l=0.15        ad=0.145 as=0.145 pd=1.58 ps=1.58
xinvp7      selb7     SEL7      VDD     VDD  sky130_fd_pr__pfet_01v8_hvt   w=1     l=0.15        ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvn7      selb7     SEL7      VSS     VSS  sky130_fd_pr__nfet_01v8       w=0.5   l=0.15        ad=0.145 as=0.145 pd=1.58 ps=1.58
xinvp8      selb8     SEL8      VDD     VDD  sky130_fd_pr__pfet_01v8_hvt   w=1     l=0.15        ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvn8      selb8     SEL8      VSS     VSS  sky130_fd_pr__nfet_01v8       w=0.5   l=0.15        ad=0.145 as=0.145 pd=1.58 ps=1.58
xinvp9      selb9     SEL9      VDD     VDD  sky130_fd_pr__pfet_01v8_hvt   w=1     l=0.15        ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvn9      selb9     SEL9      VSS     VSS  sky130_fd_pr__nfet_01v8       w=0.5   l=0.15        ad=0.145 as=0.145 pd=1.58 ps=1.58
xinvp10     selb10    SEL10     VDD     VDD  sky130_fd_pr__pfet_01v8_hvt   w=1     l=0.15        ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvn10     selb10    SEL10     VSS     VSS  sky130_fd_pr__nfet_01v8       w=0.5   l=0.15        ad=0.145 as=0.145 pd=1.58 ps=1.58
xinvp11     selb11    SEL11     VDD     VDD  sky130_fd_pr__pfet_01v8_hvt   w=1     l=0.15        ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvn11     selb11    SEL11     VSS     VSS  sky130_fd_pr__nfet_01v8       w=0.5   l=0.15        ad=0.145 as=0.145 pd=1.58 ps=1.58
xinvp12     selb12    SEL12     VDD     VDD  sky130_fd_pr__pfet_01v8_hvt   w=1     l=0.15        ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvn12     selb12    SEL12     VSS     VSS  sky130_fd_pr__nfet_01v8       w=0.5   l=0.15        ad=0.145 as=0.145 pd=1.58 ps=1.58
xinvp13     selb13    SEL13     VDD     VDD  sky130_fd_pr__pfet_01v8_hvt   w=1     l=0.15        ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvn13     selb13    SEL13     VSS     VSS  sky130_fd_pr__nfet_01v8       w=0.5   l=0.15        ad=0.145 as=0.145 pd=1.58 ps=1.58
xinvp14     selb14    SEL14     VDD     VDD  sky130_fd_pr__pfet_01v8_hvt   w=1     l=0.15        ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvn14     selb14    SEL14     VSS     VSS  sky130_fd_pr__nfet_01v8       w=0.5   l=0.15        ad=0.145 as=0.145 pd=1.58 ps=1.58
xinvp15     selb15    SEL15     VDD     VDD  sky130_fd_pr__pfet_01v8_hvt   w=1     l=0.15        ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvn15     selb15    SEL15     VSS     VSS  sky130_fd_pr__nfet_01v8       w=0.5   l=0.15        ad=0.145 as=0.145 pd=1.58 ps=1.58

* NMOS halves, 20/0.15 for VREF under 1.4 kohm at tt on codes 12 to 15
xtgn0       tap0      SEL0      VREF    VSS  sky130_fd_pr__nfet_01v8_lvt   w=20    l=0.15  nf=4  ad=2.9 as=4.35 pd=21.16 ps=31.74
xtgn1       tap1      SEL1      VREF    VSS  sky130_fd_pr__nfet_01v8_lvt   w=20    l=0.15  nf=4  ad=2.9 as=4.35 pd=21.16 ps=31.74
xtgn2       tap2      SEL2      VREF    VSS  sky130_fd_pr__nfet_01v8_lvt   w=20    l=0.15  nf=4  ad=2.9 as=4.35 pd=21.16 ps=31.74
xtgn3       tap3      SEL3      VREF    VSS  sky130_fd_pr__nfet_01v8_lvt   w=20    l=0.15  nf=4  ad=2.9 as=4.35 pd=21.16 ps=31.74
xtgn4       tap4      SEL4      VREF    VSS  sky130_fd_pr__nfet_01v8_lvt   w=20    l=0.15  nf=4  ad=2.9 as=4.35 pd=21.16 ps=31.74
xtgn5       tap5      SEL5      VREF    VSS  sky130_fd_pr__nfet_01v8_lvt   w=20    l=0.15  nf=4  ad=2.9 as=4.35 pd=21.16 ps=31.74
xtgn6       tap6      SEL6      VREF    VSS  sky130_fd_pr__nfet_01v8_lvt   w=20    l=0.15  nf=4  ad=2.9 as=4.35 pd=21.16 ps=31.74
xtgn7       tap7      SEL7      VREF    VSS  sky130_fd_pr__nfet_01v8_lvt   w=20    l=0.15  nf=4  ad=2.9 as=4.35 pd=21.16 ps=31.74
xtgn8       tap8      SEL8      VREF    VSS  sky130_fd_pr__nfet_01v8_lvt   w=20    l=0.15  nf=4  ad=2.9 as=4.35 pd=21.16 ps=31.74
xtgn9       tap9      SEL9      VREF    VSS  sky130_fd_pr__nfet_01v8_lvt   w=20    l=0.15  nf=4  ad=2.9 as=4.35 pd=21.16 ps=31.74
xtgn10      tap10     SEL10     VREF    VSS  sky130_fd_pr__nfet_01v8_lvt   w=20    l=0.15  nf=4  ad=2.9 as=4.35 pd=21.16 ps=31.74
xtgn11      tap11     SEL11     VREF    VSS  sky130_fd_pr__nfet_01v8_lvt   w=20    l=0.15  nf=4  ad=2.9 as=4.35 pd=21.16 ps=31.74
xtgn12      tap12     SEL12     VREF    VSS  sky130_fd_pr__nfet_01v8_lvt   w=20    l=0.15  nf=4  ad=2.9 as=4.35 pd=21.16 ps=31.74
xtgn13      tap13     SEL13     VREF    VSS  sky130_fd_pr__nfet_01v8_lvt   w=20    l=0.15  nf=4  ad=2.9 as=4.35 pd=21.16 ps=31.74
xtgn14      tap14     SEL14     VREF    VSS  sky130_fd_pr__nfet_01v8_lvt   w=20    l=0.15  nf=4  ad=2.9 as=4.35 pd=21.16 ps=31.74
xtgn15      tap15     SEL15     VREF    VSS  sky130_fd_pr__nfet_01v8_lvt   w=20    l=0.15  nf=4  ad=2.9 as=4.35 pd=21.16 ps=31.74

* PMOS halves, 80/0.35 (lvt minimum length). On the low codes the NMOS is
* nearly off, and the PMOS channel noise reaches VREF.
xtgp0       tap0      selb0     VREF    VDD  sky130_fd_pr__pfet_01v8_lvt   w=80    l=0.35  nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
xtgp1       tap1      selb1     VREF    VDD  sky130_fd_pr__pfet_01v8_lvt   w=80    l=0.35  nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
xtgp2       tap2      selb2     VREF    VDD  sky130_fd_pr__pfet_01v8_lvt   w=80    l=0.35  nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
xtgp3       tap3      selb3     VREF    VDD  sky130_fd_pr__pfet_01v8_lvt   w=80    l=0.35  nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
xtgp4       tap4      selb4     VREF    VDD  sky130_fd_pr__pfet_01v8_lvt   w=80    l=0.35  nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
xtgp5       tap5      selb5     VREF    VDD  sky130_fd_pr__pfet_01v8_lvt   w=80    l=0.35  nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
xtgp6       tap6      selb6     VREF    VDD  sky130_fd_pr__pfet_01v8_lvt   w=80    l=0.35  nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
xtgp7       tap7      selb7     VREF    VDD  sky130_fd_pr__pfet_01v8_lvt   w=80    l=0.35  nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
xtgp8       tap8      selb8     VREF    VDD  sky130_fd_pr__pfet_01v8_lvt   w=80    l=0.35  nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
xtgp9       tap9      selb9     VREF    VDD  sky130_fd_pr__pfet_01v8_lvt   w=80    l=0.35  nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
xtgp10      tap10     selb10    VREF    VDD  sky130_fd_pr__pfet_01v8_lvt   w=80    l=0.35  nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
xtgp11      tap11     selb11    VREF    VDD  sky130_fd_pr__pfet_01v8_lvt   w=80    l=0.35  nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
xtgp12      tap12     selb12    VREF    VDD  sky130_fd_pr__pfet_01v8_lvt   w=80    l=0.35  nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
xtgp13      tap13     selb13    VREF    VDD  sky130_fd_pr__pfet_01v8_lvt   w=80    l=0.35  nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
xtgp14      tap14     selb14    VREF    VDD  sky130_fd_pr__pfet_01v8_lvt   w=80    l=0.35  nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
xtgp15      tap15     selb15    VREF    VDD  sky130_fd_pr__pfet_01v8_lvt   w=80    l=0.35  nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22

.ends easmix_dac
