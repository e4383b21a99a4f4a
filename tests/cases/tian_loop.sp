* Two-pole voltage loop with a known loop gain, opened by Tian's probe

* y -> gain -1000 -> poles at 100 Hz and 1 MHz -> 100 ohm -> x, load 1 kohm at y
rin     y    0    1k
e1      a    0    y  0  -1000
r1      a    b    1k
c1      b    0    1.591549431e-06
e2      c    0    b  0  1
r2      c    d    1k
c2      d    0    1.591549431e-10
e3      xo   0    d  0  1
ro      xo   x    100

vprobe  y    x    dc 0 ac 1
iprobe  0    y    dc 0 ac 0

.control
set wr_singlescale
ac dec 20 10 1g
let v_return = v(x)
let v_forward = v(y)
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 20 10 1g
let i_probe = i(vprobe)
wrdata loop.dat ac1.v_return ac1.v_forward ac2.i_probe
quit
.endc
.end
