.. ----------------------------------------------------------------------------
.. layout.rst  Drawn blocks: floorplans, matching, checks and area
.. ----------------------------------------------------------------------------

==============
easmix layout
==============

1. Drawn blocks
===============

Four blocks are drawn, each by one Magic Tcl script in ``layout/`` from the
kit's device generators. ``make layout`` runs every script and writes the GDS
files to ``build/gds/``. Each block has an analog configuration of its own,
which runs Magic and KLayout DRC, netgen LVS, the capacitance extraction and
one short bench on the extracted block alone, and prints the block's area
(``CELL.area_um2``, its bounding box). The table below gives the blocks as
the CI run of commit d573b92 on a clean clone printed them.

=============  ============================  ================  ===========  ==============================
Block          Script                        Size              Area         Configuration
=============  ============================  ================  ===========  ==============================
easmix_core    ``layout/easmix_core.tcl``    89.9 x 88.8 um    7,980.5 um2  ``signoff/easmix_core.toml``
easmix_erramp  ``layout/easmix_erramp.tcl``  338.5 x 235.2 um  79,625 um2   ``signoff/easmix_erramp.toml``
easmix_shift   ``layout/easmix_shift.tcl``   268.5 x 115.1 um  30,904 um2   ``signoff/easmix_shift.toml``
easmix_dac     ``layout/easmix_dac.tcl``     874.2 x 36.0 um   31,470 um2   ``signoff/easmix_dac.toml``
=============  ============================  ================  ===========  ==============================

The macro's area is the sum of these boxes, 149,980 um2 (0.150 mm2) for
easmix and 268,489 um2 (0.268 mm2) for easmix_iq, which holds two cores,
two amplifiers and two shifts beside one DAC. The bias block, the input
networks and the trim logic are not drawn yet. The datasheet gives their
estimated areas and the macro's area with them.

2. Extraction in the macros
===========================

Every transistor row of easmix and easmix_iq simulates the four drawn blocks
from their extraction (Magic, capacitance only), and the bias block, the
input networks and the trim logic from their schematics. Magic writes one
device a finger, about 2,600 in the four blocks, which made one gain run
take 335 s against 37 s with the schematics. ``make build`` therefore
writes each block's netlist a second time into ``build/merged/``:
``scripts/merge_fingers.py`` joins the fingers of one model, gate, bulk,
length and finger width whose drains and sources meet the same two nets
into one device with ``nf`` set to their count, as the schematic writes
it, drops the dummies that have all four terminals on one net, and keeps
every extracted capacitor. A merged device that matches exactly one
schematic device takes its name. The macro configurations name these files
as their ``extracted`` netlists, and signoff checks that each matches its
schematic and holds Magic's capacitance. Each block's own configuration
judges Magic's finger-level netlist.

The merge moves little. On the amplifier's own bench the merged netlist
read 39.235 dB and 1.2119 MHz against 39.235 dB and 1.2121 MHz finger by
finger. The mixer's gain at tt, code 8, moved from 11.014 to 10.968 dB with
the core merged, since a merged device takes its junction areas as totals
where Magic gives them finger by finger (failure note 36).

3. easmix_core
==============

3.1 Floorplan
-------------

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

3.2 Matching
------------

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

3.3 Ports
---------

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

3.4 Checks and results
----------------------

``signoff run signoff/easmix_core.toml`` runs Magic and KLayout DRC, netgen
LVS, the capacitance extraction and the core bench on the extracted netlist.
The bench ``benches/core.sp`` feeds the core through the schematic of
easmix_input, with VB_RF and VB_LO from the schematic of easmix_bias, the LO
and RF sources and IF loads of ``benches/drive.spice``, the tail set to
1.6 mA by a diode copy of the tail, and CMS loaded by easmix_shift. The gain
is taken by ``easmix.post`` as for the gain bench.

The table below gives the results of the CI sign-off run of commit d573b92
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

4. easmix_erramp
================

4.1 Floorplan
-------------

