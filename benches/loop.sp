* easmix common-mode loop gain and phase margin by Tian's probe

.param code=8 lo_amp=0 rf_emf=0 en_initial=1 en_final=1 en_edge=1u
.include $ROOT/build/spice/easmix_open.spice
.include $ROOT/benches/drive.spice

xdut vdd 0 rfp rfn lop lon ifp ifn iref en trim0 trim1 trim2 trim3 tga tg easmix_open

* Tian's probe: 1 V in series from the amplifier (tga) to the tail gate (tg),
* then 1 A into the tail gate
vprobe  tg   tga  dc 0 ac 1
iprobe  0    tg   dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
op
* the amplifier tail's source-drain voltage, printed as a magnitude
let tail_vsd = v(vdd) - v(xdut.xerramp.tail)
let tg_v = v(tg)
* the output-side input device, between the amplifier tail and TG
let out_vsd = v(xdut.xerramp.tail) - v(tga)
echo "tail_vsd_v = $&tail_vsd"
echo "tg_v = $&tg_v"
echo "out_vsd_v = $&out_vsd"

ac dec 20 10 1g
let v_return = v(tga)
let v_forward = v(tg)
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 20 10 1g
let i_probe = i(vprobe)
wrdata loop.dat ac1.v_return ac1.v_forward ac2.i_probe
quit
.endc
.end
