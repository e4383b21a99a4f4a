.. ----------------------------------------------------------------------------
.. datasheet.rst  easmix mixer macro datasheet
.. ----------------------------------------------------------------------------

=========================================================
easmix: 2.4 GHz double-balanced mixer with trimmed gain
=========================================================

1. Description
==============

easmix is a double-balanced active mixer hard macro for the low-IF receiver
of a duty-cycled wireless microcontroller, in SKY130 with 1.8 V devices. A
Gilbert cell converts the 2.4 GHz band to a low IF. Its IF common mode is held
by feedback to the tail gate: a resistive sense averages the outputs, a
source follower shifts the average down to a PMOS-input five-transistor
amplifier, and the amplifier drives the tail. Within the loop's bandwidth
the feedback also removes most of the tail's flicker noise from the output
common mode. A 4-bit resistor-string DAC sets the common-mode target. With
the output common mode held at VDD - Vd, each branch carries Vd/RL, so the
target sets the tail current and the conversion gain, which a production
trim brings to 11 dB within 1 dB. The macro wakes within 2 us of EN rising
and draws a few nA when off.

The block diagram below shows the signal path and the loop.

.. code-block:: text

            VDD ─┬──────────────┬─ VDD
                 RL             RL                   easmix_dac ─ VREF ─┐
   IFP ──────────┼──┐       ┌───┼────────── IFN      (tapered string,   │
                 │  RS     RS   │                      16 taps)         │
              ┌──┴──┐ └CMS┘ ┌───┴─┐                                     │
  LOP/LON ────┤quad ├───────┤quad ├──  CMS ─► easmix_shift ◄────────────┘
              └──┬──┘       └──┬──┘              │VSP    │VRP
  RFP/RFN ──── RF pair ────────┘                 ▼       ▼
                 │                        easmix_erramp (PMOS-input 5T)
                tail ◄───────── TG ──────────────┘
                 │
  EN, TRIM[3:0] ─► easmix_trim ─► SEL[15:0], ENA, ENB
  IREF ─► easmix_bias ─► NBIAS, PBIAS, VB_RF, VB_LO, TGP, WAKE

The macro is made of the blocks in the table below. Each analog block is a
SPICE subcircuit in ``spice/``, the core, the error amplifier, the shift and
the DAC are drawn in Magic, and the logic is SystemVerilog synthesised to
sky130_fd_sc_hd cells.

=============  ===========================================================
Block          Contents
=============  ===========================================================
easmix_core    Tail, RF pair, LO quad, load resistors RL, sense resistors RS
easmix_input   MIM coupling capacitors and bias resistors for RF and LO
easmix_bias    IREF mirror with series switch, gate biases, TGP preset
               driver, WAKE pulse and wake boosts
easmix_shift   Matched NMOS source followers for the sensed and reference
               levels
easmix_erramp  PMOS-input five-transistor amplifier with mirror keepers,
               compensation of inverted lvt NMOS gates under stacked MIM
               plates behind nulling resistors, TG clamp and preset switch
easmix_dac     Tapered res_high_po string, foot switch, low-threshold tap
               switches
easmix_trim    One-hot decoder and enable buffers
=============  ===========================================================

2. Pins
=======

The macro has the pins below. Digital pins are 1.8 V CMOS from the same
supply.

=============  =========  ====================================================
Pin            Direction  Function
=============  =========  ====================================================
VDD, VSS       supply     1.62 to 1.98 V
RFP, RFN       input      RF, 2.4 GHz band, AC-coupled on chip
LOP, LON       input      LO, differential sine, AC-coupled on chip
IFP, IFN       output     IF, each loaded by 0.5 pF
IREF           input      Bias reference, 10 uA into the pin
EN             input      1 operates, 0 powers down
TRIM[3:0]      input      Gain code, 0 lowest gain, 8 mid, 15 highest
=============  =========  ====================================================

3. Operating conditions
=======================

Every figure of section 4 holds over the conditions in the table below. The
test conditions are those of the benches in ``benches/``, which drive the
pins as a receiver would.

=====================  ====================================================
Condition              Value
=====================  ====================================================
Supply                 1.62 to 1.98 V
Temperature            -40 to 85 C
Process corners        tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C,
                       resistors and capacitors high), ff_hot (ff, 1.98 V,
                       85 C, low); the loop, noise, wake, TGP driver and
                       gain rows also run at 1.62, 1.8 and 1.98 V in each
