==========================
Yamuna-Delay timing model
==========================

The timed real-number model (rtl/ttd_model.sv) stands for the analog macro
in logic simulation. It passes RF_IN to RF_OUT through the taps that SEL
turns on, each with its own transport delay and gain, and drives FLAG as
the window comparator does. Its parameters are read at time zero from a
file that the model testbench writes for one corner from the transistor
runs of that corner, so no figure of the macro is typed into the model.

1. Equations
============

With every tap state k given a delay tau_k and a gain g_k at 22 GHz, the
output is

    RF_OUT(t) = sum over SEL[k] = 1 of g_k RF_IN(t - tau_k)

and g_off RF_IN(t - tau_off) with every tap off. FLAG is

    FLAG(t) = ready(t) W(SEL(t - t_settle))

where W is high for one tap of a healthy state and low with no tap or two
taps on, and t_settle is the rise or fall time of FLAG after SEL moves.
ready rises flag_start after VDD reaches the corner value, and the RF path
passes nothing until bias_settle after that moment, when VB has settled
within 10 mV. Both drop at once with VDD.

The delay tau_k is the group delay of S21 weighted by \|S21\|^2 and by the
power spectrum of the 10-cycle Hann burst of the whole-circuit transient.
The energy centroid of a burst moves by exactly this delay through a
linear path, so the model's arrival agrees with the transistors' where the
echo ripple tilts the delay across the burst's spectrum.

2. Pins
=======

The pins are those of the macro and are given in the following table.

=======  =========  ==============================================
Pin      Type       Function
=======  =========  ==============================================
RF_IN    real       RF input
RF_OUT   real       RF output
SEL      logic 7:0  Tap selects from ttd_ctrl
FLAG     logic      Bias flag of the window comparator
VDD      real       Supply in volts
=======  =========  ==============================================

3. Parameter file
=================

The file is named by the plusarg +ttd_model=FILE and holds one line for
each entry of the following table, 15 lines in all. A missing, repeated or
unknown entry stops the simulation.

==================================  ===========================================
Line                                Source in the model testbench
==================================  ===========================================
vdd_v V                             The corner's supply
flag_start_ns T                     FLAG rising after a 100 ns supply ramp
bias_settle_ns T                    VB within 10 mV of its final value
flag_rise_ns T                      FLAG rising after SEL7 turns on from all-off
flag_fall_ns T                      FLAG falling after SEL0 turns off
flag_two F                          FLAG at the operating point with two taps on
state K DELAY_PS GAIN FLAG          Weighted group delay, 22 GHz S21 and FLAG
off DELAY_PS GAIN FLAG              The same with every tap off
==================================  ===========================================

4. Testbench
============

The model testbench runs at every corner. It simulates the macro at the
transistor level in ngspice (the core from its extracted layout), writes
the parameter file, times one burst in states 0 and 7 through the
transistors and through the model, and prints state7_error_ps. It then
runs benches/ttd_model_tb.sv, in which ttd_ctrl drives the model and reads
its FLAG, and prints bench_failures. That testbench checks the following
against a healthy part:

- FLAG low until the bias has started, and no RF until VB has settled.
- Each DLY code with EN high selects exactly its tap, FLAG is high, and
  the burst arrives with that state's delay (within 0.2 ps) and gain
  (within 1%), later than the code before.
- EN low turns every tap off, FLAG is low and the burst passes at the
  all-off gain.
- The test sequence at TCK of 10 MHz steps through states 0 to 7 and
  all-off, returns 1 for each state and 0 for all-off on TDO (state 0
  first), and holds all-off until TEST falls.

The delay step and flatness limits are not checked there, since they
have rows of their own on the S-parameter testbench.
