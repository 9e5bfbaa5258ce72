Eight 22 GHz bursts, each through an ideal line of its own delay
* ============================================================================
* bursts.sp    Hann bursts on lines of 80 to 115 ps
* ============================================================================

.param freq   = 22g
.param cycles = 10
.param amp    = 20m
.param tburst = {cycles / freq}

* Hann-shaped burst of the carrier behind 50 ohm into a matched line of
* delay td; its far end is half the burst, td later
.subckt tap src out start=0 td=100p
bwave src 0 v = (time > start && time < start + tburst)
+ ? amp * sin(2 * pi * freq * (time - start)) * 0.5 * (1 - cos(2 * pi * (time - start) / tburst))
+ : 0
rsource src near 50
tline   near 0 far 0 z0=50 td={td}
rload   far  0 50
eout    out  0 far 0 1
.ends

* Bursts every 2.5 ns; delays rise 5 ps a state plus 0.2 ps times the state
x0 s0 o0 tap start=1.0n  td=80.0p
x1 s1 o1 tap start=3.5n  td=85.2p
x2 s2 o2 tap start=6.0n  td=90.4p
x3 s3 o3 tap start=8.5n  td=95.6p
x4 s4 o4 tap start=11.0n td=100.8p
x5 s5 o5 tap start=13.5n td=106.0p
x6 s6 o6 tap start=16.0n td=111.2p
x7 s7 o7 tap start=18.5n td=116.4p

* Sums: the clean source and the output on a 0.3 V level
bsrc src 0 v = v(s0) + v(s1) + v(s2) + v(s3) + v(s4) + v(s5) + v(s6) + v(s7)
bout p2  0 v = 0.3 + v(o0) + v(o1) + v(o2) + v(o3) + v(o4) + v(o5) + v(o6) + v(o7)

.control
set num_threads=1
tran 0.5p 21n 0 1p
write tran.raw v(src) v(p2)
.endc

.end
