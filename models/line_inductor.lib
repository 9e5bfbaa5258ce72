* ============================================================================
* line_inductor.lib    Lumped model of the 125 pH line inductor
* ============================================================================

* The series resistance is fixed at omega*L/Q for Q = 15 at 22 GHz, so Q rises
* linearly with frequency across the band. The shunt capacitance of the drawn
* spiral is counted in each node's C_P, not here.

.subckt line_inductor A B
.param l_line = 125p
.param q_line = 15
.param f_q    = 22g
Lseries A mid {l_line}
Rseries mid B {6.283185307*f_q*l_line/q_line}
.ends line_inductor
