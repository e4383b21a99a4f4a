* ----------------------------------------------------------------------------
* drive.spice  Bench sources and loads around the mixer pins
* ----------------------------------------------------------------------------

* Each deck sets code, lo_amp, rf_emf, en_initial, en_final, en_edge and
* places the mixer between these nets.

.include sources.spice

* ----------------------------------------------------------------------------
* LO, 50 ohm a side
* ----------------------------------------------------------------------------

vlop    lo_sp   0  dc 0 sin(0 {lo_amp} 2.4g 0 0 0)
vlon    lo_sn   0  dc 0 sin(0 {lo_amp} 2.4g 0 0 180)
rlop    lo_sp   lop  50
rlon    lo_sn   lon  50

* ----------------------------------------------------------------------------
* IF loads
* ----------------------------------------------------------------------------

cifp    ifp     0  0.5p
cifn    ifn     0  0.5p
