Unbalanced resistive L-pad, driven at each port in turn
* ============================================================================
* pad.sp    Resistive L-pad with known S-parameters
* ============================================================================

* Ports
vs1 s1 0 dc 0 ac 1
rs1 s1 p1 50
vs2 s2 0 dc 0 ac 0
rs2 s2 p2 50

* Pad             S11 = 3/7, S22 = -1/7, S21 = S12 = 2/7
rseries p1 p2 100
rshunt  p2 0  50

.control
set num_threads=1
ac lin 5 1g 5g
write pad_1.raw v(p1) v(p2)
alter vs1 acmag=0
alter vs2 acmag=1
ac lin 5 1g 5g
write pad_2.raw v(p1) v(p2)
.endc

.end