easmix_erramp is drawn by ``layout/easmix_erramp.tcl``. The cell is 338.5 um
wide and 235.2 um tall. The eight gate capacitors XCG0 to XCG7 lie at the
bottom in eight columns, each above its nulling resistor XRZk and the TG
bus. Above them are the two rows of the mirror with the degeneration strips
to their right, the fifteen rows of the input pair, and the tail under the
VDD rail. The clamp, the WAKE inverter, the preset pair and the two mirror
keepers lie in one column at the right, beyond the channel lines, the
keepers in an n-well of their own with an n-tap strip between every two of
their fingers.

The compensation MIM is stacked over the devices and adds no area of its
own. Each of its 32 places holds a cap_mim_m3_1 under a cap_mim_m3_2, both
30 um square, in eight columns of four at a pitch of 36 um, one column for
each CZ net. Two of the four bands of plates lie over the gate capacitors
and two over the pair. The mirror between them stays out from under the
metal 3 plates, since its gate is MD. Metal 3 under each band is one plate
on VSS, metal 4 runs the height of each column as CZk (the top plate of
m3_1 and the bottom plate of m3_2), and metal 5 over the whole array is the
top plate of m3_2 on VSS. Via stacks at both ends of every band tie metal 3
to metal 5, which reaches the VSS rail at the lower left corner. The
generator's own m3_1 cannot be stacked (failure note 27), so the script
draws the plates from their layers.

All routing under the plates is on metal 1 and metal 2, to vertical metal 3
lines beside the array: TAIL, MD, VSP, PBIAS and a second TG line on the
left, TAIL, TG, VRP, a second MD line and the preset's lines on the right.
MD is kept short and away from the input gates, because the mirror's pole
and the charge that VSP couples into MD after wake-up set the loop's margin
and the common mode's undershoot (failure note 38). Each drain net of the
pair runs on a 0.3 um metal 2 track along the middle of its own units only,
and the pair's diffusion contacts cover only the middle tenth of each
column, so each drain lies beside the gates for 0.5 um of the 5 um finger.
The sources get added contacts at the TAIL end. XMD is a diode, so its
drains join its gate bar in metal 1, and each mirror row's gate bar runs
unbroken to one stub. The extraction gives MD 650 fF of wiring, against
1.66 pF in the first drawing.

A p-tap guard ring on metal 1 encloses the cell, and tap strips cross the
gate capacitors and the mirror between their rows. The pair and the tail
share one n-well, with n-tap strips every four rows tied to VDD lines at
both row ends. VSS is the only net that taps the substrate.

.. figure:: easmix_erramp_layout.png
   :width: 100%

   easmix_erramp as drawn by ``make layout`` (``layout/easmix_erramp.tcl``),
   pictured by ``$PYTHON_EXE scripts/plot_layout.py
   build/gds/easmix_erramp.gds doc/easmix_erramp_layout.png``, with the MIM
   layers hidden. From the bottom: VSS rail, TG bus and nulling resistors,
   gate capacitors, mirror, input pair, tail and VDD rail, and the small
   devices and keepers at the right.

4.2 Matching
------------

Each input device is split into thirty units of fourteen fingers, four
units a row in fifteen rows. Each pair of rows holds A A B B over B B A A,
and the middle row A B B A, so both devices have their centroid at the
centre of the array. A is XPS (gate VSP, drain MD) and B is XPR (gate VRP,
drain TG). The rows flip in turn, so that two neighbouring rows share a
gate line, and every row ends in a two-finger dummy at each side, tied to
VDD. The tail is one row of 100 fingers directly above the pair, with a
dummy at each end.

The mirror is interdigitated. XMD and XMO are nine units of ten fingers
each, alternating along two rows, and the upper row starts with XMO. XRD
and XRO are the middle two of four 0.69 um strips drawn by one generator
call at l=2.5 um, and the outer two strips are dummies tied to VSS. The
keepers XKD and XKO are two fingers each, stacked in one column, XKD below
XKO.

4.3 Ports
---------

