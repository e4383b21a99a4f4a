* easmix_iq power-down current into VDD and IREF

.param code=8 lo_amp=0 rf_emf=0 en_initial=0 en_final=0 en_edge=1u
.include $ROOT/spice/easmix_iq.spice
.include $ROOT/benches/drive_iq.spice

xdut vdd 0 rfp rfn loip loin loqp loqn ifip ifin ifqp ifqn iref en trim0 trim1 trim2 trim3 easmix_iq

.control
set num_threads=1
save i(vdd) i(viref)
tran 2n 2u 0 2n
let supply_current = -i(vdd) + i(viref)
meas tran idd_a avg supply_current from=1u to=2u
let idd_ua = idd_a*1e6
echo "idd_ua = $&idd_ua"
quit
.endc
.end
