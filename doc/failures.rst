.. ----------------------------------------------------------------------------
.. failures.rst  Design failures met on the way, with cause and fix
.. ----------------------------------------------------------------------------

=================
easmix failures
=================

Each entry records a failure seen in simulation, its cause and the fix. The
runs named are schematic runs with estimated wire loads, up to entry 11.
Entry 12 and later runs use the extracted core. Entries 27 to 38 come from
drawing the loop blocks, and the macro runs of entries 36 to 38 use the
extracted amplifier, shift and DAC.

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
The row is met. NBIAS got a wake-time boost (entry 9), after which the dip is
under 5 mV at every corner and code (wake bench, figure dip_mv).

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

10. Upper trim span short at the fast corner
============================================

This is the third attempt on row trim_span_up. At ff, 1.8 V, 27 C the gain
rose 1.93 dB from code 8 to code 15, against 2.05 dB at tt and 2.01 dB at
ss (make trim-sweep). The plan blamed the switches, which were thought to
leave saturation at code 15 because the quad source rides up with the lower
switch threshold. The gain bench now prints the stack at the operating
point, and the least switch Vds over the gain window with the LO running.
The table below gives it for codes 8 and 15 at 1.8 V and 27 C, in mV.

======== ==== ============ ========== ========== ====== ====== =========
Corner   Code Quad source  Switch Vds Switch min RF Vds Tail   Gain, dB
======== ==== ============ ========== ========== ====== ====== =========
tt       8    551          700        416        213    338    10.895
tt       15   516          465        183        202    315    12.941
ss_cold  8    597          654        371        196    401    11.167
ss_cold  15   564          417        136        186    378    13.175
ff_hot   8    503          748        466        233    270    10.527
ff_hot   15   466          518        238        220    246    12.459
======== ==== ============ ========== ========== ====== ====== =========

The switches have the most room at ff, not the least, because VB_LO is the
drop of a fixed 20 uA in a resistor and falls with the low resistor corner.
Single runs were repeated by hand from the run folders with one change each,
at codes 8 and 15, as listed below.

* VB_LO taken from the supply rather than from IREF, so that the stack
  scales with the output common mode as the DAC does (quad source 51 mV
  higher at ff, 47 mV lower at ss): the ff span fell from 1.93 to 1.91 dB. At ss the
  code-15 gain rose by only 0.01 dB although the switches gained 43 mV, and
  the RF pair was left with 151 mV of Vds at code 8, under its budget.
* The same ff runs with the resistors at their typical corner: the span
  rose to 1.99 dB.
* A larger LO swing at the quad gates (0.07 pF across them instead of
  0.2 pF), for harder switching: the ss code-15 gain fell by 0.22 dB, with
  80 mV left on the switches.

The gate biases therefore move the ff span by a few hundredths of a dB
either way. About half of the shortfall comes from the low resistor corner.
RL is 15% low there, so the loop runs the pair at 15% more current for the
same Vd. Its gm/Id then falls faster with code, and the gain rises more
slowly.
The other half comes from the fast devices at typical resistors. Neither
half is a headroom limit, and the biases were left as they were.

The string was retapered from the three corner sweeps, each tap placed so
that the steepest corner moves by 0.295 dB above code 8 and 0.275 dB below.
It is now built from res_high_po_5p73 pieces for matching. The sweeps of the
new string are given below, and the full tables are in runs/.

======== ============== ============== ============ ===========
Corner   Steps above 8  Steps below 8  Span up, dB  Span down
======== ============== ============== ============ ===========
tt       0.291 to 0.296 0.274 to 0.275 2.054        2.198
ss_cold  0.249 to 0.296 0.275 to 0.276 2.016        2.203
ff_hot   0.273 to 0.284 0.266 to 0.274 1.940        2.172
======== ============== ============== ============ ===========

The best figure of row trim_span_up is 1.940 dB at ff. The slope above code
8 is 5.6% lower at ff than at tt and 1.9% lower at ss, against the 2.5%
asked for. Every step is under 0.3 dB at every corner, but the steps above
code 8 at ff and the last step at ss (0.249 dB, where the gain bends) fall
below the 0.286 dB window. Over five mismatch samples at tt (make
trim-mismatch) the largest step is 0.295 dB and no step reaches 0.3 dB, but
the last step falls to 0.280 and 0.281 dB in samples 1 and 2.

The next step is a core change. A wider RF pair runs at a lower current
density, where gm/Id depends less on current, so the slope varies less with
the resistor corner. This changes the drawn core and is left for the layout
owner to agree.

