=========================
Yamuna-Delay design notes
=========================

Each note records a design failure met on the way, its cause and its fix.
Every figure is from the schematic at tt. Notes 1 to 7 quote hand ngspice
runs of 2026-12-20 on working decks that are not kept. The figures of
notes 8 and 10 come from the run ``bash .ci/run`` on a clean clone of
2026-12-20.

1. Tap gain with a small C_D
============================

The first cut used C_D of 100 fF, four units at 0.5 mA and a 20 um
cascode. S21 in state 0 was -5.3 dB. The base saw only 0.60 of the line
voltage, because the cascode's 1/gm (about 85 ohm) left a Miller gain of
3.3 across C_bc. A 30 um cascode and C_D of 150 to 230 fF raised the base
share and raised S21 to -3.5 to -3.9 dB in that hand run, which fed VB
from an ideal current. With the real bias the clean-clone run gives -4.10
to -3.80 dB.

2. Loss from R_B in the off taps
================================

With R_rep at 3 kohm, each off tap tied its base to ground through
R_B = 1.2 kohm, which shunted every off node with about 0.7 mS. S21 fell
2.7 dB from state 0 to state 7, against 1.4 dB of inductor loss. R_rep was
raised to 15 kohm (R_B 5 to 6 kohm), which cut the shunt by a factor of
five and the slope to 2.1 dB. Five-unit taps for states 4 to 7 and the
C_D trim take out the rest.

3. Off coupling through a shared termination
============================================

The first tap testbench ended both line pieces on one decap and measured
8 fF of "off coupling" that did not depend on the tap. The signal crossed
through the shared termination node and through VDD, whose only path to
ground at RF was the 1 nH pin. The testbench now ends each piece on the
bench supply and keeps the core's two termination decaps on VDD, which
also ground the cascode gates at RF. Measured off coupling fell to 0.02
to 0.03 fF.

4. Group-delay ripple from the terminations
===========================================

The relative delay of state 7 reached 1.9 ps with plain rsil terminations
returned to VDD through 0.2 ohm. The lossy ladder's image impedance has a
reactive part of about -j1.7 ohm at 22 GHz that falls as 1/f, the same as
a series capacitance of 4.3 pF. Each termination decap was made 4.3 pF so
that it serves as that series capacitance, and the ripple fell to 1.4 ps.
A sweep of the decap and R_d together then settled on 6.3 pF and 50.1 ohm,
which left 0.9 ps. The delay rows move by about 0.5 ps for each ohm of
R_d, so they follow the rsil corner and its +3100 ppm/K closely.

5. Comparisons in ngspice control scripts
=========================================

A flag count written as ``let x = v(flag) > 0.6`` was silently empty,
because ngspice reads ``>`` in a control line as output redirection. The
benches use ``gt`` and ``lt``.

6. Operating point of the whole macro
=====================================

Newton, gmin stepping and source stepping all failed on the whole macro,
and ngspice fell back to a transient operating point that took minutes.
The same deck converged in 1 s with the npn13G2 self-heating turned off,
so the thermal nodes of the off taps and the bias core were the cause.
Self-heating stays on in the design. The PTAT core and the replica carry
node seeds, which let true gmin stepping converge at the typical corner.
Elsewhere the operating point is taken from a transient with a 1 us
supply ramp (``optran 1 1 0 10n 3u 1u`` in the configuration), about 15 s
a state. The S-parameter bench reads the flag from the operating point
that each ac analysis keeps, so each state needs two operating points
instead of three.

7. Op-amp gain at high input common mode
========================================

The first op-amp fell to 4 to 35 dB of gain with its inputs at 0.8 to
0.9 V. The PMOS loads took 0.6 V of V_SG and squeezed the input pair's
V_DS, and a 2 um bias diode against a 12 um output sink mirrored with
different narrow-width thresholds. Wider loads with less V_SG, and equal
finger widths in every mirror, brought the gain to 60 dB.

8. Gain margin of the V-to-I loop
=================================

A 4.9 kohm nulling resistor left the op-amp gain flat at high frequency,
and the V-to-I loop had 12 dB of gain margin. A 2.6 kohm resistor gives
21.7 dB.

9. Loop breaking and the transient fallback
===========================================

Both loops close inside ptat_bias, so the block takes a parameter
``loop`` (0 in the macro) that moves the op-amp inputs onto nets where the
loop testbench places its break. A transient fallback operating point
linearises to a dead loop, which reads as a large phase margin. The loop
testbench prints its margins only when both loops show more than 20 dB of gain at 10 Hz, and every
bias testbench prints the core's delta-V_BE, which its own row bounds.

10. Window trip points
======================

