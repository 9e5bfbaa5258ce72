Ideal lossless line of 100 ps, driven at each port in turn
* ============================================================================
* tline.sp    Matched ideal line with an exact delay
* ============================================================================

* Ports
vs1 s1 0 dc 0 ac 1
rs1 s1 p1 50
vs2 s2 0 dc 0 ac 0
rs2 s2 p2 50

* Line
t1 p1 0 p2 0 z0=50 td=100p

.control
set num_threads=1
ac lin 157 1g 40g
write tline_1.raw v(p1) v(p2)
alter vs1 acmag=0
alter vs2 acmag=1
ac lin 157 1g 40g
write tline_2.raw v(p1) v(p2)
.endc

.end