Every port is labelled on metal in the top cell in the schematic's order, as
the table below gives. Places are given from the left edge of the cell.

=====  =======  ======  ===============================================
Port   Layer    Width   Place
=====  =======  ======  ===============================================
VDD    metal 2  3 um    rail along the top edge
VSS    metal 2  3 um    rail along the bottom edge, over the guard ring
VSP    metal 3  1 um    line at 7 um, bottom edge
VRP    metal 3  1 um    line at 315 um, bottom edge
PBIAS  metal 3  1 um    line at 5 um, bottom edge
ENB    metal 3  1 um    line at 323 um, bottom edge
WAKE   metal 3  1 um    line at 317 um, bottom edge
TGP    metal 3  1 um    line at 321 um, bottom edge
TG     metal 3  1.5 um  line at 313 um, bottom edge
=====  =======  ======  ===============================================

The inner nets CZ0 to CZ7, MD, TAIL, SD, SO and WAKEB are labelled too, so
they keep their names in the extracted netlist.

4.4 Checks and results
----------------------

``signoff/easmix_erramp.toml`` runs its bench ``benches/erramp.sp`` on the
extracted amplifier. The bench holds VSP at its code 8 value in the macro,
feeds PBIAS from the schematic of easmix_bias and loads TG with a copy of
the core's tail, its drain held at the code 8 S voltage. A servo on VRP,
open above 1 Hz, holds TG at its code 8 voltage. The gain is read at
10 kHz, where the loop budget is stated: the loop's 46 dB there, less the
tail path of about 5 and the follower's 0.87, leaves 33 dB. The unity-gain
frequency is bounded by the loop's crossing near 20 MHz over the same
factors, 4.6 MHz. The results are given in the table below.

==========================  =========  =========  =========
Check                       tt         ss_cold    ff_hot
==========================  =========  =========  =========
DRC (Magic and KLayout)     no error
LVS (netgen)                match
Gain at 10 kHz, >= 33 dB    39.21 dB   39.95 dB   38.80 dB
UGF, <= 4.6 MHz             1.217 MHz  1.341 MHz  1.177 MHz
==========================  =========  =========  =========

The amplifier's own pole lies near 8 kHz, so its gain at 100 Hz is about
3.7 dB higher (42.9 dB at tt). The extracted wiring adds about 1 pF from
each CZ column to VSS, mostly metal 4 facing the plates on metal 3 and
metal 5.

5. easmix_shift
===============

5.1 Floorplan
-------------

easmix_shift is drawn by ``layout/easmix_shift.tcl``. The cell is 268.5 um
wide and 115.1 um tall. The two sinks fill the lower part in twelve rows,
and the two followers lie above them in two rows under the VDD rail. All
fingers are 5 um wide and run vertically.

The sink rows are placed in pairs that share one NBIAS strap on metal 2
between them. A p-tap strip lies between every two pairs and between the
sinks and the followers, and the sink sources run on metal 1 straight into
the nearer strip. The drains leave each row on two metal 2 straps over the
fingers, VSP on the upper one and VRP on the lower one. In the follower
rows CMS and VREF arrive on gate lines above and below each row, VSP and VRP
leave on straps over the fingers, and the drains share a middle strap to
VDD. Vertical metal 3 lines beside the array join the rows, with the sense
side (CMS, VSP) on the left and the reference side (VREF, VRP) on the right.
The NBIAS and VDD lines appear on both sides. A p-tap guard ring on metal 1
encloses the devices, and VSS is the only net that taps the substrate.

.. figure:: easmix_shift_layout.png
   :width: 100%

   easmix_shift as drawn by ``make layout`` (``layout/easmix_shift.tcl``),
   pictured by ``$PYTHON_EXE scripts/plot_layout.py
   build/gds/easmix_shift.gds doc/easmix_shift_layout.png``. From the
   bottom: VSS rail, twelve sink rows, two follower rows and VDD rail.

5.2 Matching
------------

