Ten-section LC ladder, driven at each port in turn
* ============================================================================
* ladder.sp    Lumped LC ladder with an analytic group delay
* ============================================================================

* Ports
vs1 s1 0 dc 0 ac 1
rs1 s1 p1 50
vs2 s2 0 dc 0 ac 0
rs2 s2 p2 50

* Sections        series L, shunt C; sqrt(L/C) = 50 ohm, sqrt(L*C) = 2.5 ps
l1  p1 n1 125p
c1  n1 0  50f
l2  n1 n2 125p
c2  n2 0  50f
l3  n2 n3 125p
c3  n3 0  50f
l4  n3 n4 125p
c4  n4 0  50f
l5  n4 n5 125p
c5  n5 0  50f
l6  n5 n6 125p
c6  n6 0  50f
l7  n6 n7 125p
c7  n7 0  50f
l8  n7 n8 125p
c8  n8 0  50f
l9  n8 n9 125p
c9  n9 0  50f
l10 n9 p2 125p
c10 p2 0  50f

.control
set num_threads=1
ac lin 200 0.1g 20g
write ladder_1.raw v(p1) v(p2)
alter vs1 acmag=0
alter vs2 acmag=1
ac lin 200 0.1g 20g
write ladder_2.raw v(p1) v(p2)
.endc

.end
