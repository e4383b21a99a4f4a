* easmix_shift offset between the sense and reference followers

.param code=8 rf_emf=0 en_initial=1 en_final=1 en_edge=1u
.include $ROOT/benches/sources.spice
.include $ROOT/spice/easmix_bias.spice
.include $ROOT/spice/easmix_shift.spice
.include $ROOT/spice/easmix_erramp.spice

* ----------------------------------------------------------------------------
* Input levels
* ----------------------------------------------------------------------------

* Tap fractions of the string at codes 0, 8 and 15, so that Vd follows the
* supply as in the macro (0.55 V at code 8 and 1.8 V)
.param vd_share={code < 4 ? 0.2256 : code < 12 ? 0.3056 : 0.4213}
vcms    cms  0  {vdd*(1-vd_share)}
vref    vref 0  {vdd*(1-vd_share)}

* ----------------------------------------------------------------------------
* Shift between the bias block and the error amplifier
* ----------------------------------------------------------------------------

xbias   vdd 0 iref ena enb nbias pbias vb_rf vb_lo tgp wake easmix_bias
xdut    vdd 0 cms vref nbias vsp vrp easmix_shift
xamp    vdd 0 vsp vrp pbias enb wake tgp tg easmix_erramp

vena    ena  0  {vdd}
venb    enb  0  0

.control
set num_threads=1
op
let offset = 1000*abs(v(vsp)-v(vrp))
let level = v(vsp)
let sink = v(nbias)
echo "offset_mv = $&offset"
echo "vsp_v = $&level"
echo "nbias_v = $&sink"
quit
.endc
.end