Each sink is split into 36 units of two fingers (l = 16 um) with the drain
on the middle column. Six units are placed in each row as the table below
gives, so each pair of rows is a common-centroid group and both sinks have
their centroid at the centre of the array. XSS (A) drains to VSP and XSR (B)
to VRP.

=====================  ======================
Rows, from the bottom  Units, left to right
=====================  ======================
First of each pair     A B B A A B
Second of each pair    B A A B B A
=====================  ======================

Each follower is split into 20 units of eight fingers, with the source on
the inner columns. XFS and XFR alternate along each row. The lower row
starts with XFS and the upper row with XFR. Every sink row ends in a
one-finger dummy at l = 16 um at each side, and every follower row in a
two-finger dummy. The dummies have gate, source and drain on VSS.

The extraction gives about 0.62 pF of wiring on each of VSP and VRP, 262 fF
of it to NBIAS and 69 fF between the two, small beside the amplifier's input
gates.

5.3 Ports
---------

Every port is labelled on metal in the top cell, in the schematic's order,
as the table below gives. Places are given from the centre line of the cell.

=====  =======  ======  ==============================================
Port   Layer    Width   Place
=====  =======  ======  ==============================================
VDD    metal 2  3 um    rail along the top edge
VSS    metal 2  2.5 um  rail along the bottom edge, over the guard ring
CMS    metal 3  1 um    line 125.25 um left, top edge
VREF   metal 3  1 um    line 125.25 um right, top edge
NBIAS  metal 3  1 um    line 127.25 um left, bottom edge
VSP    metal 3  1 um    line 123.25 um left, top edge
VRP    metal 3  1 um    line 123.25 um right, top edge
=====  =======  ======  ==============================================

5.4 Checks and results
----------------------

``signoff/easmix_shift.toml`` runs its bench ``benches/shift.sp`` on the
extracted shift. The bench holds CMS and VREF at the string's code 0, 8 and
15 levels as fractions of the supply, feeds NBIAS from the schematic of
easmix_bias with IREF as the macro benches feed it, and loads VSP and VRP
with the schematic of easmix_erramp. The offset V(VSP) - V(VRP) is taken
from an operating point under 20 fixed-seed mismatch samples at each corner
and code, 180 runs in all. Its limit is a tenth of a trim step: a step at
code 8 moves Vd by 18 mV, and the offset moves Vd one for one. The table
below gives the worst magnitude of the 60 runs at each corner.

=========================  ========  ========  ========
Check                      tt        ss_cold   ff_hot
=========================  ========  ========  ========
DRC (Magic and KLayout)    no error
LVS (netgen)               match
Offset, <= 1.8 mV          0.390 mV  0.389 mV  0.391 mV
=========================  ========  ========  ========

Without mismatch the extracted offset is under 1e-8 mV. The schematic gave
0.516, 0.515 and 0.518 mV under the same samples, since it draws one
mismatch value a device where the extraction draws one a finger.

6. easmix_dac
=============

6.1 Floorplan
-------------

easmix_dac is drawn by ``layout/easmix_dac.tcl``. The cell is 874.2 um wide
and 36.0 um tall. The script reads the string's pieces from the schematic
between its string markers, so a string retyped by ``scripts/dac_taps.py``
is redrawn without an edit to the script.

The 136 res_high_po_5p73 pieces lie in one row along the bottom of the cell,
in string order from VDD at the left to the foot at the right, at a pitch of
6.21 um. Each segment's pieces stand side by side and the segments follow
one another as a serpentine, so each net between two segments is one bar
across the heads of both, alternately at the top and the bottom of the row.
Each bar reaches over the bodies to the row's centre line on metal 1 to
metal 5, because the whole segment current runs along it. The foot switch
stands beside the right dummy, with its drains strapped over the dummy to
the last bar.

Above the row lie a p-tap strip, the common VREF line on metal 2, the NMOS
row and the PMOS row in one n-well strip tied to VDD by an n-tap strip. Each
tap's switch pair and select inverter sit in a column 17 um wide that starts
at the boundary of the two segments that the tap joins. The tap reaches both
switches on a metal 3 line, and the other side of both switches reaches the
VREF line on a second one. A p-tap guard ring on metal 1 encloses the cell,
with a VSS rail on metal 2 along the bottom and a VDD rail over the n-tap
strip. VSS is the only net that taps the substrate.

