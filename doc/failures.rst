.. ----------------------------------------------------------------------------
.. failures.rst  Design failures met on the way, with cause and fix
.. ----------------------------------------------------------------------------

=================
easmix failures
=================

Each entry records a failure seen in simulation, its cause and the fix. The
runs named are schematic runs with estimated wire loads.

1. Loop gain lost at code 15 in the fast corner
===============================================

The first loop runs (loop bench, tt at 85 C, code 15) gave a dc loop gain of
16.6 dB, and the error amplifier's block runs at ff, 1.98 V, 85 C gave 25 dB at
10 kHz against the planned 35 dB. At code 15 the tail gate sat near 1.0 V,
above the highest output that the amplifier's output device reaches while it
stays saturated, and at ss, code 0, the amplifier's tail left saturation with
a tail Vsd of 0.20 V against a vdsat of 0.26 V. The tail was doubled to
w=160 um (32 fingers), which lowers TG at code 15 by about 0.1 V, and the PBIAS
diode and the amplifier tail were made four times wider at the same current,
which lowers the tail's vdsat.

2. Trim span above code 8 short of 2 dB
=======================================

The first core held the upper span to +1.84 dB at tt (block runs with an ideal
common-mode loop), against +2.05 dB in the plan, because the RF pair's gm
grows more slowly with current than the plan's exponent assumed. The first
string, built from that exponent, gave +1.87 dB on the whole mixer (gain
bench at codes 0, 8 and 15, tt, 1.8 V, 27 C). The string is now typed out by
scripts/dac_taps.py from the gain measured at every code, and the code-15 tap
was moved up to Vd = 0.478 VDD. The upper span is +2.02 dB at tt. Beyond that
tap the gain flattens, because the switches and the tail run out of headroom.

3. Trim steps above 0.3 dB near the top code
============================================

The first string refitted to three measured codes gave steps of 0.32 dB
between codes 8 and 12 and 0.16 dB between codes 14 and 15 (16-code sweep at
tt, 1.8 V, 27 C), because the gain curve bends near code 15 and a quadratic
through three points misses the bend. The taps are now placed by
interpolating the gain measured at all 16 codes of earlier strings. After
three such sweeps every step lay between 0.268 and 0.291 dB at tt, but the
sweeps at the other corners showed 0.36 dB at ff_hot and a falling step at
ss_cold between codes 14 and 15 (see the next entry).

4. Bias reference noise at TG through an unbalanced amplifier
=============================================================

The first noise runs (noise bench, tt, code 15, 85 C) gave a closed-loop
common-mode noise of 48 nV/rtHz against 257 nV/rtHz held, 14.5 dB, and
-8.1 dB at ss, 1.62 V, 85 C, where the loop lost regulation. A per-device
breakdown showed the flicker noise of the IREF diode and the PBIAS sink on
top. It reached TG through the amplifier tail, because the mirror diode's
15 kohm source resistor lifted the diode side above TG at code 15, which left
the sense-side input device with under 0.2 V of Vsd (in triode at ss, hot).
The pair then split tail current unevenly. The source resistors were cut to
5 kohm, the reference chain and the shift sinks were given four times the
gate area at the same ratios, the input pair was widened to 450 um and the
compensation grew to 14 plates. Code 15 now passes at every corner.

5. Common-mode noise ratio short at code 0
==========================================

At code 0 the ratio stays near 18 dB at 27 C and 16 dB at 85 C at every
corner (noise bench). The held noise is low there, because the tail carries
only about 1.1 mA, while the loop's own noise is set by the amplifier's
channel thermal noise at 20 uA a side. Doubling the amplifier current, which
the current budget does not allow, gained about 0.5 dB. The row is pending.

6. Upper trim span short at the slow corner
===========================================

At ss, 1.8 V, 27 C the gain first rose only 1.66 dB from code 8 to code 15
(CI sign-off run), and fell by 0.004 dB from code 14 to code 15 (make
trim-sweep), against 2.03 dB at tt. At code 15 the output common mode is
0.94 V. When the LO drives one switch of a pair fully on, the quad source
follows its gate up, and the switches run out of Vds. Two attempts were made.