LO                     2.4 GHz sine, 0.5 V peak a side from 50 ohm a side
RF                     2.43 GHz, 100 ohm differential source, 10.8 mV peak
                       differential at the pins in gain runs
IF load                0.5 pF on each output, IF at 30 MHz in gain runs
IREF                   10 uA from a PMOS mirror output on VDD
EN, TRIM               through sky130_fd_sc_hd__buf_2 cells, 100 ps edges
=====================  ====================================================

4. Electrical characteristics
=============================

The table below lists every row of the specification with its limit, its
worst value over every corner, temperature, code and sample that the row
names, and where that worst value occurs. Every figure comes from the CI
sign-off run of commit d573b92 on a clean clone (``signoff run`` of every
configuration in ``signoff/``), which ``doc/characteristics.rst`` names and
``make datasheet-table`` writes from that run's values. The mixer's sign-off
reads SIGNOFF OPEN, because the upper trim span at ff_hot is 0.025 dB short
and stays on the pending list. The configurations of the four drawn blocks
read SIGNOFF PASS. The last two mixer rows of the table are the design's
own, beside the specification's: the headroom of the error amplifier's
output device and the string's step budget. The rows after them are the
drawn blocks' own, each on its block alone (section 9).

Rows marked at 1.8 V and 27 C run each process corner there. The source
column says where a figure comes from. "Extracted core and loop" means a
transistor run of the whole mixer with the Gilbert core, the error
amplifier, the shift and the DAC from their extracted layouts (Magic,
capacitance only), and the bias block, the input network and the logic
from their schematics, the first two with estimated wire loads. "Extracted
core", "extracted amplifier", "extracted shift" and "extracted DAC" mean a
run of that block alone from its extracted layout. "Model" means the Python
model of section 7, whose parameters come from block runs made in the same
run at the same corner. The logic rows come from the testbench and reset
test of the RTL and gates, and from the routed gates of the flow.

.. include:: characteristics.rst

The noise figures are estimates from .noise with the LO held at balance,
because ngspice has no periodic noise analysis. IIP3 is a stretch row and
gates nothing. It is the model's intercept (section 7), stated as the power
available from the 100 ohm differential source.

The intercept and the 1 dB compression point of the whole mixer on
transistors are recorded by ``make two-tone`` in ``runs/two_tone_tt.txt``,
with the extracted core at tt, code 8, 1.8 V and 27 C, before the loop
blocks were drawn. That run was not repeated with them. The intercept comes
from two tones at 2.43 and 2.44 GHz at -40 and -30 dBm each, the compression
point from one tone at eleven levels from -40 to -3 dBm. Every tone is read
by a DFT over 100 ns after 60 ns of settling, and every level is the power
available from the source. The table below gives the worse of the two
third-order products at each figure.

=========================  ==========  ======
Figure                     Value       Unit
=========================  ==========  ======
IIP3                       -9.4        dBm
Third-order slope          2.95        dB/dB
Input 1 dB compression     -18.5       dBm
=========================  ==========  ======

The plots below show the main curves. Each one is made by a committed
script from a named run (``make plots``). The gain against code comes from
the recorded trim sweeps of ``runs/``, made with the extracted core before
the loop blocks were drawn, and the other plots from runs with the core and
loop extracted.

.. figure:: gain_vs_code.png
   :width: 80%

   Conversion gain against trim code at 1.8 V and 27 C in each process
   corner, from the 16-code sweeps of ``make trim-sweep`` recorded in
   ``runs/``, with the 10 to 12 dB window.

.. figure:: cm_noise.png
   :width: 80%

   Output common-mode noise against frequency at tt, codes 0 and 15, with the
   loop closed and with the tail gate held at its operating point, from the
   noise_sweep bench of ``extra/easmix_extra.toml`` (.noise, LO at balance).

.. figure:: loop_gain.png
   :width: 80%

   Loop gain and phase of the common-mode loop at ss_cold, 1.98 V, code 15,
   -40 C, 60.3 degrees of margin, within 0.3 degrees of the worst case of
   the sign-off run (tt at the same supply, code and temperature), from the
   loop bench's Tian probe (``make plots``, extracted core and loop).

.. figure:: wake.png
   :width: 80%

   Wake-up from EN rising at ff_hot, 1.8 V, code 15, the slowest case,
   and at tt, 1.8 V, code 0, from the wake bench (``make plots``, extracted
   core and loop).

5. Power-down and wake-up
=========================