11. Drawn core short of gain at ff_hot
======================================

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

12. Upper trim span on the extracted core
=========================================

With the drawn core in the mixer, the quieter loop and the string at 4 kohm
(same ratios as in entry 10), the gain bench at 1.8 V, 27 C and codes 8 and
15 gave spans of 2.012 dB at tt, 1.861 dB at ss_cold and 2.002 dB at ff_hot.
The extraction takes 0.3 dB from code 8 at ss but 0.45 dB from code 15, where
the switches keep only 137 mV of Vds at the LO's peak, so the shortfall moved
from ff to ss. Entry 10 showed that the gate biases move the span by a few
hundredths of a dB, and a higher top tap would push the ss stack further
into the bend. The row stays pending with this figure after its three
recorded attempts (entries 2, 6 and 10). A wider RF pair at a lower current
density, which flattens gm/Id against current, is the change left to try, and it
redraws the core.

13. Wake run with the LO running judged on its ripple
=====================================================

The recorded wake run with the LO running at tt (make wake-lo, extracted
core) failed its post at codes 0 and 15. The IF common mode carries the LO's
ripple, -35 to +50 mV about its final value, so it never stays in the 10 mV
band. The wake_lo bench now averages the common mode over five LO periods
before judging it, and the post was rerun on the same run folders: 0.79 us
at code 0 and 0.84 us at code 15, with no dip beyond 0.3 mV, as with the LO
at balance.

14. Quasi-static model of the quad
==================================

The first model took the quad's switching from dc sweeps of the core alone
(the IF current for a small RF offset against the LO gate voltage, averaged
over a sine LO cycle), the RF and LO dividers and the IF load from ac runs at
LO balance. At tt, 1.8 V, 27 C it gave 11.34 dB at code 8 against 10.54 dB
on transistors, and its largest step was 0.29 dB. A transient of the core
alone with the LO and an RF tone at the gates over one IF cycle gave a
conversion 8% below the quasi-static one. The RF current that the quad's
source capacitance takes while the quad switches is missing from any dc
sweep. The model now takes a dynamic factor from transient runs at a few
codes.

15. Dynamic factor with the IF held and ideal gate drive
========================================================

The dynamic factor was first measured with RF at the LO frequency, so that
the IF is dc and three LO periods suffice, with the gates driven by ideal
sources and the IF pins held at their target. Code 8 then agreed within
0.05 dB, but the steps above code 11 came out at 0.31 to 0.37 dB against
0.29 dB on transistors, because a held IF and ideal gate drive leave out the
IF ripple at the LO's harmonics and the coupling networks at full swing,
which flatten the top codes. The same runs found a tail gate servo that
settled at 151 V at ff_hot, code 14, with the tail fully on. The switching
block now drives the pins from the bench's 50 ohm sources through
easmix_input, lets the IF pins go into their own load once the servo has set
the tail gate, and measures at codes 0, 8, 12, 14 and 15. The servo is
clamped to the rails, starts from the last code's gate and runs twice, and a
run whose pins still carry more than 0.1% of the load current fails.

16. CI past its half hour
=========================

With the model bench, the logic and the flow added, CI on a clean clone took
1949 s. The spec stage took 1586 s, because the 18 gain runs came first and
the trim searches, which start after them, took 900 s under the load of the
model's runs. The faults took 324 s, most of it the model bench at three
corners for the doubled segment. The gain is now read over one IF cycle
after the loop has settled, in place of three, in every bench that measures
it. One cycle holds whole cycles of the RF, the LO and their products, and at
tt it reads 10.534 dB against 10.535 dB over three. The transients use KLU,
which gives the same gain in six sevenths of the time, and the trim bench
runs codes 0 and 15 in a second ngspice session beside its search.

17. Intercept from a dc sweep of the pair
=========================================

The model's IIP3 was the power of the pin amplitude into 100 ohm, from a dc
cubic of the RF pair at code 8. It read -2.2 dBm at tt, which is 5.4 dB above
the power that the 100 ohm source makes available for the same amplitude,
and the cubic alone still read 0.8 dB high against a two-tone transient of
the core. The quad's switching adds odd-order terms that no dc sweep of the
pair shows. The model now states the power available from the source, and
takes the intercept's dynamic factor from a two-tone transient of the core
behind its input network at -30 dBm a tone (160 ns, KLU), which runs beside
the other block runs. At tt the cubic alone gives -7.6 dBm, the factor
-0.82 dB and the model -8.4 dBm, against -8.7 dBm from the recorded
two-tone run of the whole mixer. The two-tone run takes about 23 s and ends
before the model bench's gain run at code 8, so the bench's wall time at tt
stayed near 50 s (49 s before, 46 to 52 s after) for about 30 s more CPU
time.

