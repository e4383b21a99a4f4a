* easmix two-tone intercept and 1 dB compression at code 8

.param code=8 lo_amp=0.5 rf_emf=0 en_initial=1 en_final=1 en_edge=1u
.include $ROOT/spice/easmix.spice
.include $ROOT/benches/drive.spice

xdut vdd 0 rfp rfn lop lon ifp ifn iref en trim0 trim1 trim2 trim3 easmix

* ----------------------------------------------------------------------------
* Second RF tone
* ----------------------------------------------------------------------------

* Each side's 50 ohm source in Norton form, a current of EMF / 50 across the
* first tone's resistor, so drive.spice is left as every bench has it
vtonep  tone_sp 0    dc 0 sin(0 0 2.44g 0 0 0)
vtonen  tone_sn 0    dc 0 sin(0 0 2.44g 0 0 180)
gtonep  0       rfp  tone_sp 0 20m
gtonen  0       rfn  tone_sn 0 20m

.options klu

.control
set num_threads=1
set wr_singlescale
set suffix = .dat
save v(ifp) v(ifn) v(rf_sp) v(rf_sn) v(tone_sp) v(tone_sn)

* ----------------------------------------------------------------------------
* Two tones, each at the power available from the 100 ohm source
* ----------------------------------------------------------------------------

foreach level -40 -30
  let side_emf = sqrt(8*100*1e-3*10^($level/10))/2
  set side = "$&side_emf"
  alter @vrfp[sin] = [ 0 $side 2.43g 0 0 0 ]
  alter @vrfn[sin] = [ 0 $side 2.43g 0 0 180 ]
  alter @vtonep[sin] = [ 0 $side 2.44g 0 0 0 ]
  alter @vtonen[sin] = [ 0 $side 2.44g 0 0 180 ]
  tran 10p 160n 0 10p
  let if_pins = v(ifp) - v(ifn)
  let first_emf = v(rf_sp) - v(rf_sn)
  let second_emf = v(tone_sp) - v(tone_sn)
  wrdata two_tone_$level$suffix if_pins first_emf second_emf
  destroy all
end

* ----------------------------------------------------------------------------
* One tone at rising levels, the lowest for the small-signal gain
* ----------------------------------------------------------------------------

alter @vtonep[sin] = [ 0 0 2.44g 0 0 0 ]
alter @vtonen[sin] = [ 0 0 2.44g 0 0 180 ]
foreach level -40 -30 -27 -24 -21 -18 -15 -12 -9 -6 -3
  let side_emf = sqrt(8*100*1e-3*10^($level/10))/2
  set side = "$&side_emf"
  alter @vrfp[sin] = [ 0 $side 2.43g 0 0 0 ]
  alter @vrfn[sin] = [ 0 $side 2.43g 0 0 180 ]
  tran 10p 160n 0 10p
  let if_pins = v(ifp) - v(ifn)
  let first_emf = v(rf_sp) - v(rf_sn)
  let second_emf = v(tone_sp) - v(tone_sn)
  wrdata compression_$level$suffix if_pins first_emf second_emf
  destroy all
end
quit
.endc
.end
