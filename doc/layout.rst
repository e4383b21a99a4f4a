.. ----------------------------------------------------------------------------
.. layout.rst  Drawn Gilbert core: floorplan, matching and checks
.. ----------------------------------------------------------------------------

===================
easmix_core layout
===================

1. Floorplan
============

easmix_core is drawn by ``layout/easmix_core.tcl`` from the kit's Magic
device generators, and ``make layout`` writes it to
``build/gds/easmix_core.gds``. The cell is 89.9 um wide and 88.8 um tall. The
tail lies at the bottom. Above it are the two rows of the RF pair, the two
rows of the LO quad, the sense strips RS and the load strips RL, and the VDD
rail runs along the top edge. Every device size is set in one block at the
head of the script, so a new schematic size is one edit there.

All fingers run vertically, 10 um long in the tail (one row of 40) and 5 um
long in the RF pair and the quad. Metal 2 straps run along each row
over the fingers, and vertical metal 3 lines join the rows beside the arrays.
The nets of the P side (IFP, XP, LOGP, RFGP) leave every row to the left, and
those of the N side to the right, on lines placed as mirror images about the
centre line. The tail's drain node S reaches metal 3 on both sides.

A p-tap guard ring on metal 1 encloses the devices, and three tap strips
cross the core between the tail, the RF pair, the quad and the resistors, so
that every n-diffusion lies within 15 um of a tap. VSS is the only net that
taps the substrate. The VSS rail on metal 2 lies over the bottom side of the
ring.

.. figure:: easmix_core_layout.png
   :width: 100%

   easmix_core as drawn by ``make layout`` (``layout/easmix_core.tcl``),
   pictured by ``$PYTHON_EXE scripts/plot_layout.py
   build/gds/easmix_core.gds doc/easmix_core_layout.png``. Diffusion is
   green, poly red, metal 1 blue, metal 2 magenta and metal 3 cyan. From the
   bottom: VSS rail, tail, RF pair, LO quad, RS, RL and VDD rail.

2. Matching
===========

Each switch of the quad is split into four units of four fingers, placed in
two rows in common centroid as the table below gives. XSWA and XSWD drain
to IFP, XSWB and XSWC to IFN, and XSWA and XSWC take LOGP. Each IF rail and
each LO phase therefore has its centroid at the centre of the array.

=====  ==========================
Row    Units, left to right
=====  ==========================
Upper  B A A B D C C D
Lower  A B B A C D D C
=====  ==========================

The RF pair is split into units of four fingers, fifteen a device, and
interdigitated: XRFP and XRFN alternate along each row, and the upper row
starts with XRFN. RL and RS are four strips each, drawn by one generator call
at the schematic's width and length (2.85 um by 4.8 um and 1.41 um by
10.1 um), with the outer two strips as dummies. Every row of the RF pair
and the quad ends in a two-finger dummy at each side. Dummies have gate,
source and drain shorted to VSS, so LVS drops them.

The capacitance of the RF-pair drains XP and XN costs conversion gain at
2.4 GHz, about 0.0035 dB a femtofarad at ff_hot. Two measures hold it down:

* each drain has metal 1 only under its own strap, at one end of its fingers,
  and each source only in the middle
* the quad's units take their drains (the IF nodes) on the outer columns, so
  no unit end adds junction to XP or XN

The extraction gives 74 fF of wiring a node. The first drawing had 115 fF,
and the pair at 200/0.3 had 57 fF with its gates contacted only at the end
away from the drain strap. At l=0.2 the kit's generator alternates the gate
contacts between the two ends, so each unit now has a gate bar at its drain
end as well (8 fF from XP to RFGP in the extraction), and the pair's
300 um add drain junction. The gain that the lower inversion gives
outweighs both.

3. Ports
========

Every port is labelled on metal in the top cell, as the table below gives.
Places are given from the centre line of the cell.

====  =======  ======  ===============================================
Port  Layer    Width   Place
====  =======  ======  ===============================================
VDD   metal 2  3 um    rail along the top edge
VSS   metal 2  3 um    rail along the bottom edge, over the guard ring
IFP   metal 3  2.4 um  line 36.2 um left, top edge
IFN   metal 3  2.4 um  line 36.2 um right, top edge
LOGP  metal 3  1 um    line 38.9 um left, bottom edge
LOGN  metal 3  1 um    line 38.9 um right, bottom edge
RFGP  metal 3  1 um    line 40.9 um left, bottom edge
RFGN  metal 3  1 um    line 40.9 um right, bottom edge
TG    metal 3  1 um    centre line, bottom edge
CMS   metal 2  1.1 um  left edge, level with the bottom of RS
====  =======  ======  ===============================================

The tail's source and drain straps are 2 um wide on metal 2, and S runs on
2 um metal 3 lines, for tail currents up to 2.5 mA.

4. Checks and results
=====================

``signoff run signoff/easmix_core.toml`` runs Magic and KLayout DRC, netgen
LVS, the capacitance extraction and the core bench on the extracted netlist.
The bench ``benches/core.sp`` feeds the core through the schematic of
easmix_input, with VB_RF and VB_LO from the schematic of easmix_bias, the LO
and RF sources and IF loads of ``benches/drive.spice``, the tail set to
1.6 mA by a diode copy of the tail, and CMS loaded by easmix_shift. The gain
is taken by ``easmix.post`` as for the gain bench.

The table below gives the results of the CI sign-off run of commit b423736
on a clean clone.

==========================  ========  ========  ========
Check                       tt        ss_cold   ff_hot
==========================  ========  ========  ========
DRC (Magic and KLayout)     no error
LVS (netgen)                match
Gain, extracted, >= 8 dB    10.47 dB  12.66 dB  8.08 dB
==========================  ========  ========  ========

The bench holds the tail at 1.6 mA in every corner, so at ff_hot the low RL
leaves Vd at about 0.45 V instead of the 0.6 V that the loop would set. The
RF pair in moderate inversion adds about 0.7 dB there against the former
pair at 200/0.3, and RS at 2.5 kohm, which the loop's noise needs, takes
about as much back by loading the outputs. The row keeps 0.08 dB at ff_hot,
short of the plan's 8.3 dB.

The planted fault ``tests/faults/crossed_quad_drain.patch`` straps the drains
of one XSWA unit to IFN. LVS then finds an extra switch between LOGP, XP and
IFN, and the faults check of the run reports it caught.
