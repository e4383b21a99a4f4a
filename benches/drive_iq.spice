* ----------------------------------------------------------------------------
* drive_iq.spice  Bench sources and loads around the quadrature pair
* ----------------------------------------------------------------------------

* Each deck sets code, lo_amp, rf_emf, en_initial, en_final, en_edge and
* places the pair between these nets.

.include sources.spice

* ----------------------------------------------------------------------------
* LO in quadrature, 50 ohm a side
* ----------------------------------------------------------------------------

* Q lags I by exactly 90 degrees
vloip   loi_sp  0  dc 0 sin(0 {lo_amp} 2.4g 0 0 0)
vloin   loi_sn  0  dc 0 sin(0 {lo_amp} 2.4g 0 0 180)
vloqp   loq_sp  0  dc 0 sin(0 {lo_amp} 2.4g 0 0 -90)
vloqn   loq_sn  0  dc 0 sin(0 {lo_amp} 2.4g 0 0 90)
rloip   loi_sp  loip  50
rloin   loi_sn  loin  50
rloqp   loq_sp  loqp  50
rloqn   loq_sn  loqn  50

* ----------------------------------------------------------------------------
* IF loads
* ----------------------------------------------------------------------------

cifip   ifip    0  0.5p
cifin   ifin    0  0.5p
cifqp   ifqp    0  0.5p
cifqn   ifqn    0  0.5p
