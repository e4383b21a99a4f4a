* ----------------------------------------------------------------------------
* sources.spice  Bench supplies, reference, enable, trim and RF source
* ----------------------------------------------------------------------------

* Each deck sets code, rf_emf, en_initial, en_final and en_edge.

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

* The macro's supply is apart from the bench's, so its current is read alone
vdd     vdd     0  {vdd}
vbench  vbench  0  {vdd}

* ----------------------------------------------------------------------------
* Reference current
* ----------------------------------------------------------------------------

* PMOS mirror on VDD, so the pin falls out of compliance when it opens
iset    pset    0  10u
xpset   pset    pset  vbench vbench sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpout   iref_o  pset  vbench vbench sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
viref   iref_o  iref  0

* ----------------------------------------------------------------------------
* Enable and trim, through kit buffers with 100 ps edges
* ----------------------------------------------------------------------------

ven     en_s    0  dc {vdd*en_final}
+       pwl(0 {vdd*en_initial} {en_edge} {vdd*en_initial} {en_edge+100p} {vdd*en_final})
vtrim0  trim0_s 0  pwl(0 {vdd*(code-2*floor(code/2))})
vtrim1  trim1_s 0  pwl(0 {vdd*(floor(code/2)-2*floor(code/4))})
vtrim2  trim2_s 0  pwl(0 {vdd*(floor(code/4)-2*floor(code/8))})
vtrim3  trim3_s 0  pwl(0 {vdd*(floor(code/8)-2*floor(code/16))})

xben    en_s    0 0 vbench vbench en    sky130_fd_sc_hd__buf_2
xbtrim0 trim0_s 0 0 vbench vbench trim0 sky130_fd_sc_hd__buf_2
xbtrim1 trim1_s 0 0 vbench vbench trim1 sky130_fd_sc_hd__buf_2
xbtrim2 trim2_s 0 0 vbench vbench trim2 sky130_fd_sc_hd__buf_2
xbtrim3 trim3_s 0 0 vbench vbench trim3 sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* RF, 50 ohm a side
* ----------------------------------------------------------------------------

vrfp    rf_sp   0  dc 0 ac 0.5 sin(0 {rf_emf} 2.43g 0 0 0)
vrfn    rf_sn   0  dc 0 ac 0.5 180 sin(0 {rf_emf} 2.43g 0 0 180)
rrfp    rf_sp   rfp  50
rrfn    rf_sn   rfn  50

