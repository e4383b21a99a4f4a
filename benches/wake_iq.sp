* easmix_iq wake-up from EN rising to both output common modes settled

.param code=8 lo_amp=0 rf_emf=0 en_initial=0 en_final=1 en_edge=0.2u wake_step=1n
.include $ROOT/spice/easmix_iq.spice
.include $ROOT/benches/drive_iq.spice

xdut vdd 0 rfp rfn loip loin loqp loqn ifip ifin ifqp ifqn iref en trim0 trim1 trim2 trim3 easmix_iq

* largest time step, read back in the control block
vwstep  wstep  0  {wake_step}

.control
set num_threads=1
set wr_singlescale

* final values: the operating point with EN held high at the same code and corner
op
let final_i = (v(ifip)+v(ifin))/2
let final_q = (v(ifqp)+v(ifqn))/2
let supply = v(vdd)
wrdata final.dat final_i final_q
wrdata vdd.dat supply

let max_step = v(wstep)
save v(en) v(ifip) v(ifin) v(ifqp) v(ifqn)
tran 1n 2.5u 0 $&max_step
let common_mode_i = (v(ifip)+v(ifin))/2
let common_mode_q = (v(ifqp)+v(ifqn))/2
wrdata wake.dat v(en) common_mode_i common_mode_q
quit
.endc
.end