With EN low, ENA is low and ENB high. The bias block opens IREF with a
series switch, so the external reference falls out of compliance and no
current flows into the pin, and it clamps NBIAS, VB_RF and VB_LO to VSS and
PBIAS to VDD. The error amplifier clamps TG to VSS, so the tail is off, and
the DAC's foot switch opens the string. The decoder drives every SEL line low
whatever TRIM holds.

When EN rises, the bias block raises WAKE for about 0.3 us from an RC delay.
While WAKE is high, TG is driven to the gate voltage of a tail replica fed at
the code-8 current, so the loop only has to settle the code's offset from
that current. NBIAS is fed from a mirror of IREF scaled up by four during the
same time, so that the followers are biased before WAKE ends, and PBIAS gets
a boost of its own, so that the error amplifier is biased too. Two matched
keepers of about 5 uA hold the amplifier's mirror on while the loop slews TG
after WAKE, so the common mode undershoots its final value by at most 18 mV
at each corner's own temperature (worst at ss_cold, code 15, 1.98 V),
against the plan's 50 mV. With tt or ff devices at -40 C and 1.98 V it
undershoots by more, a case that the wake runs do not cover. The wake time is
counted from EN to the IF common mode staying within 10 mV of its final
value. The wake bench holds the LO at balance to keep its time step long. A
recorded run with the LO running at tt (``make wake-lo``, ``runs/``), made
before the loop blocks were drawn and not repeated since, settles in 0.55 us
at code 0 and 0.60 us at code 15 once the LO ripple is averaged over five
LO periods.

6. Trim procedure
=================

The gain is trimmed once in production. A tone is applied at the RF pins,
the IF amplitude is read at each code visited, and the code whose gain is
nearest 11 dB is kept. The search (``easmix/trim.py``) starts at code 8,
halves the range toward the lowest code at or above 11 dB in four
measurements, and then compares that code with the one below it. The gain
rises with the code, by steps of 0.26 to 0.30 dB, so the kept code lies
within half a step of 11 dB wherever the process puts code 8 inside the
trim's span.

The search is proved on the model at tt, ss_cold and ff_hot by the unit
tests, from parameter sets that the model bench wrote (``make
model-cases``, ``tests/cases/``). The trim bench runs the same search on
transistors in one ngspice session at every corner, and ``make
trim-compare`` records the codes and gains of both at the slow and fast
corners side by side in ``runs/trim_compare.txt``. The table below gives
that record.

=========  ==========  =========  ===============  ==============
Corner     Model code  Model dB   Transistor code  Transistor dB
=========  ==========  =========  ===============  ==============
ss_cold    7           10.994     7                11.014
ff_hot     9           10.938     9                10.927
=========  ==========  =========  ===============  ==============

The model and the transistors land on the same code at both corners, and
their gains there differ by at most 0.02 dB.

7. Model
========

The model (``easmix/model.py``) takes every parameter from block runs that
the model bench makes at the same corner (``easmix/blocks.py``), and types
in none. The conversion gain at code k is

   Av = (2/pi) ksw (gm/Id) Vd

where Vd is the load drop that the loop holds (VDD less the DAC tap),
Id = Vd/RL the branch current and gm the RF pair's transconductance with
the quad switched fully. ksw gathers every loss against ideal square-wave
switching into RL. It is the product of the quasi-static switching factor,
the RF coupling divider, the IF load (RL, RS, the quad's output conductance
averaged over the LO cycle and the capacitance at 30 MHz) and a dynamic
factor. The block runs behind these terms are listed below.

========================  ==================================================
Block run                 Gives
========================  ==================================================
Bias and DAC              The DAC tap at all 16 codes, VB_RF, VB_LO
Core alone, 16 codes      RL, the tail and RF pair gm at the code's
                          current, the quad's IF current and output
                          conductance against the LO gate voltage, the RF
                          pair's large-signal curve at code 8
Core behind its input     Conversion at 2.4 GHz into its own IF load, with
network                   the gates driven from 50 ohm through the coupling
                          networks, at codes 0, 8, 12, 14 and 15
Core behind its input     The IF fundamentals and third-order products of
network, two tones        two tones at 2.43 and 2.44 GHz, -30 dBm each, at
                          code 8
Loop opened at TG,        RF and LO dividers from the pins and from the
codes 0 and 15            source EMF, IF admittance, the loop's stages from
                          TG to the amplifier output, and the open-loop
                          noise of every device at 10 kHz
========================  ==================================================

The tail gate of the core runs is set by a servo that draws no current at
the IF pins with the pins held at the code's target, as the loop does. The
dynamic factor is the conversion of the 2.4 GHz run against the quasi-static
one, fitted in Vd between the five codes where it is measured. It holds the
RF current that the quad's source capacitance takes while the quad switches,
the IF ripple at the LO harmonics, and the coupling networks at full swing.

