* easmix common-mode output noise at 10 kHz, loop closed and tail gate held

.param code=8 lo_amp=0 rf_emf=0 en_initial=1 en_final=1 en_edge=1u
.include $ROOT/build/spice/easmix_open.spice
.include $ROOT/benches/drive.spice

xdut vdd 0 rfp rfn lop lon ifp ifn iref en trim0 trim1 trim2 trim3 tga tg easmix_open

* The break is a dc short in both runs, so both share one operating point.
* Held, the inductor opens the loop and the capacitor holds TG at 10 kHz.
lbreak  tga  tg   1p
chold   tg   0    1e-18
bcm     cm   0    v=(v(ifp)+v(ifn))/2

.control
set num_threads=1
op
let cm_v = v(cm)
let tg_v = v(tg)
echo "cm_v = $&cm_v"
echo "tg_v = $&tg_v"

* one point each, so each run leaves one spectrum plot: noise1, then noise2
* closed: every device's share kept and written for the path figures
noise v(cm) vrfp lin 1 10k 10k 1
set filetype=ascii
write noise_closed.raw

alter lbreak = 1e9
alter chold = 1e3
noise v(cm) vrfp lin 1 10k 10k
let closed = noise1.onoise_spectrum
let held = noise2.onoise_spectrum

let closed_nv = closed*1e9
let held_nv = held*1e9
let cm_reduction_db = 20*log10(held/closed)
echo "closed_nv = $&closed_nv"
echo "held_nv = $&held_nv"
echo "cm_reduction_db = $&cm_reduction_db"
quit
.endc
.end