18. Phase margin of the loop with the 64-finger tail
====================================================

With the tail at 64 fingers of 10 um the tail's gm/Id rose, and the loop's
crossing at code 15 and -40 C moved from about 8 to 17 MHz (loop bench, every
corner, codes 0 and 15, -40, 27 and 85 C, 1.62, 1.8 and 1.98 V, core
schematic). The margin fell to 32.6 degrees at tt, code 15, -40 C, 1.98 V.
The stage gains read from the probe's ac run put three poles between 25 and
40 MHz: the mirror diode, the sense node CMS with its follower, and VSP
loaded by the input pair's gate. The table below gives the worst margin
over the same 54 runs for each compensation that was tried.

========================== ============ =================
Compensation               Worst margin Crossing, MHz
========================== ============ =================
120 units, no resistor     32.6 deg     16.6
120 units, 10 ohm (ideal)  43.6 deg     17.6
120 units, 25 ohm (ideal)  52.7 deg     20.0
120 units, 40 ohm (ideal)  42.3 deg     27.3
120 units, 70 ohm (ideal)  11.9 deg     39.7
112 units behind 30 ohm,   49.5 deg     21.1
8 units on TG
135 units, 25 ohm (ideal)  61.4 deg     18.0
150 units, 25 ohm (ideal)  68.1 deg     16.2
========================== ============ =================

Above the zero the amplifier sees only the resistor, so the crossing rises
with it, and one zero cannot cancel three poles. The resistor was set near
its optimum at 120 units. It is made of eight res_high_po columns of
220 ohm, one behind each group of 15 plates, 27 ohm in all, and gives a
worst margin of 52.3 degrees. Shortening the mirror to 75/0.5 added only
1.8 degrees, for four times its flicker noise, and was not kept. The plan's
60 degrees needs about 135 units with the same resistor.

19. Tail-gate preset above the tail gate
========================================

The TGP replica was still two 5 um fingers at 50 uA each, the share of the
32-finger tail. Against the 64-finger tail, which carries 25 uA in each
10 um finger at code 8, TGP sat 31 to 53 mV above the closed-loop tail gate
(buffer bench and loop bench at code 8, each corner at its own temperature).
The replica is now four 10 um fingers at the same 100 uA, and the amplifier
tail and standing sink at the replica gate were widened four times to keep
their currents. TGP now lies within 7 mV of the tail gate at code 8.

20. Common-mode noise ratio at code 0 with the 64-finger tail
=============================================================

The wider tail has four times the gate area, so its flicker noise, which
sets the held noise, fell. At code 0, 85 C and 1.62 V the held noise fell
from 137 to 105 nV/rtHz, while the closed loop stayed at 12.3 nV/rtHz, and
row cm_noise fell from 20.96 to 18.65 dB (noise bench, ss, same case with
the 32-finger and the 64-finger tail). The row misses at code 0 and 85 C at
every process corner, 18.65 dB at 1.62 V, 19.45 dB at 1.8 V and 20.16 dB at
1.98 V. Code 15 now keeps 22.7 dB at its worst, since the output device is
back in saturation.

The closed-loop noise at the worst case is made of the sense resistors
(6.8 nV/rtHz), the amplifier (7.0), the followers and sinks (5.9), the string
and tap switch (4.1) and the bias (1.8). Without the amplifier the other
paths alone give 10.1 nV/rtHz, against 10.5 nV/rtHz that 20 dB allows. Two
amplifier changes were run at that case and at code 15.

* Mirror degeneration at about 2.8 kohm: 18.71 dB at code 0, but the
  sense-side input device leaves saturation at code 15 (ss, 1.62 V, 85 C),
  which falls to 12.3 dB.
* Input pair 1.5 times wider: 18.87 dB at code 0, for about 50% more VSP
  load on the loop's margin.

Neither was kept. The row needs less noise from the followers, the sinks or
the string, which the 1.2 mA loop budget does not allow today, and it is
pending with these figures.

21. Upper trim span, fourth attempt
===================================

This is the fourth attempt on row trim_span_up, after entries 2, 6, 10
and 12. The model's factors from code 8 to code 15 at 1.8 V and 27 C showed that
the shortfall at ss came from the switches (factor ksw), which kept 137 mV
of Vds at the LO peak at code 15. Three changes were made, all on the
extracted core:

