.. ----------------------------------------------------------------------------
.. design_review.rst  Plan review findings and their coverage
.. ----------------------------------------------------------------------------

=====================
easmix design review
=====================

1. Review of the plan
=====================

The plan was reviewed before design work by reading and hand calculation,
without simulation. Eight faults were shown. Each was fixed in the plan, and no
limit was eased. The table below gives each finding with the test or run that
now covers it, or the reason it is still open.

======  ========================================  ========  ==================================================  ==========================================================
Number  Failing case                              Severity  Fix                                                 Test or run
======  ========================================  ========  ==================================================  ==========================================================
1       Trim span above code 8 falls short of     serious   Tapered string: seven upper steps of 0.293 dB,      Rows trim_span_up and trim_span_down on the trim bench at
        2 dB with equal steps                               eight lower steps of about 0.27 dB                  every corner, row trim_step on the model bench, and the
                                                                                                                doubled-segment fault.
2       Wake-up set by TG slewing from its clamp  serious   WAKE pulse presets TG from the tail replica TGP;    Row wake at codes 0 and 15 at every corner.
                                                            NBIAS fed at four times IREF
3       Wake bench with the LO running is too     serious   Wake bench holds the LO at balance, 2.5 us, 1 ns    CI wall time in the README. The wake run with the LO
        slow for CI                                         step                                                running is recorded (make wake-lo).
4       Thermal noise of the loop fills its       serious   String at about 0.3 mA, followers at about          Row cm_noise at codes 0 and 15, the noise bench's print
        noise share                                         0.1 mA, RS/2 near 2 kohm                            of each path and the model's flicker budget.
5       Phase margin blind to the loop sign       minor     Loop bench prints a margin of 0 unless the loop     tests/test_tian_ngspice.py (a swapped loop reads 0) and
                                                            gain at 100 Hz is that of negative feedback         the swapped-input fault, caught by loop_pm.
6       Error amplifier input range at low        serious   Input pair flavour chosen by a dc sweep at both     Row loop_pm at codes 0 and 15 on ss_cold, and the
        supply and cold                                     extreme corners; loop bench prints the tail Vds     loop bench's tail_vds figure.
7       DAC tap switches below threshold at       serious   Low-threshold transmission gates with one device    Rows cm_noise and wake at codes 0 and 15 on ss_cold.
        ss, 1.62 V, -40 C                                   above threshold by 100 mV
8       Reference current flows in power-down     serious   IREF opened by a series switch, bench IREF from a   Row pdown_current at every corner.
                                                            PMOS mirror on VDD, current into IREF counted
======  ========================================  ========  ==================================================  ==========================================================

2. Second review of the plan
============================

A second reading of the plan gave three more cases. Each was checked against
the first whole circuit as noted.

======  ========================================  ========  ==================================================  ==========================================================
Number  Failing case                              Severity  Fix                                                 Test or run
======  ========================================  ========  ==================================================  ==========================================================
1       The WAKE preset cannot charge TG, since   serious   TGP is driven by an amplifier copy of the replica   Row wake at codes 0 and 15 at every corner.
        a replica diode sources only its feed               that sources about 1 mA and runs only while WAKE
                                                            is high
2       The wake row passes with a mixer that     serious   Final value from an operating point with EN high    Wake bench and tests/test_post.py (outputs that never
        never woke                                          at the same code and corner; the run fails unless   move fail).
                                                            the common mode stays in the band to the end
3       Transistor trim steps above 0.3 dB pass   serious   Trim command fails when span up reaches 2.1 dB or   tests/test_trim.py, the trim bench, and make trim-sweep
        every row                                           span down 2.4 dB; a recorded sweep of all 16 codes  (runs/trim_sweep_*.txt), tested by tests/test_sweep.py.
                                                            checks each step on transistors
======  ========================================  ========  ==================================================  ==========================================================

3. Results against the findings
===============================

The first whole circuit was run through every bench at the three corners
(CI sign-off run, schematic with estimated wire loads). The findings stand as
follows.

* Finding 1. The string was tapered from the gain measured at every code on
  transistors. The 16-code sweeps give steps of at most 0.295, 0.298 and
  0.280 dB at tt, ss and ff (1.8 V, 27 C) and upper spans of 2.05, 2.01 and
  1.93 dB. The ff span is pending, because the gain's slope against Vd is
  lower there and one string cannot suit every corner.
* Finding 2 and second-review case 1. TGP is driven by a feedback copy of a
  two-finger tail replica that sources about 1 mA while WAKE is high. A source
  follower as proposed does not fit under 1.62 V, because the replica gate sits
  near 0.92 V at ss and the follower's gate would need about 0.8 V more. Wake
  takes 0.58 to 0.64 us at every corner and code.
