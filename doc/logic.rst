.. ----------------------------------------------------------------------------
.. logic.rst  Trim logic: testbench, reset test and flow
.. ----------------------------------------------------------------------------

==================
easmix_trim logic
==================

1. Design
=========

easmix_trim (``rtl/easmix_trim.sv``) decodes the gain code TRIM into a
one-hot select bus for the DAC and buffers the enable for the analog blocks.
SEL[k] is high for code k while EN is high. While EN is low every SEL line
and ENA are a known 0 and ENB is a known 1, whatever TRIM holds, because the
decode is gated by EN ahead of the code compare. The block is combinational.
Its ports are listed in the table below.

=========  =========  ==========================================
Port       Direction  Function
=========  =========  ==========================================
EN         input      Mixer enable, high for operation
TRIM[3:0]  input      Gain code, 0 to 15
SEL[15:0]  output     One-hot code select, all low while EN is low
ENA        output     EN, buffered
ENB        output     EN, inverted
=========  =========  ==========================================

The transistor benches use the Yosys netlist from ``syn/easmix_trim.ys``. The
place-and-route run of section 4 synthesises the RTL again inside the stock
flow and serves only for timing and routing figures.

2. Testbench
============

``tb/easmix_trim_tb.sv`` runs in Verilator and compares every output with a
decoder model of its own after each input change. The stimulus is applied in
the four groups below, 1280 checks in all.

==========================================================  ======
Group                                                       Checks
==========================================================  ======
Every code with EN high and EN low                              32
EN rising and falling at every code                             48
Every TRIM change with EN low, then EN rising on that code     720
Every TRIM change with EN high                                 480
==========================================================  ======

The testbench prints ``checks`` and ``failures`` and a line for each
failed check.

3. Reset test
=============

``tb/easmix_trim_reset.sv`` runs in Icarus. It drives EN and TRIM unknown,
then takes EN low with TRIM still unknown, and then holds EN low with a single
unknown TRIM bit against the other bits all low and all high. After each of
these nine steps it counts every output that is not at its disabled level,
a known 0 on SEL and ENA and a known 1 on ENB, which gives 162 outputs
looked at. Icarus 13 reads the SystemVerilog RTL as it stands.

The test runs twice, on the RTL and on the gate netlist
``build/synth/easmix_trim.v``. The gate run takes the kit's functional
sky130_fd_sc_hd models (``-DFUNCTIONAL -DUNIT_DELAY=#1``), so that an unknown
passes through the cells' own primitives. The netlist is brought up to date
with ``make build/synth/easmix_trim.json`` first, since a stale one would
test another design. The bench figure ``unknown_outputs`` is the sum of both
runs.

4. Flow
=======

``flow/config.mk`` runs the stock OpenROAD flow scripts on easmix_trim from
synthesis to the final database, with ``flow/constraint.sdc``. The settings
are given in the table below.

============================  =============================================
Setting                       Value
============================  =============================================
Platform                      sky130hd
Clock                         virtual, 20 ns
Input and output delay        6 ns (30% of the period), all ports
Input driver                  sky130_fd_sc_hd__buf_2
Output load                   50 fF
Derate                        0.95 early, 1.05 late, cells and nets
Slow corner                   sky130_fd_sc_hd__ss_100C_1v60
Fast corner                   sky130_fd_sc_hd__ff_n40C_1v95
Setup and hold repair margin  0.1 ns
Die                           36 um by 38 um
Core                          30.36 um by 32.64 um, 39% utilised
============================  =============================================

The output load is that of ENA, which also drives the 40 um gate of the DAC
foot switch, and is given to every output. A smaller core stops the power
grid generator, because the platform's first met4 strap lies 13.6 um inside
the core.

``easmix/flow.py`` runs the flow afresh in ``build/flow`` (under signoff, in
the bench's run folder) and then opens ``6_final.odb`` once for each corner
with only that corner's Liberty, the committed SDC and the final SPEF
(``flow/report.tcl``). It prints the worst
setup and hold slack over both corners and the sum of the detailed router's
DRC entries (``5_route_drc.rpt``) and the nets that ``check_antennas`` flags
on the final design.

5. Results
==========

The bench figures below come from ``signoff sim signoff/easmix.toml logic``
and ``... flow``, which ``make logic`` and ``make flow`` also run. Both
benches have no process corner and are run at tt.

===================  ==========  ===============
Figure               Value       Row
===================  ==========  ===============
failures             0 of 1280   logic_bench
unknown_outputs      0 of 324    logic_reset
setup_slack_ns       5.10        flow_setup
hold_slack_ns        12.50       flow_hold
violations           0           flow_violations
===================  ==========  ===============

The worst setup path runs from TRIM[0] to SEL[6] at the slow corner, and
the worst hold slack is at the fast corner. The logic bench takes about
20 s, most of it compiling the Verilator model, and the flow bench 1.5 to
2.5 minutes on two cores.

6. Planted fault
================

``tests/faults/lost_enable_gating.patch`` drops EN from the decode, so SEL
follows TRIM while EN is low. Applied to a copy of the project, it gives the
results in the table below, and the unchanged copy gives 0 for both.

===================  ==================================
Figure               Patched copy
===================  ==================================
failures             528 of 1280
unknown_outputs      64 (32 on the RTL, 32 on the gates)
===================  ==================================
