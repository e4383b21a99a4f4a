* easmix error amplifier open-loop gain and unity-gain frequency

.include $ROOT/spice/easmix_bias.spice

* ----------------------------------------------------------------------------
* Operating point of the macro at code 8
* ----------------------------------------------------------------------------

* VSP, TG and the core's S node from the schematic macro's loop bench at
* code 8, one set for each corner. The corners differ in supply, so the
* supply picks the set.
.param vsp_op = {vdd < 1.7 ? 0.5065 : (vdd > 1.9 ? 0.8411 : 0.6778)}
.param tg_op  = {vdd < 1.7 ? 0.7687 : (vdd > 1.9 ? 0.7160 : 0.7346)}
.param s_op   = {vdd < 1.7 ? 0.2939 : (vdd > 1.9 ? 0.2344 : 0.2690)}

vdd     vdd     0  {vdd}
vbench  vbench  0  {vdd}

* ----------------------------------------------------------------------------
* PBIAS from the bias block
* ----------------------------------------------------------------------------

* IREF through a PMOS mirror on the bench supply, as the macro benches feed it
iset    pset    0  10u
xpset   pset    pset  vbench vbench sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpout   iref    pset  vbench vbench sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

xbias   vdd 0 iref ena 0 nbias pbias vb_rf vb_lo tgp wake_bias easmix_bias
vena    ena     0  {vdd}

* ----------------------------------------------------------------------------
* Amplifier and its tail-gate load
* ----------------------------------------------------------------------------

xdut    vdd 0 vsp vrp pbias 0 0 tgp tg easmix_erramp

* Copy of the core's tail, its drain held at the code 8 S voltage
vs      sload   0  {s_op}
xload   sload   tg  0  0  sky130_fd_pr__nfet_01v8  w=400 l=0.5 nf=40
+       ad=23.2 as=24.65 pd=169.3 ps=179.9

* ----------------------------------------------------------------------------
* Inputs and TG servo
* ----------------------------------------------------------------------------

* The servo integrates TG's error into VRP. Its crossover lies below
* 1 Hz, so the loop is open at 10 kHz.
vsp     vsp     0  dc {vsp_op} ac 1
vbase   vbase   0  {vsp_op}
eservo  vrp     vbase  servo  0  1
vtgref  tgref   0  {tg_op}
gservo  0       servo  tg  tgref  1u
cservo  servo   0  1m
rservo  servo   0  1t

.control
set num_threads=1
op
let tg_v = v(tg)
let offset_mv = 1000 * (v(vrp) - v(vsp))
echo "tg_v = $&tg_v"
echo "offset_mv = $&offset_mv"

* Gain at 10 kHz as the loop budget states it. The dominant pole lies
* near 8 kHz, so the gain at 100 Hz is printed beside it.
ac dec 20 10 1g
meas ac gain_db find vdb(tg) at=10k
meas ac dc_gain_db find vdb(tg) at=100
meas ac ugf when vdb(tg)=0
let ugf_mhz = ugf / 1e6
echo "ugf_mhz = $&ugf_mhz"
quit
.endc
.end