* Finding 4. The closed-loop common-mode noise is 15 to 21 nV/rtHz. The ratio
  holds at code 15 and misses at code 0 (16.4 to 18.5 dB at 27 and 85 C,
  pending), where the held noise is lowest.
* Finding 6. pfet_01v8_lvt was chosen for the pair. The loop bench prints the
  amplifier tail's Vsd, and the loop stays negative at every corner, code and
  temperature with at least 62.5 degrees of margin.
* Finding 7. At code 15, where VREF is lowest, the selected PMOS tap device
  is 0.11 V above threshold at ss, 1.62 V, -40 C (DAC block operating point).
  The other codes were checked in the first-cut DAC block runs, before the
  string was retapered, with at least 0.17 V.
* Finding 8. The power-down current into VDD and IREF is 6.3 nA at ff_hot,
  1.98 V, 85 C.

4. Review of the first whole circuit
====================================

The first whole circuit was read device by device, run again from a clean
clone and its gain, wake and loop waveforms plotted. Six faults were shown.
The plan's budgets were revised (loop and bias current 1.2 mA, supply power
6 mW), and no limit was eased. The table below gives each finding with the
test or run that now covers it.

======  ========================================  ========  ==================================================  ==========================================================
Number  Failing case                              Severity  Fix                                                 Test or run
======  ========================================  ========  ==================================================  ==========================================================
9       Resistors read by the loop set a          serious   Amplifier at 200 uA with a wider pair and mirror,   Noise bench prints each loop path's closed-loop noise and
        common-mode noise floor, 16.4 dB at                 followers at 0.2 mA, string at 4 kohm, wider tap    names the top one (tests/test_noise.py). Rows cm_noise
        ss_cold, code 0, 85 C                               switches. The tail is unchanged                     and cm_noise_mismatch.
10      Upper trim span short at ff (1.93 dB)     serious   Stack headroom printed by the gain bench; gate      make trim-sweep (runs/trim_sweep_*.txt), row
                                                            bias and headroom what-ifs; string retapered from   trim_span_up. Pending after three recorded attempts.
                                                            all three corners
11      Trim steps under resistor mismatch never  serious   String built of res_high_po_5p73 pieces 5 to 7 um   make trim-mismatch (runs/trim_mismatch_tt.txt), tested
        measured                                            long, several in parallel a segment                 by tests/test_sweep.py.
12      TGP driver stability unproven             serious   Buffer bench: Tian's probe at the driver's          Row buffer_pm at every corner. tests/test_post.py and
                                                            feedback gate, WAKE held high, with and without     tests/test_open_loop.py.
                                                            the common-mode loop beside it
13      Common-mode dip during wake-up, 0.46 V    moderate  NBIAS boosted ninefold while WAKE is high, so it    Wake bench figure dip_mv (tests/test_measure.py and
        at ss_cold, code 0                                  settles before WAKE ends                            tests/test_post.py). Row wake.
14      The planned layout fault (RL drawn        serious   Layout fault replaced: one quad drain strapped to   Fault tests/faults/crossed_quad_drain.patch, caught by
        short) is caught by no row                          the wrong IF rail                                   lvs of the analog configuration easmix_core.
======  ========================================  ========  ==================================================  ==========================================================

5. Results against the second review
====================================

The figures below come from the CI sign-off run on the extracted core and
from the recorded runs named with them.

* Finding 9. The worst ratio is 20.96 dB at ss_cold, code 0, 85 C, where the
  closed loop gives 12.3 nV/rtHz. At the crossing ff, 1.62 V, 85 C, code 15
  the ratio is 19.8 dB (make crossings), which stays pending. The sense resistors are now the largest
  path (6.8 nV/rtHz), ahead of the error amplifier (7.0 nV/rtHz at its
  worst) and each follower (4.2 nV/rtHz). The loop and bias draw 1.17 mA of
  the 1.2 mA budget, so more current in the loop is no longer a remedy.
* Finding 10. On the extracted core the span above code 8 is 2.01 dB at tt,
  2.00 dB at ff_hot and 1.86 dB at ss_cold (1.8 V, 27 C). The stack figures
  showed that the switches have the most room at ff, so the plan's account
  of the ff shortfall did not hold, and the gate biases move the span by
  a few hundredths of a dB. The row stays pending with its best figure.
* Finding 11. Over five fixed-seed samples at tt (core schematic, final
  string) the largest step is 0.299 dB, in sample 2. No step reached 0.3 dB.
