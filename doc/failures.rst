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
