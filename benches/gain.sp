* easmix conversion gain and supply power at code 8

.param code=8 lo_amp=0.5 rf_emf=5.4m en_initial=1 en_final=1 en_edge=1u
.include $ROOT/spice/easmix.spice
.include $ROOT/benches/drive.spice

xdut vdd 0 rfp rfn lop lon ifp ifn iref en trim0 trim1 trim2 trim3 easmix

.control
set num_threads=1
set wr_singlescale
save v(ifp) v(ifn) v(rfp) v(rfn) v(vdd) i(vdd) i(viref) v(xdut.vref)
tran 10p 160n 0 10p

let if_diff = v(ifp) - v(ifn)
let rf_diff = v(rfp) - v(rfn)
wrdata gain.dat if_diff rf_diff

* power over the gain window, the IREF pin counted at VDD
let supply_power = -i(vdd)*v(vdd) + i(viref)*v(vdd)
meas tran power_w avg supply_power from=60n to=160n
let power_mw = power_w*1000
echo "power_mw = $&power_mw"

* common mode held with the LO running: IF common mode less its target
let common_mode = (v(ifp)+v(ifn))/2
meas tran cm_avg avg common_mode from=60n to=160n
meas tran vref_avg avg v(xdut.vref) from=60n to=160n
let cm_error_mv = (cm_avg - vref_avg)*1000
echo "cm_v = $&cm_avg"
echo "cm_error_mv = $&cm_error_mv"
quit
.endc
.end
