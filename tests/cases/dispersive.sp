Hann burst and AC sweep through a dispersive LC ladder
* ============================================================================
* dispersive.sp    Five-section ladder cut off near 32 GHz
* ============================================================================

.param freq   = 22g
.param cycles = 10
.param amp    = 20m
.param tburst = {cycles / freq}
.param start  = 0.5n

* The sections are sized for a cut-off a little above the burst, so the
* group delay rises across its spectrum and the 22 GHz value is not the
* arrival.
bwave burst 0 v = (time > start && time < start + tburst)
+ ? amp * sin(2 * pi * freq * (time - start)) * 0.5 * (1 - cos(2 * pi * (time - start) / tburst))
+ : 0
vac   src burst dc 0 ac 1
rs src p1 50
l1 p1 n1 500p
c1 n1 0  200f
l2 n1 n2 500p
c2 n2 0  200f
l3 n2 n3 500p
c3 n3 0  200f
l4 n3 n4 500p
c4 n4 0  200f
l5 n4 p2 500p
rl p2 0  50

.control
set num_threads=1
ac lin 123 15.9e9 28.1e9
write ac.raw v(p2)
tran 0.25p 3n 0 0.25p
write tran.raw v(src) v(p2)
.endc

.end
