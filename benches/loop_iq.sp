* easmix_iq common-mode loop of one channel in place by Tian's probe

.param code=8 channel=0 lo_amp=0 rf_emf=0 en_initial=1 en_final=1 en_edge=1u
.include $ROOT/build/spice/easmix_iq_open.spice
.include $ROOT/benches/drive_iq.spice

xdut vdd 0 rfp rfn loip loin loqp loqn ifip ifin ifqp ifqn iref en trim0 trim1 trim2 trim3
+    tgai tgi tgaq tgq easmix_iq_open

* Tian's probe in each channel, 1 V in series from the amplifier to the tail
* gate, then 1 A into the tail gate. Only the channel that the parameter
* selects is driven, so the other probe stays a 0 V source and closes its loop.
vprobei tgi  tgai  dc 0 ac {1-channel}
iprobei 0    tgi   dc 0 ac 0
vprobeq tgq  tgaq  dc 0 ac {channel}
iprobeq 0    tgq   dc 0 ac 0

* channel number, read back in the control block
vchannel  chsel  0  {channel}

.control
set num_threads=1
set wr_singlescale
op
let selected = v(chsel)
if selected > 0.5
  set probe = q
else
  set probe = i
end
echo "probed channel $probe"

* the amplifier tail's source-drain voltage, printed as a magnitude
let tail_vsd = v(vdd) - v(xdut.xerramp{$probe}.tail)
let tg_v = v(tg{$probe})
* the output-side input device, between the amplifier tail and TG
let out_vsd = v(xdut.xerramp{$probe}.tail) - v(tga{$probe})
echo "tail_vsd_v = $&tail_vsd"
echo "tg_v = $&tg_v"
echo "out_vsd_v = $&out_vsd"

ac dec 20 10 1g
let v_return = v(tga{$probe})
let v_forward = v(tg{$probe})
alter vprobe{$probe} acmag = 0
alter iprobe{$probe} acmag = 1
ac dec 20 10 1g
let i_probe = i(vprobe{$probe})
wrdata loop.dat ac1.v_return ac1.v_forward ac2.i_probe
quit
.endc
.end
