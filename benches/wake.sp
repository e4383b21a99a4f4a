* easmix wake-up from EN rising to the output common mode settled

.param code=8 lo_amp=0 rf_emf=0 en_initial=0 en_final=1 en_edge=0.2u wake_step=1n
.include $ROOT/spice/easmix.spice
.include $ROOT/benches/drive.spice

xdut vdd 0 rfp rfn lop lon ifp ifn iref en trim0 trim1 trim2 trim3 easmix

* largest time step, read back in the control block; 10 ps with the LO running
vwstep  wstep  0  {wake_step}

.control
set num_threads=1
set wr_singlescale

* final: the operating point with EN held high at the same code and corner
op
let final_cm = (v(ifp)+v(ifn))/2
let supply = v(vdd)
wrdata final.dat final_cm
wrdata vdd.dat supply

let max_step = v(wstep)
save v(en) v(ifp) v(ifn)
tran 1n 2.5u 0 $&max_step
let common_mode = (v(ifp)+v(ifn))/2
wrdata wake.dat v(en) common_mode
quit
.endc
.end