* Finding 12. Beside the common-mode loop, the driver's own loop gain stays
  below unity at tt and ff_hot, because the common-mode loop holds TG harder
  than the driver does. The row is therefore judged on the driver with the
  amplifier off, as early in wake-up, where its margin is 94.6 degrees at
  worst (ff_hot).
* Finding 13. The dip is under 5 mV at every corner and code. With 216 pF of
  C_TG the preset no longer reaches the code-8 level within WAKE, so the
  wake time rose to 0.72 to 0.90 us.
* Finding 14. LVS of the patched layout finds the extra switch between LOGP,
  XP and IFN.

6. Review of the model and the logic
====================================

The model, the trim logic's testbench and flow, and their planted faults were
read against the plan's section on the model, and the model's figures
against the recorded transistor sweeps. Three cases were shown. The table
below gives each with the test or run that covers it.

======  ========================================  ========  ==================================================  ==========================================================
Number  Failing case                              Severity  Fix                                                 Test or run
======  ========================================  ========  ==================================================  ==========================================================
15      A quasi-static model of the quad reads    serious   Dynamic factor from transient runs of the core      Row model_gain at every corner; the model bench's own
        the gain 0.8 dB high and the top steps              behind its input network, RF at the LO frequency,   gain run at code 8. Failure notes 14 and 15.
        0.07 dB wide                                        IF into its own load, at five codes
16      The top trim step keeps 0.003 dB under    moderate  None: a smaller top segment shortens the upper      Row trim_step on the model bench at every corner, and
        0.3 dB at ff_hot on transistors, about              span, which is already short at ss_cold. The        the recorded sweeps in runs/trim_sweep_*.txt beside the
        the model's own error                               model's step error is stated in the datasheet       model's table in the datasheet.
