* easmix drawn DAC tap ratio against the typed string

.param code=8
.param neighbour={code < 15 ? code + 1 : code - 1}
.include $ROOT/benches/dac_typed.spice
.include $ROOT/spice/easmix_shift.spice

* ----------------------------------------------------------------------------
* DAC with one-hot selects
* ----------------------------------------------------------------------------

vdd     vdd   0  {vdd}
vena    ena   0  {vdd}
vsel0   sel0  0  {code == 0 ? vdd : 0}
vsel1   sel1  0  {code == 1 ? vdd : 0}
vsel2   sel2  0  {code == 2 ? vdd : 0}
vsel3   sel3  0  {code == 3 ? vdd : 0}
vsel4   sel4  0  {code == 4 ? vdd : 0}
vsel5   sel5  0  {code == 5 ? vdd : 0}
vsel6   sel6  0  {code == 6 ? vdd : 0}
vsel7   sel7  0  {code == 7 ? vdd : 0}
vsel8   sel8  0  {code == 8 ? vdd : 0}
vsel9   sel9  0  {code == 9 ? vdd : 0}
vsel10  sel10 0  {code == 10 ? vdd : 0}
vsel11  sel11 0  {code == 11 ? vdd : 0}
vsel12  sel12 0  {code == 12 ? vdd : 0}
vsel13  sel13 0  {code == 13 ? vdd : 0}
vsel14  sel14 0  {code == 14 ? vdd : 0}
vsel15  sel15 0  {code == 15 ? vdd : 0}

xdut    vdd 0 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11
+       sel12 sel13 sel14 sel15 ena vref easmix_dac

* The neighbouring tap on a second copy, for the step between the two
vnext0  next0  0  {neighbour == 0 ? vdd : 0}
vnext1  next1  0  {neighbour == 1 ? vdd : 0}
vnext2  next2  0  {neighbour == 2 ? vdd : 0}
vnext3  next3  0  {neighbour == 3 ? vdd : 0}
vnext4  next4  0  {neighbour == 4 ? vdd : 0}
vnext5  next5  0  {neighbour == 5 ? vdd : 0}
vnext6  next6  0  {neighbour == 6 ? vdd : 0}
vnext7  next7  0  {neighbour == 7 ? vdd : 0}
vnext8  next8  0  {neighbour == 8 ? vdd : 0}
vnext9  next9  0  {neighbour == 9 ? vdd : 0}
vnext10 next10 0  {neighbour == 10 ? vdd : 0}
vnext11 next11 0  {neighbour == 11 ? vdd : 0}
vnext12 next12 0  {neighbour == 12 ? vdd : 0}
vnext13 next13 0  {neighbour == 13 ? vdd : 0}
vnext14 next14 0  {neighbour == 14 ? vdd : 0}
vnext15 next15 0  {neighbour == 15 ? vdd : 0}

xnext   vdd 0 next0 next1 next2 next3 next4 next5 next6 next7 next8 next9 next10 next11
+       next12 next13 next14 next15 ena vnext easmix_dac

* ----------------------------------------------------------------------------
* Follower load and reference
* ----------------------------------------------------------------------------

* VREF drives the reference follower gate, as in the macro. The sinks are
* set by a diode copy at 0.2 mA, and CMS sits at the code 8 level.
xshift  vdd 0 cms vref nbias vsp vrp easmix_shift
xshiftn vdd 0 cms vnext nbias vspn vrpn easmix_shift
vcms    cms   0  {vdd-0.55}
inbias  vdd   nbias  0.2m
xnbias  nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=360 l=16 nf=72
+       ad=52.2 as=53.65 pd=380.88 ps=391.46

vtyped  typed 0  {typed_beta}
vtypedn typedn 0 {typed_next}

.control
set num_threads=1
op
let tap_ratio = (v(vdd) - v(vref)) / v(vdd)
let next_ratio = (v(vdd) - v(vnext)) / v(vdd)
let tap_error = 100 * abs(tap_ratio / v(typed) - 1)
let step_error = 100 * abs((tap_ratio / next_ratio) / (v(typed) / v(typedn)) - 1)
echo "tap_ratio = $&tap_ratio"
echo "tap_error = $&tap_error"
echo "step_error = $&step_error"
quit
.endc
.end