* The tail went to 640/0.5 in 64 fingers, which lowers its Vdsat to about
  80 mV at ss, 1.62 V, -40 C, code 15.
* VB_RF and VB_LO were lowered by 80 mV (IR resistors 35.7 to 30 um and
  44.6 to 36.1 um, with the RF replica resized below). The quad source falls
  by as much, and the tail gives up the Vds. The wake replicas' resistors
  went to 2.45 and 3.4 um, so that each line moves by less than 14 mV when
  WAKE falls (bias block alone, op with WAKE held high and low, at the three
  corners and at 1.62 V, -40 C and 1.98 V, 85 C).
* The RF pair went from 200/0.3 to 300/0.2 at the same gate area, in
  moderate inversion (gm/Id 18.6 at code 8, tt, against 16.1). Its replica
  in easmix_bias now has the pair's length and density, so VB_RF follows the
  pair's Vgs. The core was redrawn to match.

The string was then retapered from a 16-code sweep of the new core, with
the steepest corner moving by 0.290 dB a step above code 8 (make
trim-sweep, then scripts/dac_taps.py). The code-15 tap fell from
Vd = 0.456 VDD to 0.420 VDD, since the new pair needs less Vd for 2 dB.

The factors from code 8 to code 15 are given below, from the model bench at
1.8 V and 27 C, before (the former core and string, as stored in the unit
test cases) and after. In the stack figures the switch Vds is the least
over the gain window, at the LO peak, and the tail Vds the least as well
(vds_sw_min_mv and vds_tail_min_mv). Before is the new tail with the
former biases, pair and string.

======== ========= ========= ========= ========= ========= =========
Corner   Vd        Vd        gm/Id     gm/Id     ksw       ksw
         before    after     before    after     before    after
======== ========= ========= ========= ========= ========= =========
tt       1.493     1.374     0.883     0.946     0.957     0.968
ss_cold  1.493     1.374     0.888     0.946     0.933     0.971
ff_hot   1.493     1.374     0.878     0.945     0.962     0.964
======== ========= ========= ========= ========= ========= =========

The code-15 stack on the gain bench is given below in mV.

======== ============ ============ ============ ============
Corner   Switch Vds   Switch Vds   Tail Vds     Tail Vds
         before       after        before       after
======== ============ ============ ============ ============
tt       180          306          311          250
ss_cold  137          271          374          291
ff_hot   231          345          242          205
======== ============ ============ ============ ============

At code 8 the switches keep 495, 463 and 530 mV and the tail 268, 308 and
223 mV (tt, ss_cold, ff_hot). The RF pair keeps 191 to 214 mV of Vds at
codes 8 and 15. At ss, 1.62 V, -40 C, code 15 (schematic core) the tail has
281 mV of Vds against 82 mV of Vdsat, and the pair 181 mV against a Vov of
20 mV.

The last sweep (runs/) gives the results below.

======== ============== ============ ============ ==============
Corner   Steps above 8  Span up, dB  Span down    Largest step
======== ============== ============ ============ ==============
tt       0.282 to 0.292 1.996        2.155        0.292
ss_cold  0.288 to 0.292 2.033        2.200        0.292
ff_hot   0.274 to 0.286 1.940        2.089        0.286
======== ============== ============ ============ ==============

The switches now have room at every corner, and the gm/Id factor is the
same within 0.2% at the three corners. The upper span still misses at tt
(1.996 dB) and at ff_hot (1.940 dB). The rest of ksw sets the spread. Its
switching part varies by 0.15% and its RF coupling part by 0.03%, but its
IF load part falls from code 8 to code 15 by 2.9% at ss, 3.3% at tt and
3.7% at ff. The core's output conductance rises with current, and at ff
the low RL lets the branch current reach 1.27 mA at code 15, against
0.97 mA at ss. Since 0.077 dB separates the ss and ff spans, one string
cannot give every corner 2 dB with every step under 0.292 dB. A core with
less output conductance at the top codes (longer switches, or a higher
RS) is the change left to try. The gain at code 8 at tt rose from 10.60 to
11.63 dB, above the plan's 11.3 dB.

22. Noise ratio against the amplifier's headroom in the tail width
==================================================================

