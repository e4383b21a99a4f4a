* easmix_iq conversion gain of both channels and supply power at code 8

.param code=8 lo_amp=0.5 rf_emf=5.4m en_initial=1 en_final=1 en_edge=1u
.include $ROOT/spice/easmix_iq.spice
.include $ROOT/benches/drive_iq.spice

xdut vdd 0 rfp rfn loip loin loqp loqn ifip ifin ifqp ifqn iref en trim0 trim1 trim2 trim3 easmix_iq

.options klu

.control
set num_threads=1
set wr_singlescale
save v(ifip) v(ifin) v(ifqp) v(ifqn) v(rfp) v(rfn) v(vdd) i(vdd) i(viref) v(xdut.vref)
tran 10p 94n 0 10p

* ----------------------------------------------------------------------------
* Waveforms for the post script
* ----------------------------------------------------------------------------

let if_i = v(ifip) - v(ifin)
let if_q = v(ifqp) - v(ifqn)
let rf_diff = v(rfp) - v(rfn)
wrdata gain_iq.dat if_i if_q rf_diff

* ----------------------------------------------------------------------------
* Supply power over the gain window
* ----------------------------------------------------------------------------

* the IREF pin is counted at VDD
let supply_power = -i(vdd)*v(vdd) + i(viref)*v(vdd)
meas tran power_w avg supply_power from=60n to=93.333n
let power_mw = power_w*1000
echo "power_mw = $&power_mw"

* ----------------------------------------------------------------------------
* Common mode of each channel with the LOs running
* ----------------------------------------------------------------------------

let cm_i = (v(ifip)+v(ifin))/2
let cm_q = (v(ifqp)+v(ifqn))/2
meas tran cm_i_avg avg cm_i from=60n to=93.333n
meas tran cm_q_avg avg cm_q from=60n to=93.333n
meas tran vref_avg avg v(xdut.vref) from=60n to=93.333n
let cm_i_error_mv = (cm_i_avg - vref_avg)*1000
let cm_q_error_mv = (cm_q_avg - vref_avg)*1000
echo "cm_i_v = $&cm_i_avg"
echo "cm_q_v = $&cm_q_avg"
echo "cm_i_error_mv = $&cm_i_error_mv"
echo "cm_q_error_mv = $&cm_q_error_mv"
quit
.endc
.end
