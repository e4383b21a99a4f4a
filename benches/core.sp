* easmix drawn core conversion gain at the code 8 tail current

.param code=8 lo_amp=0.5 rf_emf=5.4m en_initial=1 en_final=1 en_edge=1u
.include $ROOT/spice/easmix_input.spice
.include $ROOT/spice/easmix_bias.spice
.include $ROOT/spice/easmix_shift.spice
.include $ROOT/benches/drive.spice

* ----------------------------------------------------------------------------
* Core and its input network
* ----------------------------------------------------------------------------

xbias   vdd 0 iref ena enb nbias pbias vb_rf vb_lo tgp wake easmix_bias
xinput  rfp rfn lop lon rfgp rfgn logp logn vb_rf vb_lo 0 easmix_input
xdut    vdd 0 rfgp rfgn logp logn ifp ifn cms tg easmix_core

vena    ena  0  {vdd}
venb    enb  0  0

* ----------------------------------------------------------------------------
* Tail mirror and sense load
* ----------------------------------------------------------------------------

* Diode copy of the tail at the code 8 current
itail   vbench tg  1.6m
xmirror tg   tg   0    0    sky130_fd_pr__nfet_01v8  w=400 l=0.5 nf=40
+       ad=23.2 as=24.65 pd=169.3 ps=179.9

* CMS drives a follower gate, the reference side held at the IF common mode
xshift  vdd 0 cms vref nbias vsp vrp easmix_shift
vref    vref 0  {vdd-0.55}

.control
set num_threads=1
set wr_singlescale
save v(ifp) v(ifn) v(rfp) v(rfn) v(cms) v(tg)
tran 10p 94n 0 10p

let if_diff = v(ifp) - v(ifn)
let rf_diff = v(rfp) - v(rfn)
wrdata gain.dat if_diff rf_diff

meas tran cms_avg avg v(cms) from=60n to=93.333n
meas tran tg_avg avg v(tg) from=60n to=93.333n
echo "cm_v = $&cms_avg"
echo "tg_v = $&tg_avg"
quit
.endc
.end
