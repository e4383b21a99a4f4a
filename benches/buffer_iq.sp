* easmix_iq TGP driver loop gain and phase margin into both channels, WAKE held

.param code=8 lo_amp=0 rf_emf=0 en_initial=1 en_final=1 en_edge=1u
.include $ROOT/build/spice/easmix_iq_buffer.spice
.include $ROOT/benches/drive_iq.spice

xdut vdd 0 rfp rfn loip loin loqp loqn ifip ifin ifqp ifqn iref en trim0 trim1 trim2 trim3
+    tgpf tgp wdly pbias pbiase easmix_iq_buffer

* WAKE stays high while the wake delay node is held low
vwdly   wdly   0    dc 0

* Amplifier bias as in the top level. The second pair of runs turns both
* amplifiers off, as early in wake-up before their followers are biased, so
* that the driver is also probed without the common-mode loops beside it.
rpbias  pbias  pbiase  1m
rpboff  pbiase vdd     1e15

* Tian's probe: 1 V in series from the driver output (tgp) to its feedback
* gate (tgpf), then 1 A into the feedback gate
vprobe  tgpf   tgp  dc 0 ac 1
iprobe  0      tgpf dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
op
let wake_v = v(xdut.wake)
let tgp_v = v(tgp)
echo "wake_v = $&wake_v"
echo "tgp_v = $&tgp_v"

* with the common-mode loops: ac1 and ac2
ac dec 20 10 1g
let v_return = v(tgp)
let v_forward = v(tgpf)
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 20 10 1g
let i_probe = i(vprobe)
wrdata loop.dat ac1.v_return ac1.v_forward ac2.i_probe

* amplifiers off: ac3 and ac4
alter rpbias = 1e15
alter rpboff = 1m
alter vprobe acmag = 1
alter iprobe acmag = 0
ac dec 20 10 1g
let v_return = v(tgp)
let v_forward = v(tgpf)
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 20 10 1g
let i_probe = i(vprobe)
wrdata loop_alone.dat ac3.v_return ac3.v_forward ac4.i_probe
quit
.endc
.end