The upper trip point of the window reads 1.67 I_unit at tt against the
intended 1.5. The references follow I_3 exactly, but the replica mirror
delivers 6% less than its ratio because its drain sits at VB, 0.3 V
above the V-to-I device's drain, and the sense mirror loses a few percent
more. Not yet fixed: the window rows stand in signoff/pending.

11. Test sequencer in simulation
================================

With TEST held low from time zero, Icarus never sees a falling edge on
the asynchronous clear, so the sequencer state stayed unknown and SEL read
all zero. The outputs are now gated by the TEST level as well as by the
sequencer step.

12. Transient bench details
===========================

A ``.param window`` clashed with the window subcircuit and stopped
ngspice with "Undefined parameter". An adc bridge with different low and
high thresholds left DLY unknown during each edge, so both thresholds are
vdd/2. Step control alone let the 20 mV bursts through at steps far too
coarse for 22 GHz, so a breakpoint grid of 2 ps runs over each burst only.

13. Measurement details
=======================

Pulse arrival times read 0.09 ps early while the source window started
where the burst finder's 5% threshold did, which cut the leading tail of
the source envelope. The source window now reaches half a burst beyond
each end. On an uneven time grid a DC level leaked into the 22 GHz bin of
the fundamental, so the window mean is removed first.

14. Wiring on the output line nodes
===================================

The first drawing of the core put 7.8 fF of wiring on each output line
node that carries a tap, against about 4 fF in the line budget. Of that,
5.2 fF coupled the node to the tap's collector node through the cascode's
interdigitated contact stripes, which ran the full 2 um of every finger,
and through the drain and source straps that crossed the opposite
stripes. The contacts now cover 30% of each finger and the straps stop
short of the opposite stripes. Each such node now carries 4.25 fF, 2.0 fF
of it to the collector node, which is still 0.25 fF over the budget.
Fewer contacts would cut more but add source resistance that the
capacitance-only extraction does not show. These figures come from the
extracted layout (``signoff extract signoff/ttd_core.toml ttd_core``,
2026-12-20).

15. Cascode contacts and the collector node
===========================================

With 30% contacts the output node of each tap still coupled 2.0 fF to its
collector node, and in an off tap that node floats at RF, so the coupling
leaked past the cascode. Moving the drain contacts to the top end of each
finger and the source contacts to the bottom end only brought it to
0.41 fF, because the fringe from every contact's Metal1 still reached the
other terminal's diffusion across the gate. The cascode is now drawn
without the generator. Each drain contact sits in a diffusion tab above
the channel and each source contact in a tab below it, and the gates are
contacted below the source tabs, so no contact metal runs beside the other
terminal's diffusion. The coupling is 0.19 fF a tap and the output line
node wiring fell from 4.25 to 2.49 fF. The tabs need a gate pitch of
0.6 um, which enlarges the drain diffusion. A hand ngspice AC run at tt
puts the drawn drain at 22.2 fF against 18.4 fF for the schematic's
device, and the output shunts are 3.8 fF smaller to keep each node at its
total.

16. Base wiring in the off taps
===============================

With the new cascode and the line shunts sized for the extracted wiring,
the extracted core still read 1.58 to 2.12 ps of relative delay at tt
against 0.52 to 0.89 ps on the schematic. Hand runs of the core testbench
with parts of the extracted wiring removed located the cause in the base
nodes, as the table shows.

=============================================  =============  ==============
Extracted core at tt                           Rel. delay ps  S21 22 GHz dB
=============================================  =============  ==============
Schematic core                                 0.52 to 0.89   -4.10 to -3.80
All extracted wiring                           1.58 to 2.12   -5.16 to -4.38
Without the collector node wiring              1.43 to 1.95   -4.82 to -4.09
Without the base node wiring                   0.51 to 0.95   -4.38 to -4.10
=============================================  =============  ==============

Each base carries 8.5 to 10.5 fF of wiring to ground (the C_D bottom
plate, the base strap and the unit contacts). In an off tap it sits in
series with C_D and adds 6.4 to 8.6 fF to the load on its input line node,
which detuned the ladder. The input shunts now give that load back. In an
on tap the same wiring takes part of the base share, and C_D was raised
by 12% to give it back. Placing C_D with its bottom plate on the input
line would move about 2.5 fF of the base wiring onto the line node, where
the shunt absorbs it, but the tap schematic names the top plate on the
input line, so it was not done.

The extracted core then reads steps of 4.77 to 5.41 ps, 0.57 to 0.93 ps
of relative delay and S21 of -4.53 to -4.15 dB at tt. S21 stays about
0.4 dB under the schematic because of the collector node, which carries
8 fF of wiring and a source diffusion larger than the schematic's device.
Hand runs without that wiring, or with the source diffusion of the first
drawing, recover 0.35 dB and 0.1 dB. The table and these figures come
from the extracted layout on 2026-12-21, the last line of figures from
``signoff sim signoff/ttd_core.toml core --corner tt``.