With the 64-finger tail the output device kept 0.207 V, but the noise ratio
at code 0 fell to 18.65 dB (entry 20). The tail width was therefore swept on
the core schematic with the former RF pair and string, reading the output
device's Vsd at ff_hot, code 15, 85 C, 1.62 V (loop bench) and the worst
noise ratio at code 0, 85 C, 1.62 V over the three corners (noise bench).

=============== ============ ============
Tail            Vsd, V       Ratio, dB
=============== ============ ============
160/0.5         0.076        20.51
320/0.5         0.146        19.80
480/0.5         0.183        19.18
640/0.5         0.207        18.65
=============== ============ ============

An lvt tail at 160/0.5 gave 0.175 V, but its held noise fell to 49 nV/rtHz
and the ratio to 12.0 dB, so it was not kept. The held noise is the tail's
flicker, and every change that lowers TG at a given L also lowers it. The
loop's own floor was cut instead, in three steps on the core schematic with
the new RF pair and string (entry 21), at the same cases:

* tail at 320/0.5: 0.191 V and 19.86 dB
* amplifier tail at 250 uA (125 uA a side, W/L kept), with the mirror
  degeneration cut to 1.7 kohm for the same drop: 0.205 V and 20.06 dB
* RS at 2.5 kohm in place of 4 kohm, since the sense resistors were the
  loop's largest share: 20.47 dB, with the gain at code 8 down by 0.25 dB

The tail then went to 400/0.5 in 40 fingers, for 0.227 V and 20.15 dB. The
amplifier at 300 uA added only 0.1 dB and left 53 degrees of margin at
ss_cold, code 15, -40 C, 1.98 V, and a larger nulling resistor (36 ohm)
left 45 degrees there. Neither was kept. The TGP replica became 25 um at
100 uA, the tail's density at code 8. The string was retapered twice to
the new core at 0.290 dB above code 8 (make trim-sweep).

The crossings of the ranges (make crossings) then found the noise ratio at
18.74 dB at ff, 1.62 V, 85 C, resistors high, code 15. The bias path gave
18.2 nV/rtHz there, nearly all of it the flicker of the IREF diode and the
PBIAS sink, which reaches TG through the amplifier's tail once the
sense-side input device leaves saturation. The high resistor corner lifts
the mirror diode's source, so that device's Vsd falls at code 15. Three
changes were run on the core schematic at that case and at code 0, 85 C,
1.62 V.

* Degeneration cut to 1.33 kohm: 22.45 dB at the crossing, but 20.03 dB at
  code 0, since the mirror's thermal noise rose.
* IREF diode and PBIAS sink at four times the gate area: 20.65 dB at the
  crossing, but 19.99 dB at code 0, because the bias noise also reaches the
  held circuit, whose noise fell with it.
* Mirror at 450/1 in place of 150/1, which lowers the diode's Vgs and its
  flicker: 23.05 dB at the crossing and 20.27 dB at code 0, for 1 degree of
  margin at ss_cold, code 15, -40 C, 1.98 V.

The wider mirror was kept. On the extracted core the loop, noise, buffer,
wake and power-down benches at every corner, codes 0 and 15, -40, 27 and
85 C and 1.62, 1.8 and 1.98 V then give at worst 20.26 dB of noise ratio
(ff_hot, code 0, 85 C, 1.62 V), 0.226 V on the output device (ff_hot,
code 15, 85 C, 1.62 V), 59.7 degrees of margin (ff_hot, code 15, -40 C,
1.98 V) and 0.74 us of wake time. The common mode now dips up to 39 mV
below its final value at ss_cold, code 15, as the faster loop takes over
from the preset (plan budget 50 mV), where the former loop dipped under
5 mV. The loop and bias draw about 1.22 mA, 20 uA over the plan's 1.2 mA.

The core alone at 1.6 mA (row core_gain) reads 8.08 dB at ff_hot, short of
the plan's 8.3 dB, because RS at 2.5 kohm loads its outputs. The 64-finger
core with RS at 4 kohm gave 8.72 dB, but that RS misses the noise row.

The string was retapered twice to this core (make trim-sweep, then
scripts/dac_taps.py), each time with the steepest corner at 0.290 dB a step
above code 8. The factors from code 8 to code 15 of the model bench at
1.8 V and 27 C are given below for this core, beside those of entry 21.

======== ========= ========= ========= ========= ========= =========
Corner   Vd        Vd        gm/Id     gm/Id     ksw       ksw
         entry 21  now       entry 21  now       entry 21  now
