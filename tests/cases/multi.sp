Three analyses of one divider, for a raw file of several plots
* ============================================================================
* multi.sp    Operating point, AC and transient of a divider
* ============================================================================

vs s 0 dc 0.8 ac 1 sin(0.8 0.2 1g)
r1 s  p1 50
r2 p1 0  150

.op
.ac lin 11 1g 11g
.tran 10p 2n

.end