.. figure:: easmix_dac_layout.png
   :width: 100%

   easmix_dac as drawn by ``make layout`` (``layout/easmix_dac.tcl``),
   pictured by ``$PYTHON_EXE scripts/plot_layout.py --size 1600
   build/gds/easmix_dac.gds doc/easmix_dac_layout.png``. The string runs
   along the bottom, the switch columns above it.

6.2 Matching
------------

Every piece is drawn at the schematic's own length, and each segment keeps
its pieces together. One dummy piece, as long as its neighbour, ends the row
at each side, with its ends shorted and tied to the ring. Every piece lies
half under the bar of its upper net and half under the bar of its lower net,
so the metal over the bodies is the same for all of them. The bars hold the
wiring's share of each tap ratio to about 0.05% in a nodal model of the
drawn bars, against about 1.5% for bars on metal 1 alone (failure note 34).

6.3 Ports
---------

Every port is labelled on metal in the top cell, as the table below gives.
The string current, 0.45 mA, enters at the VDD pad and leaves at the VSS
pad, so the level above must connect VDD and VSS there, and must not route
over the row on metal 4 or metal 5, which the string bars use.

=======  =======  ==========================================================
Port     Layer    Place
=======  =======  ==========================================================
VDD      metal 4  left edge, y 9.3 to 14.0 um, the string's top pad
VSS      metal 4  right edge, y 9.3 to 11.3 um, the foot switch's source pad
SEL0-15  metal 3  top edge, 0.8 um lines at x 39.0, 113.6, 188.1, 256.4,
                  324.7, 386.8, 448.9, 504.8, 560.7, 610.4, 653.8, 697.3,
                  734.5, 771.8, 802.9 and 833.9 um
ENA      metal 3  top edge, 0.8 um line at x 865.2 um
VREF     metal 2  left edge, 1 um line at y 17.5 um
=======  =======  ==========================================================

6.4 Checks and results
----------------------

``signoff/easmix_dac.toml`` runs its bench ``benches/dac.sp`` on the
extracted DAC. The bench selects one tap, holds ENA high and loads VREF with
the schematic of easmix_shift, and a second copy selects the neighbouring
tap. It compares (VDD - VREF)/VDD at codes 0, 8 and 15 with the ratios typed
in the string, which ``scripts/dac_taps.py --ratios`` writes to
``benches/dac_typed.spice``, and the ratio of the two taps with the typed
one. A common ratio error moves every code's gain alike and the trim takes
it out, so tap_ratio holds it to a tenth of a step (0.5%). A step follows
the ratio of adjacent taps, so tap_step holds that to the step budget's
0.088%. The results are given in the table below.

===================================  ========  ========  ========
Check                                tt        ss_cold   ff_hot
===================================  ========  ========  ========
DRC (Magic and KLayout)              no error
LVS (netgen)                         match
Tap ratio error, <= 0.5%             0.023%    0.020%    0.190%
Adjacent tap ratio error, <= 0.088%  0.004%    0.005%    0.004%
===================================  ========  ========  ========

At ff_hot the foot switch takes 26 ohm of the 4000 ohm string instead of the
19 ohm that the string allows for, so every tap ratio is about 0.18% low,
and no step moves (failure note 35). The extraction holds no wire
resistance. With it (a scratch run, failure note 34) the taps at tt moved by
-0.71, +0.04 and +0.18% at codes 0, 8 and 15, mostly at the heads of the
series pieces.

The planted fault ``tests/faults/crossed_dac_select.patch`` exchanges the
labels of SEL3 and SEL4 in the script, and LVS fails. The mixer's fault
``tests/faults/doubled_segment.patch`` doubles one segment in the schematic,
and the script, which reads the string from there, draws it doubled too.
