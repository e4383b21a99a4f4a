* easmix common-mode output noise from 100 Hz to 100 MHz, loop closed and tail gate held

.param code=8 lo_amp=0 rf_emf=0 en_initial=1 en_final=1 en_edge=1u
.include $ROOT/build/spice/easmix_open.spice
.include $ROOT/benches/drive.spice

xdut vdd 0 rfp rfn lop lon ifp ifn iref en trim0 trim1 trim2 trim3 tga tg easmix_open

* The break is a dc short in both runs, so both share one operating point.
* Held, the inductor opens the loop and the capacitor holds TG down to 100 Hz.
lbreak  tga  tg   1p
chold   tg   0    1e-18
bcm     cm   0    v=(v(ifp)+v(ifn))/2

.control
set num_threads=1
set wr_singlescale
op

* ten points a decade, so point 20 is 10 kHz
* each sweep leaves a spectrum plot and an integrated one: noise1 and noise3
* are the two spectra
noise v(cm) vrfp dec 10 100 100meg
alter lbreak = 1e9
alter chold = 1e3
noise v(cm) vrfp dec 10 100 100meg
wrdata noise_sweep.dat noise1.onoise_spectrum noise3.onoise_spectrum

let closed = noise1.onoise_spectrum
let held = noise3.onoise_spectrum
let closed_10k_nv = closed[20]*1e9
let held_10k_nv = held[20]*1e9
let cm_reduction_10k_db = 20*log10(held[20]/closed[20])
echo "closed_10k_nv = $&closed_10k_nv"
echo "held_10k_nv = $&held_10k_nv"
echo "cm_reduction_10k_db = $&cm_reduction_10k_db"
quit
.endc
.end