* VB_LO 60 mV higher, for more RF-pair Vds: the code-15 gain fell by 0.27 dB
  at tt and 0.6 dB at ss, because the switches lost more room. Undone.
* VB_RF and VB_LO both 50 mV lower, which leaves the RF-pair Vds alone and
  gives the switches the room: with the same string the ss span rose to
  2.08 dB, and the step from code 14 to 15 grew to 0.41 dB at tt, so the
  string was retapered from two more 16-code sweeps.

The gain's slope against Vd differs between the corners, so one string
cannot give every corner both steps under 0.3 dB and 2 dB of upper span. The
string now aims at 0.292 dB steps at tt. The results of the last sweep are in
runs/, and the rows that still miss are pending.

7. Common-mode dip during wake-up
=================================

The wake runs of the CI sign-off run settle within 0.58 to 0.64 us, but the
waveforms show the outputs held at the preset level until about 0.7 us and,
at ss_cold, code 0, a dip to 0.81 V against a final 1.27 V before settling.
NBIAS, which now carries about 32 pF of shift-sink gate, is still rising when
WAKE ends, so the amplifier first acts on followers that are not yet biased.
The row is met. A wake-time boost of NBIAS is pending.


The first drawing of easmix_core passed DRC and LVS, but the core bench on
the extracted netlist gave 7.79 dB at ff_hot against the row's 8 dB (9.90 dB
at tt, 11.92 dB at ss_cold), where the schematic gives 8.44 dB. Runs with
groups of extracted capacitors removed by hand showed that the RF-pair drains
XP and XN cost 0.43 dB with 115 fF a node, and that the split into single
fingers costs another 0.1 dB. Most of the drain capacitance sat between the
full-length metal 1 columns of drains and sources inside the devices, and
in the unshared end columns of the quad's units, which were sources. Each
drain now has metal 1 only under its strap, the quad's drains take the outer
columns, the RF pair's gates are contacted at the end away from the drain
strap, and the straps are 0.6 um wide. XP and XN fell to 57 fF, and the gain
at ff_hot rose to 8.09 dB.
=======
8. Fourfold amplifier current at l=2
====================================

The amplifier tail went to 160 uA, with the pair at 1200/2 and the mirror
at 120/2, and the compensation was left at 14 plates. At ss, 1.62 V, code 0,
85 C the closed-loop noise fell from 20.95 to 14.6 nV/rtHz (19.5 dB). The
pair's gm grew 3.9 times and the unity-gain frequency with it, so the phase
margin (loop bench, ss_cold) fell to 22 degrees at code 0 and -40 C and to
nothing at code 15. The loop gain at 10 kHz also fell to 33.6 dB at code 15
and 85 C, because the output-side input device had only 0.15 V of Vsd there
and its gds set the amplifier's gain. The pair went back to l=3 and
C_TG grew with the gm (next entry).

9. Phase margin of the larger amplifier
=======================================

With the pair at 1800/3, the followers at 0.2 mA and 50 plates the noise at
the same case was 12.8 nV/rtHz (20.7 dB), but the phase margin at ss_cold,
code 15, -40 C was 41 degrees at 13.5 MHz, and 55 degrees at 9.8 MHz with
70 plates. The loss came from the mirror: the degenerated diode's gm of
about 0.3 mS into 2.5 pF of mirror gate puts a pole near 19 MHz, and every
signal of this amplifier passes the mirror. With the mirror at 120/1 and
2 kohm, and 90 plates, the margin is 65.7 to 78.2 degrees at every corner,
code and temperature. The followers' sinks, doubled for 0.2 mA, doubled the
gate load on NBIAS as well and stretched the wake time to 1.35 us at
ss_cold, until NBIAS got its wake boost.

The tail then went to 200 uA and the mirror to 150/1, which uses the last
of the loop's current budget, for another 0.4 dB. At 2250/3 the pair left
the loop gain at 10 kHz at 35.3 dB at code 15 (ss, 85 C), so it went to
2100/3.75 with 120 plates, for 37.3 dB at a cost of 0.06 dB of noise.

10. Drawn core short of gain at ff_hot
===============================