======== ========= ========= ========= ========= ========= =========
tt       1.374     1.379     0.946     0.945     0.968     0.966
ss_cold  1.374     1.379     0.946     0.946     0.971     0.968
ff_hot   1.374     1.379     0.945     0.945     0.964     0.963
======== ========= ========= ========= ========= ========= =========

The last sweep (runs/) gives the results below. This is the best figure of
the fourth attempt on row trim_span_up.

======== ============== ============ ============ ==============
Corner   Steps above 8  Span up, dB  Span down    Largest step
======== ============== ============ ============ ==============
tt       0.283 to 0.291 2.002        2.150        0.291
ss_cold  0.288 to 0.291 2.028        2.202        0.291
ff_hot   0.276 to 0.290 1.974        2.090        0.290
======== ============== ============ ============ ==============

The lower RS narrowed the spread of the IF load factor between the
corners, and ss and ff now differ by 2.7% in span, against 4.6% in entry
21. With steps of at most 0.292 dB at the steepest corner, ff_hot reaches
1.98 dB. 2 dB there needs about 0.294 dB a step at ss_cold, which the row
trim_step allows but the mismatch margin of the plan does not.

23. Compensation halved behind a larger nulling resistor
========================================================

C_TG at 108 pF, behind 27.5 ohm and behind 55 ohm, gave 9 to 24 degrees of
margin at code 15, -40 C, 1.98 V in the three corners, and 150 pF behind
40 ohm gave 32 to 48 degrees. These loop bench runs had an ideal capacitor in
place of the kit's devices and were not kept. The loop crosses near 20 MHz
there, and without the nulling resistor its phase falls by about 80 degrees
from 10 to 30 MHz. Halving the
input pair's length at the same W/L raised the phase at 20 MHz by 30 degrees,
so the largest of those poles is VSP, where each follower drives 7875 um2 of
input gate. The mirror pole lies near it. The zero of a nulling resistor
cancels one of them, and a larger resistor lifts the loop gain above the
zero toward unity. The pair at half its area (1485/2.65) let 150 pF reach
60 degrees at ss_cold, but the noise ratio fell to 20.03 dB at ff_hot, code 0,
85 C, 1.62 V. The capacitance was therefore kept at 216 pF and made denser
(entry 25).

24. Miller compensation from TG to the sense node
=================================================

A capacitor from TG to CMS uses the core's gain of about 10 from TG to the
common mode. With 20 pF in series with 500 ohm and 10 pF from TG to VSS,
30 pF in all, the loop bench gave 72 to 75 degrees at code 15, -40 C, 1.98 V.
A probe in the Miller branch, with the amplifier's input held at ac ground,
gave 78 to 83 degrees for the inner loop. These runs also had ideal
capacitors.

The wake bench failed the plan's dip budget of 50 mV. While the loop slews,
the Miller current flows through RS/2 and lifts CMS above the IF common mode
by up to 0.3 V, so the amplifier keeps driving TG after the common mode has
reached its target. The common mode then dipped 110 to 160 mV below final.
Three changes made it worse.

* Without the preset, the dip was 200 to 250 mV.
* A TGP replica at a lower density, to preset below the code 0 current, gave
  up to 240 mV.
* With the amplifier's tail switched off during WAKE, the dip was up to
  400 mV, from the five-transistor amplifier's turn-on, when the output side
  conducts before the mirror side.

The capacitor to VSP in place of CMS, with 300 ohm, gave 84 degrees, but its
wake runs left the common mode outside its band at the end of the run at
eight of twelve points and dipped it by 0.8 to 1.4 V at the others. That
cause was not traced further. The Miller scheme was not adopted. Keeping the Miller current out
of RS would need resistors of the same size across the IF outputs, which
cost about 2 dB of gain.

25. Gate capacitor sized against the wake dip
=============================================

C_TG is eight columns of inverted lvt NMOS gate under stacked m3_1 and m3_2
plates. With 400/4 of gate a column (207 pF at ss_cold, 0.73 V), the common
mode dipped 49.5 mV at ss_cold, code 15, 1.98 V, and the margin fell to
60.5 degrees. At 440/4 a column (216 pF at ss_cold, 227 pF at ff, 0.91 V)
the dip is 44.1 mV and the margin 63.1 degrees, and the gate width was set
there. The gate holds little charge until TG passes its threshold, so the
preset reaches the knee sooner and the wake time fell from 0.74 to 0.61 us.

26. PBIAS of the quadrature pair settles late
=============================================

