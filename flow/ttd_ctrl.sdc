# ============================================================================
# ttd_ctrl.sdc    Tester clock, port budgets and derate of ttd_ctrl
# ============================================================================

current_design ttd_ctrl

# TCK at its 10 MHz limit
set period 100.0
create_clock -name tck -period $period [get_ports TCK]
set_clock_uncertainty 0.25 [get_clocks tck]

# Pins, 20% of the period each side
set_input_delay  [expr {0.2 * $period}] -clock tck [get_ports {DLY[*] EN FLAG TEST}]
set_output_delay [expr {0.2 * $period}] -clock tck [get_ports {SEL[*] TDO}]

# 5% derate on every path
set_timing_derate -early 0.95
set_timing_derate -late  1.05
