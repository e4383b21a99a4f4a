* easmix conversion gain and supply power at code 8

.param code=8 lo_amp=0.5 rf_emf=5.4m en_initial=1 en_final=1 en_edge=1u
.include $ROOT/spice/easmix.spice
.include $ROOT/benches/drive.spice

xdut vdd 0 rfp rfn lop lon ifp ifn iref en trim0 trim1 trim2 trim3 easmix

* KLU runs this transient in six sevenths of the time, with the same gain
.options klu

.control
set num_threads=1
set wr_singlescale
save v(ifp) v(ifn) v(rfp) v(rfn) v(vdd) i(vdd) i(viref) v(xdut.vref)
save v(xdut.xcore.xp) v(xdut.xcore.xn) v(xdut.xcore.s) v(xdut.tg)
tran 10p 94n 0 10p

let if_diff = v(ifp) - v(ifn)
let rf_diff = v(rfp) - v(rfn)
wrdata gain.dat if_diff rf_diff

* power over the gain window, the IREF pin counted at VDD
let supply_power = -i(vdd)*v(vdd) + i(viref)*v(vdd)
meas tran power_w avg supply_power from=60n to=93.333n
let power_mw = power_w*1000
echo "power_mw = $&power_mw"

* common mode held with the LO running: IF common mode less its target
let common_mode = (v(ifp)+v(ifn))/2
meas tran cm_avg avg common_mode from=60n to=93.333n
meas tran vref_avg avg v(xdut.vref) from=60n to=93.333n
let cm_error_mv = (cm_avg - vref_avg)*1000
echo "cm_v = $&cm_avg"
echo "cm_error_mv = $&cm_error_mv"

* stack headroom at the operating point, LO and RF at zero phase
let quad_source = (v(xdut.xcore.xp)+v(xdut.xcore.xn))/2
meas tran op_source find quad_source at=0
meas tran op_tail find v(xdut.xcore.s) at=0
meas tran op_tg find v(xdut.tg) at=0
meas tran op_cm find common_mode at=0
let v_quad_source_mv = op_source*1000
let vds_tail_mv = op_tail*1000
let vds_rf_mv = (op_source - op_tail)*1000
let vds_sw_mv = (op_cm - op_source)*1000
let v_tg_mv = op_tg*1000
echo "v_quad_source_mv = $&v_quad_source_mv"
echo "vds_sw_mv = $&vds_sw_mv"
echo "vds_rf_mv = $&vds_rf_mv"
echo "vds_tail_mv = $&vds_tail_mv"
echo "v_tg_mv = $&v_tg_mv"

* the same with the LO running, least Vds of any switch over the window
let vds_sw_ap = v(ifp) - v(xdut.xcore.xp)
let vds_sw_bn = v(ifn) - v(xdut.xcore.xp)
let vds_sw_cn = v(ifn) - v(xdut.xcore.xn)
let vds_sw_dp = v(ifp) - v(xdut.xcore.xn)
meas tran source_peak max quad_source from=60n to=93.333n
meas tran sw_low_a min vds_sw_ap from=60n to=93.333n
meas tran sw_low_b min vds_sw_bn from=60n to=93.333n
meas tran sw_low_c min vds_sw_cn from=60n to=93.333n
meas tran sw_low_d min vds_sw_dp from=60n to=93.333n
meas tran tail_low min v(xdut.xcore.s) from=60n to=93.333n
let sw_low_x = (sw_low_a + sw_low_b - abs(sw_low_a - sw_low_b))/2
let sw_low_y = (sw_low_c + sw_low_d - abs(sw_low_c - sw_low_d))/2
let v_quad_source_peak_mv = source_peak*1000
let vds_sw_min_mv = (sw_low_x + sw_low_y - abs(sw_low_x - sw_low_y))*500
let vds_tail_min_mv = tail_low*1000
echo "v_quad_source_peak_mv = $&v_quad_source_peak_mv"
echo "vds_sw_min_mv = $&vds_sw_min_mv"
echo "vds_tail_min_mv = $&vds_tail_min_mv"
quit
.endc
.end