The loop gain is the product of the measured stages, T = -(plant)
(follower) (amplifier), and the model prints its phase margin beside that
of its pole list T0/prod(1 + jf/fi), with T0 = gm_tail (RL/2) a_f A_ea. The
flicker budget divides the plant's own noise by 1 + T and refers each loop
path's noise to the amplifier input, from where it reaches the output one for
one over the follower gain.

IIP3 is stated as the power available from the 100 ohm differential source.
It starts from the odd part of the RF pair's large-signal curve at code 8,
referred to the source EMF through the RF divider. The quad's switching adds
odd-order terms that this dc curve misses, so the intercept takes a dynamic
factor from the two-tone run, the run's intercept against the cubic's. At the
corner of the run the model's intercept is therefore the core's own two-tone
intercept. The trim search on the model scales the pair's compression by the
same factor.

The model's figures at 1.8 V and 27 C in each process corner are compared
below with the transistors. They come from the runs of ``make
model-cases``, whose parameters are the committed ``tests/cases/model_*.json``.
The transistor gain at code 8 is the model bench's own gain run, over one IF
cycle after the gain bench's settling. The transistor steps and spans are the
16-code sweeps of ``make trim-sweep`` in ``runs/``. Both use the extracted
core.

=============================  =========  =========  =========
Figure                         tt         ss_cold    ff_hot
=============================  =========  =========  =========
Gain at code 8, model (dB)     11.019     11.281     10.674
Gain at code 8, transistors    11.011     11.289     10.650
Largest step, model (dB)       0.290      0.291      0.289
Largest step, transistors      0.291      0.291      0.290
Span down, model (dB)          2.146      2.198      2.087
Span down, transistors         2.150      2.202      2.090
Span up, model (dB)            1.998      2.021      1.973
Span up, transistors           2.002      2.028      1.974
Trim code on the model         8          7          9
IIP3, model (dBm)              -9.3       -9.4       -9.0
IIP3, transistors (dBm)        -9.4
=============================  =========  =========  =========

The model follows the transistors within 0.03 dB in gain at code 8 and
within 0.007 dB in every span. Its largest step lies within 0.001 dB of the
recorded sweeps and under the string's budget of 0.292 dB at every corner,
which leaves 0.008 dB to the row trim_step for the mismatch of the string.

At tt, 1.8 V and 27 C the model's loop and flicker budget agree with the
loop and noise benches of the sign-off run, as the table below shows. The
model's pole list alone reads the margin 4 to 6 degrees high, because it
has no pole beyond the amplifier's output, follower and plant poles.

=====================================  ==========  ==========
Figure at tt, 1.8 V, 27 C              Code 0      Code 15
=====================================  ==========  ==========
Loop phase margin, model (deg)         75.1        67.4
Loop phase margin, pole list (deg)     78.7        73.4
Loop phase margin, loop bench (deg)    75.2        67.6
Noise reduction, model (dB)            23.1        27.0
Noise reduction, noise bench (dB)      23.0        26.7
=====================================  ==========  ==========

8. Trim logic
=============

easmix_trim decodes TRIM into a one-hot SEL and buffers EN into ENA and ENB.
Its testbench, reset test and flow are described in the document easmix_trim
logic, sections 2 to 5. The gate netlist that Yosys writes is simulated as
transistors in every bench of the mixer.

9. Layout
=========

Four blocks are drawn, each by one Magic Tcl script in ``layout/`` from the
kit's device generators: the Gilbert core, the error amplifier with its
compensation, the shift and the DAC. Each passes Magic and KLayout DRC and
netgen LVS in an analog configuration of its own, which also runs one short
bench on the extracted block and prints the block's area, its bounding box.
Every transistor row of both macros simulates these four blocks from their
extraction (Magic, capacitance only), with each block's parallel fingers
merged into one device, as the schematic writes them. The document easmix
layout describes the floorplans, the matching and the checks.

The table below gives each drawn block's size and area as its configuration
printed them in the CI run of commit d573b92.

=============  ================  ===========
Block          Size              Area
=============  ================  ===========
easmix_core    89.9 x 88.8 um    7,980.5 um2
easmix_erramp  338.5 x 235.2 um  79,625 um2
easmix_shift   268.5 x 115.1 um  30,904 um2
easmix_dac     874.2 x 36.0 um   31,470 um2
=============  ================  ===========