The first wake run of easmix_iq (ss_cold, code 15, 1.8 V) took 0.94 us,
against 0.74 us for the single mixer. PBIAS carries two amplifier tails,
about 17 pF of gate, and its 20 uA brought it down from VDD in about 0.8 us.
When WAKE ended near 0.57 us the partly biased mirrors left VB_RF 80 mV,
VB_LO 170 mV and NBIAS 18 mV low, and the amplifiers slewed the rest. The
pair's bias block, easmix_bias_iq, adds a PBIAS boost during WAKE: a copy of
the tail replica sinks 100 uA into five times the extra diode, and both
switches sit on the PBIAS side, so the boost leaves the line when WAKE falls.
The same case then took 0.71 us.

27. Stacked MIM pair refused by the generator
=============================================

The kit's cap_mim_m3_1 generator brings its bottom plate up to metal 4 on one
side, and its top contact then reaches past the cap2m of a cap_mim_m3_2
stacked above it. Magic flagged the pair (cap2m.8, the MiM2 cap contact must
not cross the MiM cap contact). easmix_erramp.tcl draws the stack from plain
layers instead (metal 3, capm, via3, metal 4, cap2m, via4, metal 5). A
two-plate test passed Magic and KLayout DRC and LVS before the array was
drawn. LVS takes a MIM's top plate first, and the top plate of the m3_2
layer is metal 5 on VSS, so the schematic's XD lines now name VSS first.

28. Mirror sources left open in the amplifier
=============================================

The first LVS of easmix_erramp found the XMO fingers of the lower mirror row
with open sources. The metal 1 lines from the SD and SO straps down to the
degeneration strips started at the lower row's SD strap, which lies above
its SO strap. The lines now start below the SO strap.

29. Contact spacing where tap strips meet the ring
==================================================

In easmix_erramp (18 KLayout and 42 Magic errors, ct.2 and mcon.2) and in
easmix_shift (20 and 30, licon.2), the contacts of the tap strips that
cross a block merged with the guard ring's into an L, and the cuts drawn
there broke the contact spacing. The strips' contacts now stop 1 to 1.2 um
inside the ring, and the strips join it on metal 1 alone. easmix_core joins
its strips the same way and passes only because of where its strips fall
on the grid.

30. WAKE inverter vias in the amplifier
=======================================

The single 1 um finger of the WAKE inverter's NMOS put two via1 pads side by
side, 0.12 um apart (met1.2). Staggering them vertically made the drain
strap 0.36 um tall, and via2, inset 0.1 um on each side, was then not drawn,
which left WAKEB open in LVS. The strap is now 0.6 um tall.

31. VRP shorted to VSS in the shift
===================================

Moving the shift's tap strips closer to the sink rows (gap from 1.5 to
0.7 um) put the first sink row's VRP strap on metal 2 over the 3 um VSS
rail, and LVS reported VSS and VRP shorted. The ring was raised 0.5 um and
the rail narrowed to 2.5 um.

32. Metal 1 spacing at the DAC's select inverters
=================================================

For a one-finger NMOS with only its bottom gate contact, the kit's
generator centres the whole device, so the diffusion lies 0.155 um above
the placed centre. The source jog drawn at the placed centre came 0.135 um
from the gate contact's metal 1 at all 16 inverters (32 errors in each
tool). The jog and drain link are now drawn from the diffusion's centre.

33. Metal 5 spacing on the DAC's string bars
============================================

The string bars on metal 5 lay 0.6 um from the opposite bar and 0.58 um
from the next, against 1.6 um (met5.2, 443 Magic and 45 KLayout errors).
Metal 5 now stops 0.5 um short of the row's centre line and 0.55 um short
of each bar end.

34. Wire resistance of the DAC's string bars
============================================

No check failed here, because the extraction is capacitance only. A nodal
model of the drawn bars (a scratch script, not kept) gave tap errors of
-1.15 to +1.48% with bars on metal 1 alone, since each segment's whole
current runs along bars up to 75 um long. Every bar is now drawn on metal 1
to metal 5 over half the row, and the model gives -0.055 to +0.036%. A
scratch configuration with parasitics = "rc" (not kept) gave -1.04, -0.34
and -0.25% at codes 0, 8 and 15 at tt for the first drawing, and -0.71,
+0.04 and +0.18% once the foot switch was moved beside the string and VDD
and VSS got 2 um pads at the string's two ends. Most of what remains sits
at the heads of the series pieces, about 3 ohm a head between the device
terminal and the bar, which the model's own head resistance may already
hold. The macro must feed VDD and VSS at those pads.

35. Tap ratio row set against the step budget
=============================================