17      A tail gate servo in a block run can      serious   Servo clamped to the rails, started from the last   tests/test_model.py (a run whose pins still carry
        settle at a false point (151 V at                   code's gate and run twice; a run whose pins carry   current fails).
        ff_hot, code 14)                                    more than 0.1% of the load current fails
======  ========================================  ========  ==================================================  ==========================================================

7. Review of the landed design
==============================

The landed design was run again from a clean clone, the crossings record and
the model's stored parameters were read, every analog netlist was read
device by device, and a two-tone transient was run on transistors at tt,
code 8. Six findings followed. The locked rows cm_noise, loop_pm, buffer_pm,
wake and gain_mid now also run at 1.62, 1.8 and 1.98 V at every corner. The
table below gives each finding with the test or run that covers it.

======  ========================================  ========  ==================================================  ==========================================================
Number  Failing case                              Severity  Fix                                                 Test or run
======  ========================================  ========  ==================================================  ==========================================================
18      The amplifier's output-side device has    serious   Tail widened at L 0.5 to lower TG, the amplifier    Rows cm_noise and loop_pm at 1.62, 1.8 and 1.98 V at
        94 mV of Vsd at ff, 1.62 V, 85 C, code              at 250 uA, RS at 2.5 kohm against the lower held    every corner; the loop bench's out_vsd_v, bounded at
        15, and the loop gain falls to 22.5 dB              noise of the wider tail, and a nulling resistor     0.2 V by the design's own row erramp_headroom. Failure
                                                            in series with C_TG                                 notes 18 to 20 and 22.
19      The upper span's shortfall at ss is       serious   Tail Vds given to the switches by 80 mV lower gate  Fourth recorded attempt (failure notes 21 and 22),
        switching loss at code 15 (137 mV of                biases, RF pair at 300/0.2 in moderate inversion,   make trim-sweep, row trim_span_up.
        switch Vds at the LO peak)                          string retapered to 0.290 dB steps
20      The largest trim step keeps 0.001 dB      serious   String aimed at 0.290 dB at the steepest corner;    Row trim_step; make trim-mismatch at tt and ff_hot over
        under 0.3 dB at ff_hot                              20 mismatch samples at tt and at ff_hot             20 samples, recorded in runs/.
21      C_TG is most of the macro's device area   serious   216 pF kept, since half of it leaves under 25       Rows loop_pm, buffer_pm, wake and cm_noise, the wake
                                                            degrees; inverted lvt NMOS gates under stacked      bench's dip, scripts/device_area.py, the drawn
                                                            MIM pairs, behind the 27 ohm nulling resistor       amplifier's area, failure notes 23 to 25 and 38. The
                                                                                                                plan's area budget is on the pending list.
22      The model's IIP3 is the pin amplitude's   moderate  IIP3 stated as power available from the 100 ohm     Row iip3 (stretch); make two-tone, recorded in
        power, 5.4 dB above the available power,            source, with a dynamic factor from a two-tone run   runs/two_tone_tt.txt; tests/test_two_tone.py. Failure
        and 0.8 dB high against a two-tone run              of the core among the model's block runs            note 17.
23      The core's own row keeps 0.09 dB at       moderate  RF pair at lower inversion for more gm per          Row core_gain. The plan's 8.3 dB is not met (see
        ff_hot                                              milliampere                                         section 8).
======  ========================================  ========  ==================================================  ==========================================================

8. Results against the third review
===================================

The figures below come from the runs on the extracted core named with them,
at the commit that the README names for its results.

* Finding 18. The tail is 400/0.5 in 40 fingers, the amplifier runs at
  250 uA, its mirror at 450/1, and RS is 2.5 kohm. The output-side device
  keeps 0.226 V at ff_hot, code 15, 85 C, 1.62 V, where the loop gain at
  10 kHz is 46 dB. A wider tail lowers TG further, but its lower flicker
  noise lowers the held noise that the ratio is taken against (failure note
  22), so the width is set where both rows hold. The noise ratio is
  20.26 dB at worst (ff_hot, code 0, 85 C, 1.62 V). The margin, 59.7
  degrees at worst with the former MIM compensation, is 63.1 degrees with
  that of finding 21 (ss_cold, code 15, -40 C, 1.98 V). The crossings
  record (make crossings) meets every short-bench row.
* Finding 19. The switches keep at least 270 mV of Vds at the LO peak at
  code 15 at every corner, and the gm/Id factor from code 8 to 15 is the
  same within 0.1% at tt, ss and ff. The switching factor no longer limits
  the span. The upper span is 2.002, 2.028 and 1.974 dB at tt, ss_cold and
  ff_hot (make trim-sweep), and the row stays pending at ff_hot after its
  fourth attempt. The IF load factor still falls 0.5% more from code 8 to
  15 at ff than at ss.
* Finding 20. The model's largest step is 0.290, 0.291 and 0.289 dB at tt,
  ss_cold and ff_hot, under the plan's 0.292 dB, which the design's own row
  trim_step_budget now holds. Over 20 fixed-seed samples on the core
  schematic (make trim-mismatch) the largest step is 0.301 dB at tt and
  0.290 dB at ff_hot. Three samples at tt reach 0.3 dB at the top step,
  where the schematic core steps 0.297 dB without mismatch and the
  extracted core 0.291 dB, and they are on the pending list.
* Finding 21. C_TG stays at 216 pF. Halved behind a larger nulling
  resistor it leaves 9 to 24 degrees at code 15, -40 C, 1.98 V, because the
  VSP and mirror poles sit beside the 20 MHz crossing (failure note 23). A
  Miller capacitor from TG to CMS met the margin with 30 pF but dipped the
  common mode 110 to 160 mV at wake-up (failure note 24). Each of the eight
  columns is now 440/4 of inverted lvt NMOS gate (12.4 to 13.9 pF) under a
  stacked m3_1 and m3_2 pair (14.5 pF), whose plates also cover the
  amplifier's pair, tail and mirror. scripts/device_area.py reads the
  amplifier and shift as 0.139 mm2 of device area before (0.108 mm2 of it
  MIM) and 0.045 mm2 after, with the 0.029 mm2 of each MIM layer over the
  amplifier's own 0.032 mm2. The plan's 0.03 mm2 aim is not met, because the
  input pair and the shift's sinks alone hold 0.027 mm2 of gate that the
  noise ratio needs. The margin is 63.1 degrees at worst, the wake time
  0.61 us, the dip 44 mV and the noise ratio 20.26 dB. Drawn, with the MIM
  plates over the devices, the amplifier takes 0.0796 mm2 of bounding box
  and the shift 0.0309 mm2, 0.111 mm2 in all, for 0.046 mm2 of device area.
  The drawn amplifier's mirror node first raised the dip to 89 mV (failure
  note 38). With the pair redrawn, a PBIAS wake boost and two mirror
  keepers, the CI run of commit d573b92 gives a margin of 60.1 degrees, a
  wake time of 0.60 us, a dip of 18 mV and a noise ratio of 20.22 dB, all
  on the extracted core and loop.
* Finding 22. The model gives -9.3 dBm at tt as power available from the
  100 ohm source, against -9.4 dBm from the recorded two-tone run (IM3 slope
  2.95, P1dB -18.5 dBm).
* Finding 23. core_gain is 8.08 dB at ff_hot. The RF pair at 300/0.2 adds
  about 0.7 dB there, but RS at 2.5 kohm loads the core alone by about as
  much, so the plan's 8.3 dB is not met and is on the pending list.