The bias block, the input networks and the trim logic are not drawn yet. The
macro's area is therefore given below as the sum of the drawn blocks'
bounding boxes, with an estimate for each block not drawn. An estimate takes
the block's device area (``scripts/device_area.py``) times the ratio of
bounding box to device area of the drawn block most like it: 6.1 for the
bias block, as for the DAC's small devices and resistors, and 1.5 for the
input network's MIM plates. The logic's figure is the die of its own flow
run. Neither sum holds the top level's routing or spacing.

==============  ===========  ===================================  ===========  ============
Block           Area         Source                               In easmix    In easmix_iq
==============  ===========  ===================================  ===========  ============
easmix_core     7,980.5 um2  drawn                                1            2
easmix_erramp   79,625 um2   drawn                                1            2
easmix_shift    30,904 um2   drawn                                1            2
easmix_dac      31,470 um2   drawn                                1            1
Drawn blocks                                                      149,980 um2  268,489 um2
easmix_bias     16,400 um2   estimated from 2,690 um2 of devices  1
easmix_bias_iq  19,300 um2   estimated from 3,168 um2 of devices               1
easmix_input    6,000 um2    estimated from 4,007 um2 of devices  1            2
easmix_trim     1,368 um2    die of its flow run, 36 x 38 um      1            1
All blocks                                                        173,748 um2  301,157 um2
==============  ===========  ===================================  ===========  ============

The drawn amplifier and shift take 0.111 mm2 between them, over the plan's
0.045 mm2 ceiling for the loop, for 0.046 mm2 of device area. The input
pair, the mirror, the gate capacitors and the sinks are drawn as rows of
5 um fingers, whose straps, channel lines, dummies and taps take more room
than their gates, and this item stays on the pending list.

.. figure:: easmix_core_layout.png
   :width: 60%

   easmix_core as drawn by ``make layout``.

.. figure:: easmix_erramp_layout.png
   :width: 80%

   easmix_erramp as drawn by ``make layout``, with the MIM layers hidden.

10. Quadrature pair
===================

easmix_iq is a second macro for receivers that need I and Q. It is built
from the same blocks as easmix. Each channel has its own input network,
core, shift and error amplifier, so each holds its own IF common mode. The
trim logic, the DAC and the bias block are shared, so one trim code sets
both channels and their gains track. The shared bias block, easmix_bias_iq,
is easmix_bias with its wake boosts and TGP driver sized for the two
channels' sink gates, coupling networks and compensation. Both channels
simulate the extracted core, amplifier and shift, and the shared DAC is
extracted too.

The pair has the supply, IREF, EN and TRIM pins of section 2 and the signal
pins below.

=============  =========  ====================================================
Pin            Direction  Function
=============  =========  ====================================================
RFP, RFN       input      RF to both channels, AC-coupled on chip
LOIP, LOIN     input      I channel LO, differential sine
LOQP, LOQN     input      Q channel LO, lagging the I channel's by 90 degrees
IFIP, IFIN     output     I channel IF, each loaded by 0.5 pF
IFQP, IFQN     output     Q channel IF, each loaded by 0.5 pF
=============  =========  ====================================================

With the RF above the LO, the Q channel's IF leads the I channel's by
90 degrees. The I/Q bench drives both LO pairs from 50 ohm a side in exact
quadrature and the RF through the mixer's 100 ohm source, and reads both IF
tones at 30 MHz from one DFT window. The gain imbalance is the difference of
the two gains, the phase error is the IF phase of Q less that of I less
90 degrees, and the image rejection follows from both as
10 log10((1 + 2g cos(phi) + g^2)/(1 - 2g cos(phi) + g^2)), with g the gain
ratio and phi the phase error. The gains are referred to the RF pins, which
see 8.1 mV peak differential from the bench's source EMF, because both input
networks load it. Each channel's loop margin is probed in place while the
other channel runs.

The table below gives every row of the pair's own configuration
(``signoff/easmix_iq.toml``) from the same CI run of commit d573b92, where
it reads SIGNOFF PASS. The planted fault that crosses the Q channel's LO pair
in the top level is caught by the phase error.

.. include:: characteristics_iq.rst

The plot below shows both IF outputs over one IF cycle at tt. The nominal
pair has no mismatch, so its image rejection is set by the DFT alone.

.. figure:: iq_waveforms.png
   :width: 80%

   I and Q IF outputs at tt, code 8, from ``scripts/plot_iq.py`` on the
   gain_iq run of ``make plots`` (extracted core and loop).