The first limit on the DAC's tap ratio was 0.088%, half of the 0.010 dB step
margin, and ff_hot missed it by about 0.19% at every code on the extracted
string and on the schematic alike. The foot switch takes 26 ohm of the
4000 ohm string at ff_hot (19 ohm at tt, 17 ohm at ss_cold), and every tap
ratio falls by the same 0.18 to 0.19%. A common error moves every code's
gain alike, by about 0.01 dB, and the trim takes it out. It does not move a
step: all 16 codes extracted at ff_hot moved no step by more than
0.0004 dB. The row was split in two. tap_ratio holds the common error to a
tenth of a step before trim (0.5%), and tap_step holds the ratio of adjacent
taps, which sets a step, to the 0.088% of the step budget.

36. Finger-level extraction too slow for the macro benches
==========================================================

Magic writes one device a finger. With the amplifier, shift and DAC split
into their 2,400 fingers, one gain run at tt took 335 s against 37 s for the
schematics, and the amplifier alone made a loop run 59 s against 2.3 s. The
macros now simulate these three blocks from Magic's netlist with the
parallel fingers merged (scripts/merge_fingers.py), which keeps every
extracted capacitor. The amplifier's bench read 39.235 dB and 1.2119 MHz on
the merged netlist against 39.235 dB and 1.2121 MHz finger by finger. Each
block's own configuration still judges the finger-level netlist.

Even so, the first two clean-clone CI runs with the drawn loop took 1971
and 2044 s, over the 30 minutes that CI may take, because the core's 224
fingers still slowed every macro run. The core is now merged the same way.
One gain run at tt then takes 29 s of ngspice time against 44 s, and its
gain moves from 11.014 to 10.968 dB, since the merged devices take their
junction areas as totals where Magic gives them finger by finger. The
core's own configuration still judges Magic's netlist, and its row
core_gain is unchanged.

37. Noise paths lost on the extracted shift
===========================================

The noise post sorts each noise source into a loop path by its instance
name, and the sense and reference followers of the shift by the last
letter of theirs. With the extracted shift every row of cm_noise gave no
value, because Magic's device names (X0, X1 and so on) fit no path.
merge_fingers.py now gives a merged device the name of the one schematic
device that it matches in model and nets, and drops the shorted dummies, as
LVS does.


38. Common mode undershoots after wake-up with the drawn amplifier
==================================================================

With the drawn amplifier, shift and DAC in the mixer, the IF common mode
undershot its final value after wake-up by up to 89 mV at code 15 (tt,
1.98 V), against the plan's 50 mV and the 44 mV of the schematic
amplifier, and the loop's margin at its worst point fell from 63.1 to
59.6 degrees. Runs with groups of extracted capacitors deleted traced it to
the mirror's diode node MD, which carried 1.66 pF of wiring, most of it to
VSP and to the metal 3 plates of the MIM over the pair's drain straps. While
the loop slews TG after WAKE, XPS is off and MD falls to ground, and as VSP
and VRP fall their wiring pulled MD 0.1 V below it. The mirror then turned
on late and TG overshot. Three changes, each run on the whole mixer:

* The pair was redrawn with rows A A B B over B B A A, drain tracks 0.3 um
  wide over their own units only, MD lines on both sides and contacts over
  the middle tenth of each column. MD now carries 650 fF, and the
  undershoot fell to 62 mV (tt, code 15, 1.98 V). With no MD wiring at all
  it would still be 45 mV.
* easmix_bias got the quadrature pair's PBIAS wake boost, since its 20 uA
  alone brought PBIAS down only late in WAKE. tt and ff_hot then stayed
  under 43 mV, but ss_cold, code 15, still reached 82 mV, because MD starts
  from ground there.
* Two matched keepers of 5 uA from PBIAS, one into MD and one into TG, hold
  the mirror on while XPS is off. With 10/2 keepers the undershoot fell to
  32 mV but the noise ratio at ff_hot, code 0, fell from 20.26 to 20.11 dB
  through their flicker noise. At 40/8 (two 20 um fingers each) the worst
  undershoot at the corners' own temperatures is 18 mV (tt and ff at -40 C
  were not run), the noise ratio 20.22 dB and the worst margin
  60.1 degrees.

Before the redraw, nulling resistors of 300 to 580 ohm a column (220 ohm
now) were tried. They cut the undershoot from 89 to 80 and 55 mV (tt,
code 15, 1.98 V) but moved the margin at its worst point to 62 and
36 degrees, and were not kept.
