=========================
Yamuna-Delay design notes
=========================

Each note records a design failure met on the way, its cause and its fix.
Every figure is from the schematic unless the note says that it comes
from the extracted layout. Notes 1 to 13 are at tt. Notes 1 to 7
quote hand ngspice runs of 2026-12-20 on working decks that are not kept.
The figures of notes 8 and 10 come from the run ``bash .ci/run`` on a
clean clone of 2026-12-20. From note 14 on, each figure names its corner,
and a figure is either from a hand run on a working deck that is not kept
or from the ``signoff sim`` command given with it.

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

A clear written as a falling edge of TEST alone acts in simulation only
on an edge, so a TEST held low from time zero with TCK idle left the
sequencer unknown after TEST rose, though a flop whose clear is held low
is cleared in silicon. The clear comes from a copy of TEST made in
always_comb, which runs once at time zero after the flops have started,
so a TEST held low from power-up gives them a falling edge. The reset
testbench holds TEST low with no edge and TCK idle until TEST rises, then
runs a whole test and checks the word.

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

17. Replica mirror headroom
===========================

In the first cut the replica's PMOS mirror XMR drained into VB. At ss_cold
VB rose to about 0.91 V, XMR kept 0.20 V of V_SD and ran near triode, and
each unit got 0.30 mA (S21 -6.17 dB in the clean-clone run). The replica
collectors now sit on a node of their own (RC). A third op-amp (XAMP3)
holds RC at VI, the drain of the V-to-I device XMV, and drives VB through
XMRS and R_rep. XMR and XMV then work at the same V_SD at every corner. In
hand runs of 2026-12-20 RC sat within 5 mV of VI at the four corners. The
unit current read by the window testbench (``signoff sim
signoff/yamuna.toml window --corner C``, 2026-12-21) is given in the
following table.

.. list-table::
   :header-rows: 1

   * - Corner
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - Unit current (mA)
     - 0.476
     - 0.345
     - 0.512
     - 0.665

The unit current follows absolute temperature, so the gm of a unit holds.

18. Stability of the replica loop
=================================

The replica loop holds two integrators in series, the op-amp's dominant
pole and the high-impedance RC node, and the replica's transconductance
from VB is high (about 45 mS for five units behind R_rep). With the stock
op-amp (4 pF Miller capacitor) the loop testbench gave 45.9 degrees and
11.4 dB at ss_cold (hand run, 2026-12-20). A larger Miller capacitor alone
left the gain margin near 12.7 dB, because above the nulling zero the
op-amp gain is flat and the poles of VB, the replica bases and RC set the
margin. Capacitance on RC lowers the replica stage's gain there. XAMP3
takes a 130 um Miller capacitor (25 pF, parameter ``cc_side``), and RC
carries 8 pF (XCRC). The loop testbench opens the new loop at the inputs
of XAMP3 and prints it as the third value. Its margins from ``signoff sim
signoff/yamuna.toml loop --corner C`` (2026-12-21) are given in the
following table, as phase margin in degrees over gain margin in dB.

.. list-table::
   :header-rows: 1

   * - Corner
     - PTAT loop
     - V-to-I loop
     - Replica loop
   * - tt
     - 90.3 / 39.4
     - 83.3 / 25.6
     - 66.7 / 19.2
   * - ss_cold
     - 90.6 / 38.3
     - 87.7 / 24.4
     - 69.9 / 18.6
   * - ss_hot
     - 89.7 / 42.5
     - 73.1 / 28.1
     - 86.2 / 25.9
   * - ff_hot
     - 90.0 / 39.8
     - 80.4 / 26.1
     - 60.9 / 19.3

19. Start-up of VB
==================

While VI is still near 0 V after power-up, XAMP3 finds RC and VI level and
drives VB to the supply, so the replica saturates. Once the V-to-I stage
runs, VB must come down through the 25 pF Miller capacitor, slewed by the
op-amp's 4 uA tail. VB settles to within 10 mV 4.2 to 6.8 us after the
supply ramp, against 0.8 to 2.1 us for the PTAT current (``signoff sim
signoff/yamuna.toml startup --corner C``, 2026-12-21, four corners). The
startup testbench prints this as ``vb_settle_us``, which the own row
startup_vb bounds at 10 us. The window testbench now holds off its first
sense step until 10 us. The whole-macro testbenches take their operating
point from a 3 us transient when gmin stepping fails. A hand run of the
bias with one tap of each size at ss_cold, forced onto that same transient
fallback, gave the same VB (0.9123 V) as the direct operating point
(2026-12-20).

20. Collector headroom of the main units
========================================

The fixed-gate cascode of the first cut (30 um in 2 um fingers) left the
main units below the 0.4 V of V_CE to which the HBT model is
characterised (0.31 V at ss_cold, 0.27 V at ss_hot). The cascode's V_GS
falls with its width and, in this model, with its finger width, but a
wider drain loads the output line. Runs of ``signoff sim
signoff/yamuna.toml sparam --corner tt`` on copies of the working tree
(2026-12-20 and 2026-12-21), with the output-line C_P set for the first
cut's off-state node total, are given in the following table. V_CE is
that of tap 5, the lower size, from hand runs at ss_hot.

.. list-table::
   :header-rows: 1

   * - Cascode
     - Drain off (fF)
     - V_CE at ss_hot (V)
     - Relative delay at tt (ps)
   * - 30 um, 15 fingers
     - 16.8
     - 0.29
     - 0.52 to 0.91
   * - 40 um, 4 fingers
     - 22.6
     - 0.375
     - 0.75 to 1.18
   * - 60 um, 12 fingers
     - 31.0
     - 0.42
     - 1.39 to 1.77
   * - 60 um, 6 fingers (five-unit replica)
     - 32.1
     - 0.43
     - 1.38 to 1.78

The wider cascodes push the relative delay past the 1.5 ps limit even
with C_P re-tuned. The 40 um cascode in 10 um fingers passed at tt, but at
ss_hot state 3 fell to -43 dB of S21 with S11 at -11 dB, while its units
drew 0.50 mA each and FLAG read high (``signoff sim signoff/yamuna.toml
sparam --corner ss_hot``, 2026-12-21). The wide fingers carry gate
resistance, which makes the cascode's source look inductive. Through C_bc
that gives the active base a negative conductance, and tap 3, with the
largest C_D, notched its own input line. The cascode is now 40 um in
2 um fingers, as the first cut's were. Its drain is 21.3 fF off and
24.2 fF on, and C_P of output nodes 1 to 8 is 22.8 fF, so each off node
keeps the first cut's 48.2 fF with 4 fF of wiring. Note that the FLAG
check of the S-parameter testbench does not see such an RF failure,
because it reads only the bias.

The own row tap_main_vce bounds V_CE at 0.30 V, from the f_T of one unit
against V_CE at the corner's unit current, given in GHz in the following
table (\|h21\| at 20 GHz times 20 GHz, hand runs of 2026-12-21).

.. list-table::
   :header-rows: 1

   * - V_CE (V)
     - 0.20
     - 0.25
     - 0.30
     - 0.35
     - 0.40
     - 0.50
   * - ss_hot, 0.53 mA
     - 126
     - 141
     - 147
     - 151
     - 155
     - 164
   * - ss_cold, 0.34 mA
     - 187
     - 190
     - 193
     - 196
     - 199
     - 203
   * - ff_hot, 0.64 mA
     - 195
     - 218
     - 227
     - 233
     - 239
     - 250

The tap testbench gives the V_CE of the main units, with the tap's
on-gain and off coupling, in the following table (``signoff sim
signoff/yamuna.toml tap --corner C``, 2026-12-21).
V_CE stays under the model's 0.4 V at both ss corners.

.. list-table::
   :header-rows: 1

   * - Corner
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - V_CE (V)
     - 0.437 to 0.463
     - 0.352 to 0.374
     - 0.338 to 0.368
     - 0.573 to 0.606
   * - Tap on-gain (dB)
     - -3.04 to -0.61
     - -5.05 to -2.56
     - -3.14 to -0.20
     - -1.36 to 1.01
   * - Off coupling (fF)
     - 0.019 to 0.034
     - 0.017 to 0.031
     - 0.024 to 0.042
     - 0.021 to 0.036

An NMOS in the kit's isolbox with its body at its source would remove
the cascode's body effect. It was not tried, because the core is not
drawn yet and Magic holds no isolbox generator, so signoff's DRC and LVS
of such a device could not be checked.

21. Window trip points after the replica repair
===============================================

With XMR at the V_SD of XMV (note 17) the upper trip point falls back
inside its row. The following table gives the trip points from
``signoff sim signoff/yamuna.toml window --corner C`` (2026-12-21).

.. list-table::
   :header-rows: 1

   * - Corner
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - Lower trip (I_unit)
     - 0.498
     - 0.489
     - 0.519
     - 0.490
   * - Upper trip (I_unit)
     - 1.516
     - 1.483
     - 1.579
     - 1.496
   * - FLAG settling (ns)
     - 1.94
     - 2.37
     - 2.08
     - 1.51

22. Replica size and supply power
=================================

A five-unit replica drew 6.05 to 6.58 mW at tt against the 6 mW limit
(``signoff sim signoff/yamuna.toml power --corner tt`` on the working
tree, 2026-12-20). The estimate of 5.8 mW had not counted the 6% of
current that the first cut's replica mirror lost. The replica now has four
units with R_rep at 7.5 kohm, which keeps every tap's R_B at
4 R_rep / (N + 1), and R_3 is 3% longer, for I_3 of 48.5 uA and a unit
current of 0.485 mA. Power is now 5.27 to 5.78 mW (the same command,
2026-12-21). For a five-unit tap the current-ratio sigma is 6.7%, against
8.4% with two replica units.

23. Operating point of the loop testbench
=========================================

With the third loop opened, gmin and source stepping failed at tt. The
transient fallback sees the 1 GH loop breaks as open loops and settled on
a dead core (delta-V_BE 9.3 mV), so no margin was printed. The loop
testbench now seeds the opened op-amp inputs with ``.nodeset``.

24. Gain spread after the bias repairs
======================================

This note records one attempt at the s21_22g_spread_db goal (4.0 dB, with
3.5 dB as the design target). The change is the whole of notes 17 to 22:
the replica loop, four replica units, R_3 3% longer and the 40 um cascode.
Emitter degeneration was not tried. At 12 to 15 ohm a unit it can cut the
area mismatch of the current ratio by about a fifth only, because the
units' own emitter resistance scales with them, and it would have to sit
on every main, sense and replica unit at once. S21 at 22 GHz from
``signoff sim signoff/yamuna.toml sparam --corner C`` (2026-12-21, with
``--samples 10`` at tt) is given in the following table.

.. list-table::
   :header-rows: 1

   * - Run
     - Lowest S21 (dB)
     - Highest S21 (dB)
     - First cut (dB)
   * - tt
     - -3.77
     - -3.32
     - -4.10 to -3.80
   * - ss_cold
     - -5.40
     - -4.92
     - -6.17 lowest
   * - ss_hot
     - -6.33
     - -5.36
     - -6.92 lowest
   * - ff_hot
     - -2.31
     - -1.77
     - -2.28 to -1.96
   * - tt, 10 mismatch samples
     - -4.38
     - -2.48
     - -5.18 to -2.58

The spread is -1.77 dB (ff_hot) less -6.33 dB (ss_hot), or 4.56 dB, so
the goal is still missed. States 4 to 7 at ss_hot carry the termination
echo, which costs them about 1 dB. Without them the lowest figure is
-5.40 dB (ss_cold) and the spread 3.63 dB. The mismatch range fell from
2.60 to 1.90 dB. The corner range is set by the rppd corner of R_3, which
moves every unit current by about 10% (0.665 mA at ff_hot against
0.476 mA at tt). S21 misses the -5 dB target at ss_cold (states 0 to 3)
and at ss_hot, and the s21_22g row at ss_hot (states 4 to 7).

25. Termination decap larger than a drawn cmim
==============================================

Each termination decap was one 6.3 pF cap_cmim of 65 um a side. The kit's
generator draws a cap_cmim of at most 30 um a side, and an array of several
did not match its schematic, so that device could not be drawn. Every decap
is now a set of separate 29 um squares (1.27 pF each).

26. Termination echo, attempt 1: 10 dB rppd pad
===============================================

The far-end rsil terminations follow rsil's sheet spread and its
+3100 ppm/K, so rho ran from about -0.21 (bcs passives at -40 C) to +0.20
(ss_hot) in the first cut. A 10 dB rppd T pad was placed ahead of each
50 ohm rsil. The pad returns the rsil echo 20 dB down, so the end follows
the rppd spread (234 to 286 ohm/sq, +170 ppm/K) instead. The shunt arm is
returned to the termination's decap node VDDT, because a shunt arm to VSS
would draw about 10.8 mA a line. The DC path from the line end to VDDT
stays near 50 ohm, so the output line's DC drop and the cascode headroom
are those of the first cut (about 0.13 V at 2.5 mA, hand figure). The hand
estimate gave a worst \|rho\| of about 0.096 over the five cases.

The offset section count, the decap and the end C_P were then chosen on a
linear model of both lines with kit capacitors and resistors at each corner
and ideal taps, which is not kept. It favoured five offset sections, a
10.1 pF decap (eight 29 um squares) and the pad 3% above its match. The
end C_P stayed at 21 fF.

The design was run on the schematic on 2026-12-20 with
``signoff sim signoff/yamuna.toml sparam --corner CORNER --samples 0`` for
CORNER tt, ss_cold, ss_hot and ff_hot. The case of bcs passives at -40 C is
the -40 C run (listed as ff_hot at -40 C) that the ff_hot command makes for the rows
delay_step_bcs_cold and delay_flatness_bcs_cold, the same case as
``--corner ff_hot --at temp=-40``. In this note and the ones below the
steps are the range over the seven adjacent-state steps, the relative delay
is the worst of states 1 to 7, S21 is the lowest state, and S11 and S22 are
the highest over all states.

The figures are given in the following table.

.. list-table::
   :header-rows: 1

   * - Case
     - Steps (ps)
     - Relative delay (ps)
     - S21 at 22 GHz (dB)
     - S11 (dB)
     - S22 (dB)
     - All-off S21 (dB)
   * - tt
     - 4.69 to 5.29
     - 1.56
     - -4.06
     - -17.9
     - -27.6
     - -51.5
   * - ss_cold
     - 4.80 to 5.46
     - 5.86
     - -6.18
     - -16.5
     - -21.5
     - -52.7
   * - ss_hot
     - 4.57 to 5.80
     - 7.86
     - -6.55
     - -14.7
     - -20.0
     - -52.9
   * - ff_hot
     - 4.28 to 5.62
     - 6.07
     - -2.25
     - -16.2
     - -20.3
     - -50.4
   * - ff_hot at -40 C
     - 4.13 to 5.76
     - 8.02
     - -2.26
     - -16.4
     - -19.6
     - -50.1

Every step met the row, but the steps spread to 4.13 ps with bcs passives
at -40 C and 5.80 ps at ss_hot. The relative delay at tt rose from 0.89 ps
in the first cut to 1.56 ps, which misses the row.

27. Termination echo, attempt 2: 15 dB rppd pad
===============================================

A heavier pad cuts the rsil echo further, to 30 dB down. The 15 dB pad
(series arms 35.6 ohm, shunt arm 18.7 ohm, 2% above its match) replaced the
10 dB pad, and the rest stayed as in attempt 1. The runs are those of
attempt 1 at tt (2026-12-20), ss_hot and ff_hot (2026-12-21). The ss_cold
case is the -40 C run of the ss_hot command, whose settings are exactly
those of ss_cold (ss, 1.14 V, wcs). Attempt 1 ran both and they agreed in
every figure.

The figures are given in the following table.

.. list-table::
   :header-rows: 1

   * - Case
     - Steps (ps)
     - Relative delay (ps)
     - S21 at 22 GHz (dB)
     - S11 (dB)
     - S22 (dB)
     - All-off S21 (dB)
   * - tt
     - 4.67 to 5.32
     - 1.79
     - -4.06
     - -18.0
     - -27.4
     - -51.5
   * - ss_cold
     - 4.74 to 5.62
     - 6.18
     - -6.18
     - -16.4
     - -21.3
     - -52.7
   * - ss_hot
     - 4.67 to 5.69
     - 6.85
     - -6.53
     - -15.0
     - -20.7
     - -52.8
   * - ff_hot
     - 4.24 to 5.69
     - 7.11
     - -2.25
     - -15.9
     - -19.8
     - -50.3
   * - ff_hot at -40 C
     - 4.14 to 5.73
     - 7.73
     - -2.26
     - -16.4
     - -19.8
     - -50.2

The steps were no better than those of attempt 1, because the rppd spread
and not the rsil echo now sets the worst case. The relative delay at tt
rose to 1.79 ps.

28. Termination echo, attempt 3: 10 dB pad 7% above its match
=============================================================

The step pattern of attempts 1 and 2 at tt and ff_hot had the sign of a
termination below the line impedance, so the loaded ladder's impedance is
above the linear model's value. The 10 dB pad of attempt 1 was raised to 7% above its
match (series arms 27.8 ohm, shunt arm 37.6 ohm). The run was
``signoff sim signoff/yamuna.toml sparam --corner tt,ss_hot,ff_hot
--samples 0 -j 2 --out build/echo_a3`` on 2026-12-21, whose -40 C runs give
the ss_cold and bcs cases as in attempt 2.

The figures are given in the following table.

.. list-table::
   :header-rows: 1

   * - Case
     - Steps (ps)
     - Relative delay (ps)
     - S21 at 22 GHz (dB)
     - S11 (dB)
     - S22 (dB)
     - All-off S21 (dB)
   * - tt
     - 4.81 to 5.18
     - 2.09
     - -4.08
     - -17.2
     - -25.9
     - -51.8
   * - ss_cold
     - 4.59 to 5.75
     - 7.58
     - -6.21
     - -15.9
     - -20.4
     - -52.9
   * - ss_hot
     - 4.34 to 5.95
     - 9.98
     - -6.58
     - -14.3
     - -19.0
     - -53.2
   * - ff_hot
     - 4.36 to 5.48
     - 4.40
     - -2.25
     - -16.3
     - -21.5
     - -50.7
   * - ff_hot at -40 C
     - 4.20 to 5.63
     - 6.35
     - -2.26
     - -16.8
     - -20.6
     - -50.4

The steps at tt narrowed to 4.81 to 5.18 ps, but ss_hot moved out to
5.95 ps and the relative delay at tt rose to 2.09 ps. The pad was raised
too far.

29. Termination echo, attempt 4: first-cut offset and decap
===========================================================

The first cut's four offset sections and 6.3 pF decap had been set for the
least ripple on the full circuit at tt, not on the linear model. Both were
restored (five 29 um squares a decap), with the 10 dB pad 4% above its
match (series arms 27.3 ohm, shunt arm 36.5 ohm). The run was that of
attempt 3 with ``--out build/echo_a4``, on 2026-12-21.

The figures are given in the following table.

.. list-table::
   :header-rows: 1

   * - Case
     - Steps (ps)
     - Relative delay (ps)
     - S21 at 22 GHz (dB)
     - S11 (dB)
     - S22 (dB)
     - All-off S21 (dB)
   * - tt
     - 4.70 to 5.29
     - 1.58
     - -4.11
     - -17.6
     - -27.0
     - -48.4
   * - ss_cold
     - 4.75 to 5.19
     - 6.85
     - -6.08
     - -16.2
     - -21.3
     - -49.6
   * - ss_hot
     - 4.71 to 5.20
     - 9.01
     - -6.76
     - -14.5
     - -19.7
     - -49.7
   * - ff_hot
     - 4.57 to 5.37
     - 5.17
     - -2.36
     - -16.4
     - -20.2
     - -47.3
   * - ff_hot at -40 C
     - 4.57 to 5.53
     - 6.86
     - -2.39
     - -16.7
     - -19.5
     - -47.1

The steps held 4.57 to 5.53 ps in all five cases, against 3.67 to 7.24 ps in
the first cut. The relative delay at tt was still 1.58 ps.

30. Termination echo, attempt 5: pad 2% above its match
=======================================================

Attempt 4 left the relative delay at tt just over the row. The pad was
lowered to 2% above its match (series arms 26.5 ohm, shunt arm 35.8 ohm),
with the offset and decap of attempt 4. The run was that of attempt 3 with
``--out build/echo_a5``, on 2026-12-21. A separate run with ``--corner
ss_cold`` gave the same ss_cold figures. Ten mismatch samples at tt
(``--corner tt --samples 10``, 2026-12-21) gave S21 at 22 GHz of -5.15 to
-3.18 dB and no wrong flag.

The figures are given in the following table.

.. list-table::
   :header-rows: 1

   * - Case
     - Steps (ps)
     - Relative delay (ps)
     - S21 at 22 GHz (dB)
     - S11 (dB)
     - S22 (dB)
     - All-off S21 (dB)
   * - tt
     - 4.74 to 5.35
     - 1.39
     - -4.12
     - -18.1
     - -27.7
     - -48.3
   * - ss_cold
     - 4.76 to 5.20
     - 5.77
     - -6.11
     - -16.6
     - -22.1
     - -49.4
   * - ss_hot
     - 4.75 to 5.22
     - 7.84
     - -6.74
     - -14.9
     - -20.5
     - -49.6
   * - ff_hot
     - 4.58 to 5.47
     - 6.16
     - -2.38
     - -16.2
     - -19.5
     - -47.1
   * - ff_hot at -40 C
     - 4.59 to 5.63
     - 7.89
     - -2.42
     - -16.4
     - -18.8
     - -47.0

The steps held 4.58 to 5.63 ps and the relative delay at tt 1.39 ps. This
attempt stays in the design. Against attempt 4 it gives up 0.10 ps of
step at the bcs crossing (5.63 ps against 5.53 ps) for the flatness row at
tt and a lower worst relative delay (7.89 ps against 9.01 ps).

The whole-circuit transient of this attempt was run with ``signoff sim
signoff/yamuna.toml tran --corner ss_hot --samples 0 -j 2 --out
build/echo_tran`` on 2026-12-21. The pulse steps were 6.36, 5.56, 4.77,
6.64, 4.76, 4.47 and 4.61 ps (first cut 2.63 to 8.93 ps), with no wrong
flag, so the function row is still missed at ss_hot in two steps. The
pulse times the delay at 22 GHz alone, where the 7.8 ps ripple of the
relative delay at ss_hot still acts, so this row follows the flatness row
and not the band-mean step.

31. Termination echo, outcome
=============================

The step row is met in all five cases, but the design's aim of 4.5 to
5.5 ps is missed with bcs passives at -40 C (5.63 ps). The flatness row
stays out of reach at ss_cold, ss_hot, ff_hot and the bcs crossing. The
relative delay follows about 100 \|rho\| ps, so it needs the end within 3% of
the line impedance, and the rppd spread alone is 10%. No untrimmed
resistor of the kit holds 3%. The pad also moves the row at ff_hot from a
pass (1.06 ps in the first cut, where rsil's process and temperature
happened to cancel) to a miss.

Among the crossings run outside the locked corners, ss transistors with bcs
passives come closest to the step row, at 4.31 to 5.998 ps at -40 C, so
the largest step sits 0.002 ps inside the limit. The pad of attempt 4
gives 4.31 to 5.90 ps there (``signoff sim crossings/crossings.toml sparam
--corner ss_bcs --samples 0 -j 2``, 2026-12-21), which is the choice if
the tt flatness is given up.

rsil in parallel with rhigh was not run. Behind a 10 dB pad it would only
trim the rsil share of the echo, which is already 20 dB down, while the
rppd spread sets the worst case. A PMOS in parallel driven from V_PTAT was
not run either, because it would carry the output line's DC, has the
wrong temperature sign and adds 70 to 90 fF to the end node.

The pad lowers the DC path at ss_hot to about 58 ohm, against 71 ohm for
rsil alone, so the output line's DC drop there falls from about 0.18 V to
0.15 V at 2.5 mA (hand figures).

S21 at 22 GHz at ss_hot is -6.74 dB, short of the row. The echo no longer
sets it (the eight states lie within 0.6 dB at that corner, against 1.1 dB
in the first cut), so the rest is the bias current at the slow corners.

32. Cascode of 40 um in the drawn core
======================================

The drawn cascode keeps the tab layout of note 15, now with 20 fingers of
2 um. The script gave the drain tabs to the even positions and the last
position to the source, which with an even finger count would have left
the last finger between two source tabs, a shorted device that LVS drops.
The sources now take the even positions, so both ends of the row are
source and every drain tab is shared by two fingers.

With 20 fingers the output node coupled 0.24 fF to the collector node of
its tap, above the 0.2 fF a tap that the drawn core is held to. The drain
contacts are now held 0.6 um off the channel in longer tabs, which brings
the coupling to 0.19 fF a tap (0.21 fF with 0.3 um). The longer tabs add
1.6 fF to the drain.

A hand ngspice AC run at tt with the extracted finger areas and the tap
off puts the drawn drain at 30.8 fF, against 23.7 fF for the schematic's
device. The same run gives 22.2 fF for the drawn 30 um drain and 18.1 fF
for its schematic device, close to the figures of note 15. Output line
nodes 1 to 8 keep the 50.3 fF they had with the 30 um cascode (25.6 fF of
C_P, 22.2 fF of drain and 2.5 fF of wiring), so C_P is now 16.9 fF
(3.30 um squares) with 2.54 fF of wiring. The coupling and wiring figures
come from the extracted layout (``signoff extract signoff/ttd_core.toml
ttd_core``, 2026-12-21).

Note that the schematic core now carries about 7 fF less than the
extracted core on each output node, because its device has the smaller
drain. Its own figures therefore move away from those of the extracted
core, as note 34 shows.

33. Termination pad in the drawn core
=====================================

Each T pad is drawn beside its far-end node with the series arms and the
shunt arm as 12 um wide rppd heads joined by full-width plates on Metal1
to Metal4. The shunt arm sits right above the first series arm, and the
second series arm and the rsil stand in the next column. Magic extracts
no wire resistance here, so the wiring of these 26 to 50 ohm arms was not
checked beyond its construction.

The first drawing failed DRC twice. The Metal2 to Metal4 plate of the pad
node stopped 0.03 um short of the strip that joins the two columns
(M2.b to M4.b), and the TopMetal1 pad of the input end node sat 0.94 um
from the top plate of its line shunt (TM1.b, 1.64 um). The strip now
overlaps the plate, and the pad stands 4.3 um above the shunt.

The pad then loaded the end nodes with more wiring than the rsil alone.
IN9 carries 8.35 fF and OUT13 9.63 fF of extracted wiring, against 3.5 fF
and 3.4 fF before. Of that, 2.2 fF couples each end node to its pad node,
which swings about half of the end node, so half of it loads the line.
Counted that way the end nodes carry 7.0 fF and 8.2 fF, and xcpi9 and
xcpo13 are now 18.0 fF and 16.9 fF (3.41 um and 3.30 um squares), which
keeps each end node at 25 fF. The pad node itself carries 13.7 fF, which
the pad design does not include.

The decaps are now drawn as 29 um squares, as in the schematic, in place
of 29.04 um.

34. Extracted core after the redraw
===================================

The core testbench was run on the extracted core at each corner with
``signoff sim signoff/ttd_core.toml core --corner CORNER`` and on the
schematic at tt with ``--schematic`` added, on 2026-12-21. The last row is
the schematic of the design before this redraw, with the 4.08 um output
shunts. The figures are given in the following table, each as the range
over the states (relative delay over states 1 to 7, S11 and S22 the
highest, all-off S21 the highest).

.. list-table::
   :header-rows: 1

   * - Case
     - Steps (ps)
     - Relative delay (ps)
     - S21 at 22 GHz (dB)
     - S11 (dB)
     - S22 (dB)
     - All-off S21 (dB)
   * - Extracted, tt
     - 4.73 to 5.39
     - 0.56 to 1.16
     - -4.12 to -3.67
     - -18.8
     - -26.1
     - -47.0
   * - Extracted, ss_cold
     - 4.74 to 5.43
     - 2.26 to 6.02
     - -5.65 to -5.28
     - -17.3
     - -21.7
     - -48.1
   * - Extracted, ss_hot
     - 4.71 to 5.23
     - 3.44 to 7.96
     - -6.42 to -6.03
     - -15.5
     - -20.2
     - -48.3
   * - Extracted, ff_hot
     - 4.48 to 5.67
     - 1.99 to 6.50
     - -2.75 to -1.96
     - -17.4
     - -19.3
     - -45.9
   * - Schematic, tt
     - 3.49 to 5.47
     - 2.71 to 6.15
     - -2.89 to -1.78
     - -15.7
     - -18.7
     - -47.9
   * - Schematic before the redraw, tt
     - 4.12 to 5.21
     - 1.86 to 3.68
     - -2.97 to -2.40
     - -15.6
     - -25.2
     - -48.4

The extracted core meets the core step row at every corner and holds the
relative delay at tt to 1.16 ps. The schematic core misses the step row at
tt (3.49 ps), because its output nodes lack the drawn drain and the wiring
that the shunts now assume, and it no longer serves as a close reference
for the extracted core. The relative delay at the other corners follows
the termination spread of note 31.

The whole-macro S-parameter testbench, which also holds the extracted
core, gives the same figures at tt (``signoff sim signoff/yamuna.toml
sparam --corner tt --samples 0``, 2026-12-21).

35. Gain at the slow corners
============================

On the extracted core, with the bias of notes 17 to 22 and the pad of
note 30, S21 at 22 GHz read -6.42 to -6.03 dB at ss_hot, short of the
-6 dB row (``signoff sim signoff/ttd_core.toml core --corner ss_hot``,
2026-12-21). The four-unit replica took 1.94 mA, a third of the supply
current at tt, so it was cut back to two units (R_rep 15 kohm, which
keeps R_B = 2 R_rep / (N + 1) at its drawn values) and R_3 was shortened
from 48.5 to 40.4 um, which raises every unit current by 20% within the
same power. The ratio sigma of the replica goes back from 6.7% to 8.4%.
This is also the third recorded attempt at the s21_22g_spread_db goal.

Its figures on the extracted core, from ``signoff sim signoff/yamuna.toml
sparam --corner C --samples 0`` and ``tran`` on 2026-12-21, are given in
the following table. The bcs case is the ff_hot run at -40 C.

======================  ============  =============  ==============  ============
Case                    Step (ps)     Rel. delay ps  S21 22 GHz dB   Tran step ps
======================  ============  =============  ==============  ============
tt                      4.74 to 5.39  0.64 to 1.23   -3.19 to -2.79  4.76 to 5.35
ss_cold                 4.72 to 5.24  2.61 to 6.10   -4.68 to -4.38  4.52 to 6.03
ss_hot                  4.72 to 5.46  3.06 to 8.03   -5.72 to -5.24  4.32 to 7.81
ff_hot                  4.49 to 5.67  2.00 to 6.48   -1.83 to -1.10  3.87 to 5.91
bcs passives, -40 C     4.52 to 5.80  2.58 to 8.10   -1.29 to -0.29  not run
======================  ============  =============  ==============  ============

S21 now meets the row at every corner, with 0.28 dB to spare at ss_hot
against the 1 dB aimed for. The gain rose by 0.7 dB at ss_hot and by
0.8 dB at ff_hot, so the spread over the corners grew from 4.46 to about
4.6 dB, and the goal stays missed. The power at tt is 4.88 to 5.48 mW
(``power --corner tt``). The main units' V_CE at ss_hot fell from 0.338
to 0.314 V, still above the 0.30 V of tap_main_vce (``tap``, every
corner).

36. Replica loop with two units
===============================

With two replica units the loop testbench at tt settled on a dead PTAT
core (delta-V_BE 9 mV) and printed no margin, and the replica loop had
52 degrees at ff_hot. The operating point comes from a transient through
the 1 GH loop breaks, which hold the opened op-amp inputs at their seeds,
so VB, PV and PG are now seeded as well. The 8 pF on the replica
collectors set the loop's second pole. A 12 pF capacitor there lowered
the ff_hot margin to 46 degrees, and 4 pF raised it to 61 degrees. The
replica loop now has 61 to 79 degrees and 18.9 dB or more over the four
corners (``signoff sim signoff/yamuna.toml loop --schematic``,
2026-12-21). The loop testbench holds no tap cell, so these figures do not
depend on the layout. The op-amp testbench's gate load had stayed at the four-unit
mirror (320 fingers) and was brought back to the 160 fingers of XMR, with
its drain near VI. The op-amp then reads 57.8 to 61.2 dB of gain and 88.9
to 91.1 degrees over the four corners (``signoff sim signoff/yamuna.toml
opamp --samples 0``, 2026-12-21).

37. Crossings and CI time on the drawn core
===========================================

The crossing runs were made again on the final design, with the core
extracted from its layout in the sparam testbench (``make crossings``,
2026-12-21; the figures are in doc/crossings.rst). The tap, op-amp,
window, start-up and loop testbenches meet every row at all four
crossings, so the window's upper trip, which missed at two crossings with
the first bias, now holds. The sparam testbench misses the flatness row
at every crossing (6.2 to 10.3 ps), as it does at the locked corners
other than tt. It also misses the step row with ss transistors and bcs
passives (6.20 ps at 27 C and 6.26 ps at -40 C). That case is not
mended. No locked corner combines slow transistors with fast passives,
so it cannot be kept as a row, and it stands in signoff/pending.

The clean-clone run ``bash .ci/run`` of 2026-12-21 took 32 minutes on
8 cores, while the crossing runs used two more. The macro's spec check
took 18.4 minutes and the core's 12.7 minutes (its core testbench at four
corners). A single sparam run at tt takes about 49 s on the schematic core
and on the extracted one alike (``signoff sim signoff/ttd_core.toml core
--corner tt``, with and without ``--schematic``, 2026-12-20), so the
extraction itself adds little. The added time is the core's own
configuration. A second clean-clone run of 2026-12-21, with the logic
testbench and the flow added and the machine to itself, took 29 minutes
(spec checks of 16.4 and 11.7 minutes).

38. Function row over the recorded designs
==========================================

The function row times a 10-cycle 22 GHz burst through each state, so its
step is the group delay at 22 GHz and carries the echo ripple of the
flatness row, not the band mean of the step row. Its figures for the three
recorded designs are given in the following table, each from the whole-
circuit transient (tran) testbench.

=============================  ============  ============  ============  ============
Design and run                 tt (ps)       ss_cold (ps)  ss_hot (ps)   ff_hot (ps)
=============================  ============  ============  ============  ============
First cut, CI of 2026-12-20    4.83 to 5.33  4.81 to 5.83  2.63 to 8.93  4.54 to 5.01
Pad of note 30, first bias     not run       not run       4.47 to 6.64  not run
Final design, note 35          4.76 to 5.35  4.52 to 6.03  4.32 to 7.81  3.87 to 5.91
=============================  ============  ============  ============  ============

The pad narrowed the ss_hot range, where the first cut's rsil ends sat
furthest from the line, but it moved ff_hot from a pass to a miss, as it
did for the flatness row (note 31). The row follows the flatness row and
stays open with it.

39. Noise figure testbench
==========================

The noise testbench (bench ``noise``) runs ``.noise`` once in each of the
eight states, at that state's own operating point, with the 50 ohm port
fixture of the sparam testbench and a sweep from 16 to 28 GHz in 0.5 GHz
steps. ngspice refers the noise at the output port to the input source
(inoise_spectrum), and that figure holds the noise of the source resistor
at the run's temperature. The noise figure is therefore taken as
NF = 10 log10(inoise^2 / (4 k T0 R_s)) with T0 = 290 K and R_s = 50 ohm,
so at 105 C the source alone accounts for 1.15 dB and at -40 C it lowers
the figure by 0.95 dB. The load resistor stands for the receiver and is
declared noiseless. The first cut counted it and read about 0.85 dB high
at tt (10.69 to 10.97 dB at 22 GHz), because a load behind -3 dB of S21
adds about 2 to the noise factor. The post script is tested on resistive
pads whose noise figure is known. The figure has no row and gates nothing.

The results on the extracted core are given in the following table, each
from ``signoff sim signoff/yamuna.toml noise --corner CORNER --samples 0
--out build/nsim_CORNER`` of 2026-12-21.

=======  ===========================  ====================  ========
Corner   NF at 22 GHz, states 0 to 7  NF over 16 to 28 GHz  Run time
=======  ===========================  ====================  ========
tt       9.85 to 10.12 dB             9.79 to 10.35 dB      1.6 min
ss_cold  9.60 to 10.26 dB             9.43 to 10.49 dB      6.8 min
ss_hot   11.88 to 12.71 dB            11.70 to 13.14 dB     2.1 min
ff_hot   9.97 to 10.43 dB             9.87 to 10.63 dB      1.8 min
=======  ===========================  ====================  ========

The run times were taken with two runs side by side on a shared machine.
At ss_cold the operating point of every state needs the transient start
after gmin stepping fails, as it does in the sparam testbench, which sets
the time there. The first deck found each operating point by its plot
number, and ngspice skipped a number in the tt run (no op3), which voided
the run. The deck now steps back from the integrated-noise plot with
``setplot previous``, so a wrong step names a missing vector and fails.

40. Pulse arrival window at ss_hot
==================================

The model bench first timed its transistor pulse with the output window of
the whole-circuit transient, which runs 1 ns past the end of the burst. At
ss_hot the state-7 arrival then read 48.14 ps against a weighted group
delay of 45.85 ps from the AC run, so the model missed the agreement row
(1.67 ps against 1.5). A finer grid made it worse (52.5 ps at 1 ps and
65.8 ps at 0.5 ps), and a 40 mV burst read 47.10 ps, which ruled out
compression and pointed at the measurement.

The 2 ps grid ends 0.76 ns after the burst starts, and past it the output
is held by a few coarse steps on a slowly wandering level. The baseline fit
is a straight line, so the wander counts as signal energy late in the
window and pulls the centroid late. The output window was cut to 0.3 ns
past the burst, which still holds the longest state delay and the far-end
echo. With it the three grids give 46.09, 45.87 and 45.83 ps and the model
agrees within 0.22 ps at every corner.

The same 1 ns window is used by the tran post script. Measured again with a
0.3 ns window, the raw files of the clean-clone run give the steps in the
following table. The ss_hot step of 7.81 ps is an artefact of the window,
while the misses at ss_cold, ss_hot and ff_hot remain.

=========  =================  =================
Corner     1 ns window (ps)   0.3 ns window (ps)
=========  =================  =================
tt         4.76 to 5.35       4.75 to 5.35
ss_cold    4.52 to 6.03       4.55 to 6.04
ss_hot     4.32 to 7.81       4.51 to 6.38
ff_hot     3.87 to 5.91       3.87 to 5.91
=========  =================  =================

41. Whole-circuit transient in test mode
========================================

The whole-circuit transient (tran) testbench runs the production test
mode. TEST and TCK come from pulse sources with 100 ps edges through
50 ohm. DLY holds code 5 with EN asserted, which the sequencer must override
while it runs. TCK runs at its 10 MHz limit, because FLAG read the same
within 1 mV 50 ns after every tap change as at the edge that latches it,
at all four corners. That leaves half a period in hand. A 10-cycle 22 GHz
burst of 20 mV starts 70 ns into each of states 0 to 7, and the 2 ps
breakpoint grid still runs over each burst only. TDO is driven through
1 kohm into a 1 pF pin and sampled in the middle of each bit. SEL must stay
low from the all-off state until TEST falls, 1.5 periods after the last
bit. The flag_errors figure counts the bits of the TDO word that differ
from the healthy word (1 for states 0 to 7, 0 for all-off). A bit that
cannot be sampled, a bit between the logic levels or a SEL that rises
during the hold leaves the figure out, so the selftest row fails.

TCK starts one period before TEST rises, as a tester clock would. The
sequencer is cleared by a TEST held low from time zero (note 11), so it
needs no TCK edge before TEST rises.

The largest time step is 2 ns, so the TDO shift and the hold run on
coarse steps. Against a 500 ps limit it moved no arrival by more than
0.005 ps at ss_cold and no step by more than 0.03 ps at ss_hot. Removing
the pin loads described below moved the ss_hot steps by up to 0.03 ps as
well, so the steps at ss_hot carry about that much numerical scatter.

The results of ``signoff sim signoff/yamuna.toml tran --corner CORNER
--samples 0`` on 2026-12-21, with the core from its extracted layout, are
given in the following table. The TDO word is read state 0 first. Run
times are wall-clock times with two runs sharing the machine with other
work.

=======  ============  ===========  =========  ========
Corner   Step (ps)     flag_errors  TDO word   Run time
=======  ============  ===========  =========  ========
tt       4.76 to 5.35  0            111111110  4.2 min
ss_cold  4.52 to 6.03  0            111111110  10.3 min
ss_hot   4.35 to 7.84  0            111111110  5.4 min
ff_hot   3.87 to 5.91  0            111111110  4.5 min
=======  ============  ===========  =========  ========

The function rows read as before at tt, ss_cold and ff_hot (note 38). At
ss_hot the steps span 4.35 to 7.84 ps against 4.32 to 7.81 ps, and the
arrivals there sit up to 0.13 ps later than before. The burst now
follows a tap change by 70 ns instead of 100 ns, and the bias at ss_hot
settles more slowly than at the other corners (state 0 draws 4.40 mA
against 4.20 mA before). Settling is the likely cause, but it was not
simulated on its own.

The first version put 1 pF pin loads on TCK and TEST, and its ss_cold
run took 11.4 minutes, against 6.9 minutes for the previous testbench on
the same machine, with as many time points as at the other corners. Runs
stopped at 400 ns took 2.4 minutes on the previous testbench (5569 time
points) and, with EN held low, 4.8 minutes with the pin loads (7507 time
points) and 3.5 minutes without them (7100 time points). Each of these
includes about 1.1 minutes of operating point. The likely cause is that
the adc bridges saw RC edges between the sources' breakpoints, and it
costs the most at ss_cold. The pin capacitors were removed. A time point
at ss_cold still costs about 1.5 times as much as on the previous
testbench, for a reason not found. Holding EN low saved about a tenth in
a run with the pin loads, but EN stays asserted so that the sequencer's
override is tested. The ss_cold run without the pin loads took 10.3
minutes, so it still misses the aim of 8 minutes a run.

42. Planted fault of the model testbench
========================================

The planted circuit fault must move a figure of the model at every
corner. A base resistor R_B of tap 6 drawn at half its length was tried
first, in a scratch copy of the project with the drawn core rebuilt, and
the model testbench did not catch it at tt. FLAG stayed high and the
state-6 gain rose only from 0.721 to 0.788, because R_B carries the base
current alone and halving or doubling it moves the tap current by 10 to
15%, well inside the window of 0.5 to 1.5 times I_unit. Starving the tap
would need about six times the length, which does not fit under the tap.

The fault kept leaves tap 6's sense collector off the SENSE lane, in the
schematic (its pin on a net of its own) and in the drawing (the via2 onto
the lane left out) alike, so the core still matches its schematic in LVS
(``signoff run signoff/ttd_core.toml --only lvs`` on the patched copy,
2026-12-21). The tap still passes RF, but no sense current reaches the
window comparator in state 6. The model then carries FLAG low for state 6,
and its logic testbench counts three failures at each of the four corners
(DLY 6 with FLAG low, test step 6, and the TDO word 111111010 read state 0
first), against none on the clean design (``signoff sim signoff/yamuna.toml model
--corner CORNER --samples 0``, 2026-12-21, on a copy with the drawing's
part of the patch, which alone sets the simulated core).

43. Step with slow transistors and fast passives
================================================

The crossing with ss transistors and HBT and bcs passives misses the step
row at 6.20 ps (27 C) and 6.26 ps (-40 C), between states 4 and 5. The
group delays of that run (``make crossings``, 2026-12-21, extracted core)
show where it comes from. Across 16 to 28 GHz the delay of state 0 rises
from 6.5 to 11.3 ps, that of state 4 falls from 30.9 to 27.1 ps, and that
of state 7 stays at 45.8 ps. The slope is the far-end echo. Its round trip
runs through the sections beyond the selected tap, about 40 ps on the
input line for state 0 and 5 ps for state 7, so its ripple period falls
from 200 GHz at state 7 to about 25 GHz at state 0. Near the width of the
band, the mean over 16 to 28 GHz no longer averages the ripple out, and
each state's mean delay moves by a different amount. With bcs passives
both the pad and the rsil sit below their match, and the relative delay
reaches 9.46 ps, more than at any locked corner.

The step case is therefore the echo of the flatness row and not a second
fault. The echo attempts of notes 26 to 31 show the trade at this
crossing. The pad of attempt 4 met the step there (5.90 ps, schematic
core, first bias) but gave 1.58 ps of relative delay at tt, and a pad
further above its match does the same (note 28 gives 2.09 ps at tt for 7%
above match). The design keeps the flatness row met at tt, which is a row
of the specification, over the step at this crossing, which no locked
corner holds. Notes 45 to 48 give three attempts at this crossing on the
drawn core.


44. Time-out of the model testbench
===================================

The project's CI run of commit ac81374 (2026-12-21) failed after 1911 s.
The part of its output that was printed shows the yamuna spec check
failed and the planted fault tap6_sense_open refused, because its row
logic_with_model failed in the spec run without the fault. The lines
that would give the cause of that row were not in the printed part, so
the cause was not read. The same commit passed in a clean clone here
(1759 s), where the model testbench took 7.4 minutes at ss_cold, most of
it in ten operating points that each need ngspice's transient fallback
(about 40 s each). The testbench carried its own time-out of 10 minutes,
and a run that stops at a time-out gives no value, so a CI host about a
third slower than this machine at ss_cold fails the row. A run here with
the time-out set to 1 minute (``signoff run signoff/yamuna.toml --only
=spec --items=logic_with_model``, 2026-12-21) left the row without a
value at every corner and failed the spec check, as in CI.

The testbench now has no time-out of its own and takes the sign-off
default of 30 minutes. The next clean-clone run (``bash .ci/run`` of
commit 1de166c, 2026-12-21, exit 0 in 2213 s) was slower than the one
before, and its longest runs were the sparam testbench at ss_cold
(19.6 minutes), the core testbench of the drawn core at ss_cold
(19.4 minutes), P1dB at tt (16.4 minutes), the transient at ss_cold
(11.2 minutes) and the model testbench at ss_cold (9.8 minutes). The
sparam, core and P1dB testbenches now have time-outs of 60 minutes, about
three times their runs, and the others keep the 30 minutes of the
default. No row, corner or figure changed.

45. Crossing step, attempt 1: both pads 4% above match
======================================================

The crossing of note 43 puts ss transistors and HBT with bcs passives, and
there both T pads sit furthest below their match. Both pads were raised to
4% above match, with series arms of 27.0 ohm (0.976 um, drawn as 0.975 um)
and shunt arms of 36.5 ohm (1.416 um, drawn as 1.415 um). The rsil ends
and the decaps stayed as in the design. The drawn core was rebuilt with
``make layout`` and the sparam testbench was run with ``signoff sim
signoff/yamuna.toml sparam --samples 0 -j 4`` and ``signoff sim
crossings/crossings.toml sparam --corner ss_bcs --samples 0 -j 2`` in a
copy of the project, on 2026-12-21. The second run also gives the crossing
at -40 C.

The figures are given in the following table, with the core extracted
from its layout. S11 and S22 are the highest over the states.

.. list-table::
   :header-rows: 1

   * - Case
     - Steps (ps)
     - Relative delay (ps)
     - S21 at 22 GHz (dB)
     - S11 (dB)
     - S22 (dB)
     - All-off S21 (dB)
   * - tt
     - 4.73 to 5.34
     - 1.504
     - -3.18 to -2.80
     - -18.0
     - -26.6
     - -47.1
   * - ss_cold
     - 4.69 to 5.13
     - 7.36
     - -4.68 to -4.39
     - -16.6
     - -21.0
     - -48.2
   * - ss_hot
     - 4.68 to 5.21
     - 9.01
     - -5.74 to -5.21
     - -14.8
     - -19.6
     - -48.4
   * - ff_hot
     - 4.47 to 5.59
     - 5.63
     - -1.81 to -1.12
     - -17.3
     - -19.7
     - -46.0
   * - ff_hot at -40 C
     - 4.51 to 5.72
     - 7.22
     - -1.27 to -0.33
     - -17.3
     - -19.1
     - -45.8
   * - ss_bcs
     - 4.19 to 6.12
     - 8.54
     - -4.41 to -3.30
     - -17.8
     - -19.8
     - -46.1
   * - ss_bcs at -40 C
     - 4.18 to 6.18
     - 9.34
     - -4.20 to -3.01
     - -18.1
     - -19.4
     - -46.0

The largest step at the crossing fell by 0.08 ps, to 6.12 ps at 27 C and
6.18 ps at -40 C, which still misses the row. The relative delay at tt
rose to 1.504 ps, just over the row, in states 6 and 7.

46. Crossing step, attempt 2: input-line pad 6% above match
===========================================================

Note 43 gives the input line the longest echo round trip, so only the
input-line pad was raised, to 6% above match (series arms 27.5 ohm at
1.000 um, shunt arm 37.3 ohm at 1.448 um, drawn as 1.45 um). The
output-line pad stayed 2% above match. The drawn core was rebuilt with
``make layout`` and the sparam testbench was run with ``signoff sim
signoff/yamuna.toml sparam --samples 0 -j 4`` and ``signoff sim
crossings/crossings.toml sparam --corner ss_bcs --samples 0 -j 2`` in a
copy of the project, on 2026-12-21. The second run also gives the crossing
at -40 C.

The figures are given in the following table, with the core extracted
from its layout.

.. list-table::
   :header-rows: 1

   * - Case
     - Steps (ps)
     - Relative delay (ps)
     - S21 at 22 GHz (dB)
     - S11 (dB)
     - S22 (dB)
     - All-off S21 (dB)
   * - tt
     - 4.52 to 5.54
     - 1.60
     - -3.30 to -2.69
     - -17.7
     - -25.9
     - -47.1
   * - ss_cold
     - 4.69 to 5.30
     - 5.49
     - -4.79 to -4.41
     - -16.3
     - -21.7
     - -48.2
   * - ss_hot
     - 4.67 to 5.24
     - 7.42
     - -5.80 to -5.20
     - -14.6
     - -20.2
     - -48.4
   * - ff_hot
     - 4.29 to 5.79
     - 7.47
     - -1.94 to -1.01
     - -17.5
     - -19.2
     - -46.0
   * - ff_hot at -40 C
     - 4.33 to 5.91
     - 9.04
     - -1.38 to -0.28
     - -17.5
     - -18.6
     - -45.8
   * - ss_bcs
     - 4.01 to 6.31
     - 10.33
     - -4.48 to -3.20
     - -18.0
     - -19.3
     - -46.1
   * - ss_bcs at -40 C
     - 4.00 to 6.37
     - 11.13
     - -4.60 to -3.03
     - -18.7
     - -18.9
     - -46.0

The largest step at the crossing rose to 6.31 ps at 27 C and 6.37 ps at
-40 C, and the relative delay at tt rose to 1.60 ps. The input-line pad
therefore moves the crossing the wrong way.

47. Crossing step, attempt 3: output-line pad 6% above match
============================================================

From attempts 1 and 2, each percent of offset moves the largest step at
the crossing at -40 C by +0.03 ps on the input-line pad and by -0.07 ps on
the output-line pad. The input-line pad was set to its match (series arms
26.0 ohm at 0.928 um, shunt arm 35.1 ohm at 1.351 um, drawn as 0.93 and
1.35 um) and the output-line pad to 6% above match (series arms 27.5 ohm
at 1.000 um, shunt arm 37.3 ohm at 1.448 um). The drawn core was rebuilt
with ``make layout`` and the sparam testbench was run with ``signoff sim
signoff/yamuna.toml sparam --samples 0 -j 4`` and ``signoff sim
crossings/crossings.toml sparam --corner ss_bcs --samples 0 -j 2`` in a
copy of the project, on 2026-12-21. The second run also gives the crossing
at -40 C.

The figures are given in the following table, with the core extracted
from its layout.

.. list-table::
   :header-rows: 1

   * - Case
     - Steps (ps)
     - Relative delay (ps)
     - S21 at 22 GHz (dB)
     - S11 (dB)
     - S22 (dB)
     - All-off S21 (dB)
   * - tt
     - 4.72 to 5.18
     - 2.96
     - -3.04 to -2.73
     - -18.8
     - -26.1
     - -47.0
   * - ss_cold
     - 4.72 to 5.45
     - 8.76
     - -4.78 to -4.21
     - -17.3
     - -20.5
     - -48.1
   * - ss_hot
     - 4.71 to 5.42
     - 10.78
     - -5.87 to -5.16
     - -15.4
     - -19.2
     - -48.3
   * - ff_hot
     - 4.75 to 5.36
     - 3.52
     - -1.73 to -1.19
     - -16.7
     - -20.1
     - -45.9
   * - ff_hot at -40 C
     - 4.77 to 5.50
     - 5.19
     - -1.17 to -0.37
     - -16.7
     - -19.5
     - -45.8
   * - ss_bcs
     - 4.46 to 5.89
     - 6.59
     - -4.23 to -3.45
     - -17.1
     - -20.3
     - -46.0
   * - ss_bcs at -40 C
     - 4.46 to 5.95
     - 7.40
     - -4.07 to -3.14
     - -17.5
     - -19.9
     - -45.9

The step row is met at the crossing (5.89 ps at 27 C, 5.95 ps at -40 C,
against 5.92 ps from the two slopes above), and the steps lie within
4.46 to 5.95 ps everywhere. The relative delay falls at ff_hot (3.52 ps
against 6.48 ps) and with fast passives at -40 C (5.19 ps against
8.10 ps). It rises at tt to 2.96 ps, which loses the flatness row there,
and at ss_cold and ss_hot to 8.76 and 10.78 ps.

48. Crossing step, outcome
==========================

The design keeps the pads of note 30. The figures of the design are given
in the following table, with the core extracted from its layout, from
the clean-clone CI run of commit ac81374 for the locked corners and from
``make crossings`` of 2026-12-21 for the crossing.

.. list-table::
   :header-rows: 1

   * - Case
     - Steps (ps)
     - Relative delay (ps)
     - S21 at 22 GHz (dB)
     - S11 (dB)
     - S22 (dB)
     - All-off S21 (dB)
   * - tt
     - 4.74 to 5.39
     - 1.23
     - -3.19 to -2.79
     - -18.4
     - -25.9
     - -47.0
   * - ss_cold
     - 4.72 to 5.24
     - 6.10
     - -4.68 to -4.38
     - -17.0
     - -21.7
     - -48.1
   * - ss_hot
     - 4.72 to 5.46
     - 8.03
     - -5.72 to -5.24
     - -15.1
     - -20.2
     - -48.2
   * - ff_hot
     - 4.49 to 5.67
     - 6.48
     - -1.83 to -1.10
     - -17.0
     - -19.2
     - -45.9
   * - ff_hot at -40 C
     - 4.52 to 5.80
     - 8.10
     - -1.29 to -0.29
     - -17.0
     - -18.6
     - -45.7
   * - ss_bcs
     - 4.19 to 6.20
     - 9.46
     - -4.38 to -3.29
     - -17.4
     - -19.3
     - -46.0
   * - ss_bcs at -40 C
     - 4.19 to 6.26
     - 10.27
     - -4.21 to -2.99
     - -17.8
     - -18.9
     - -45.9

The crossing step follows the output-line pad, and the flatness row at tt
needs both pads near 2% above match. Meeting the crossing takes about
3.5% more offset on the output-line pad than the design has, and every
attempt that raised a pad lost the flatness row at tt (1.504, 1.60 and
2.96 ps). The tt row is a row of the specification and is met, while no
locked corner holds the crossing, so the crossing step stays open in
signoff/pending with its best figure of attempt 3 and the figure of the
design. The layouts of the three attempts were not checked by DRC or
LVS, because none of them is kept.

49. Operating point of the S-parameter testbench
================================================

In the clean-clone run ``bash .ci/run`` of commit 6f3f33d (2026-12-21,
extracted core), the sparam testbench logged 18 transient fallbacks
("Note: Transient op started") at ss_cold, 2 at ss_hot and none at tt and
ff_hot. The ten mismatch samples at tt logged 0 to 18 each, 130 in all,
and the core testbench repeated the counts of the nominal corners. Each
fallback took about 40 s at ss_cold, so the testbench ran 22.6 minutes
there against 4.3 minutes at tt.

Plain Newton fails from the zero start at every corner. In hand runs at
ss_cold in state 3 (2026-12-21, extracted core, working decks not kept)
the iterate turned to NaN within 101 iterations, with or without the bias
seeds. With the self-heating of the selected tap's units switched off for
the test, the NaN went away but the selected tap's base node kept
swinging by 47 uV between iterations around the VB seed, so Newton still
did not converge. With self-heating off in every unit it failed in the
same way, and seeding all 64 thermal nodes at 0 V or giving the bias the
exact ss_cold voltages changed nothing. Self-heating stays on in the
design. Dynamic gmin stepping fails at every corner, the true gmin
stepping that follows it converges at tt, ss_hot and ff_hot, and source
stepping converges at ss_cold but not at the warm corners. Source
stepping was never tried, because the third field of the start-up line
``optran 1 1 0 ...`` switches it off. A ``reset`` reloads the circuit
without the stepping fields of that line, so the steps are set in the
deck as options.

The trials are given in the following table. Each found the operating
point of the nine states in turn (op only) on the extracted core, one run
at a time beside other work on the machine.

==========================================================  ============================  ======================
Options                                                     ss_cold                       tt
==========================================================  ============================  ======================
as in CI (gmin stepping, no source stepping)                307 s, 9 fallbacks            64 s, 0 fallbacks
gminsteps=0 srcsteps=1                                      31 s, 1 fallback              not run
gminsteps=0 srcsteps=1 itl2=200                             38 s, 0 fallbacks             85 s, 9 fallbacks
gminsteps=1 srcsteps=1 itl2=200                             229 s, 0 fallbacks            93 s, 0 fallbacks
gminsteps=1 srcsteps=1 gminfactor=100                       144 s, 1 fallback             66 s, 0 fallbacks
gminsteps=1 srcsteps=1 itl2=200 gminfactor=100              116 s, 0 fallbacks            86 s, 0 fallbacks
gminsteps=10 srcsteps=1 itl2=200                            50 s, 0 fallbacks             87 s, 9 fallbacks
==========================================================  ============================  ======================

The sparam and model AC decks now set ``gminsteps=1 srcsteps=1 itl2=200
gminfactor=100``, the last row, and keep the transient as the last
resort. The sparam testbench also drives both ports of a state from one
operating point: one ngspice ``sp`` analysis a state replaces the two
``ac`` runs, and the deck writes the port voltages of each drive, rebuilt
from S, into the same files as before. At tt in state 0 the rebuilt S11,
S21, S12 and S22 differ from the two-drive ``ac`` results by at most
1.7e-10.

A fallback keeps the transient's end state, so the state it leaves was
checked at ss_cold in state 0 (hand runs, 2026-12-21, extracted core).
The results are given in the following table.

============================================  ==============  ==========================
Operating point                               VB (V)          Unit collector current
============================================  ==============  ==========================
3 us transient fallback, as in CI             0.91904693      388.796 uA
20 us transient                               0.91904718      388.798 uA
source stepping, new options                  0.91904718      388.798 uA
============================================  ==============  ==========================

VB and the selected tap's current had settled within the 3 us fallback,
but the fallback's linearization had not. In state 1 at ss_hot, the only
state that fell back there in CI, a 20 us fallback and the true gmin
stepping of the new options reach the same node voltages to within 0.2%
(VB 0.8897321 V in both), yet S21 differs by 0.027 in magnitude. The
selected unit's small-signal parameters (ngspice ``show`` at the
operating point) differ between the two: g_pi is 148 uS after the
fallback against 65 uS after Newton, and g_mu 8.5 uS against 0.004 uS.
With I_B = 2.28 uA at 105 C, I_B / (n V_T) is about 70 uS, so the Newton
values are the consistent ones and the fallback leaves extra junction
conductance in the linearization. The off taps' collector nodes, which
carry only leakage, also differ (0.873 V after a 20 us fallback against
0.911 V converged, state 6 at ss_cold). The fallback figures therefore
move when the same state converges by Newton. At ss_hot state 1 moved by
up to 0.20 dB in S21 and 0.24 ps in the two steps next to it. At ss_cold,
where every state fell back, S11 moved by up to 0.022 dB, S21 by up to
0.014 dB and the relative delay by up to 0.007 ps. Every state that
converged by Newton in CI gives the same figures to four decimals.

50. Core configuration and P1dB sweep
=====================================

The core configuration's only row, core.step_ps, needs S21 of the eight
states, yet its testbench ran the whole macro sparam deck with all-off
and both ports, 22.8 minutes at ss_cold in the CI run of note 49. The
core configuration now sets ``sparam_states`` to the eight states in its
start-up lines, and the shared sparam deck runs the states that this
list names (all nine when it is unset). The shared post script takes the
argument ``steps`` and then reads port 1 of the eight states and prints
the seven steps alone. ``signoff sim signoff/ttd_core.toml core --corner
ss_cold --samples 0`` (2026-12-21, extracted core) took 1.9 minutes with
no fallback and gave steps of 4.7231 to 5.2380 ps, the steps of the
sparam testbench at that corner.

P1dB at tt swept eleven levels from -30 to 0 dBm in 3 dB steps, one 4 ns
transient each, and took 16.9 minutes in the CI run. The gain falls 1 dB
below its -30 dBm value between -12 and -9 dBm, and the levels above
that point ran longest. The sweep now holds -30, -21, -15, -12 and
-9 dBm, so the interpolation uses the same two levels and the same
small-signal reference. ``signoff sim signoff/yamuna.toml p1db --corner tt
--samples 0`` (2026-12-21, extracted core) took 4.2 minutes and gave
-11.1345 dBm, the CI figure, with the gains at the kept levels equal to
four decimals. If the compression moves past -9 dBm, the post script
finds no crossing and fails.

51. Run times of the sign-off testbenches
=========================================

The clean-clone run ``bash .ci/run`` of commit 6f3f33d (2026-12-21,
extracted core, under ``/usr/bin/time -v``) passed in 33.4 minutes of
wall time on 8 cores and used 149.0 CPU-minutes (8878.6 s user and
62.8 s system). Its run times are given in the following table, each
taken from a run folder as the time from its deck to the end of its
ngspice log (the folder's span for the model testbench). Up to about a
dozen runs shared the 8 cores, so the times are longer than those of a
single run.

=================  ======  =======  ======  ======  ============================
Testbench          tt      ss_cold  ss_hot  ff_hot  Fallbacks (tt, cold, hot, ff)
=================  ======  =======  ======  ======  ============================
sparam             4.3     22.6     5.2     5.1     0, 18, 2, 0
sparam, -40 C      --      --       --      3.5     0 at ff_hot
core               3.9     22.8     5.3     5.6     0, 18, 2, 0
tran               3.9     11.8     5.4     4.6     0, 1, 0, 0
model              2.5     10.6     5.5     5.3     0, 10, 2, 0
tap                0.1     1.7      0.5     0.4     0, 4, 0, 0
p1db               16.9    --       --      --      0
power              3.3     --       --      --      0
flow               4.5     --       --      --      none
=================  ======  =======  ======  ======  ============================

Times are in minutes. The ten mismatch samples of the sparam testbench
at tt took 3.9 to 9.7 minutes each (75.5 in all) with 0 to 18 fallbacks
each (130 in all). The loop, start-up, window and op-amp testbenches
took 0.5 minutes or less a corner with no fallback. Of the planted
faults, tap6_sense_open reran the model testbench at every corner in
6.6 minutes and cascode_gate_on_vb took 0.7 minutes.

After the changes of notes 49 and 50, each changed testbench was run
alone with ``signoff sim CONFIG BENCH --corner CORNER --samples 0``
(``--samples 2`` for the mismatch sample) on 2026-12-21, on the
extracted core, with at most two runs of this work side by side on a
machine that other work kept loaded. The results are given in the
following table.

=====================================  ==========  =========
Run                                    Minutes     Fallbacks
=====================================  ==========  =========
sparam at tt                           1.7         0
sparam at ss_cold                      2.2         0
sparam at ss_hot                       2.3         0
sparam at ff_hot                       2.6         0
sparam at ff_hot and -40 C             2.4         0
sparam, mismatch sample 1 at tt        4.1         8
sparam, mismatch sample 2 at tt        4.2         9
core at ss_cold                        1.9         0
model at ss_cold                       2.4         0
p1db at tt                             4.2         0
=====================================  ==========  =========

Every sparam run at a corner now has no fallback, so the row of at most
one is met there. The mismatch samples at tt still fall back in most
states, because the mismatch defeats true gmin stepping at tt and source
stepping fails at the warm corners. Samples 1 and 2 had 8 and 9
fallbacks in 9 states, against 16 and 18 in 18 before, and their figures
moved by 0.0023 dB at most, because both runs took the same fallback. The sparam run at ss_cold took
1.3 times the run at tt, against an aim of 1.2. The two runs were not
side by side with each other, and the extra time at ss_cold is the
gmin stepping that fails before source stepping converges. The whole CI
run was not repeated here, so its wall time and CPU-minutes after the
changes are not known. The tran testbench is unchanged and its single
fallback at ss_cold costs under a minute of its 11.8.

52. Far-end stretch, attempt 1: ten sections of 2 to 11 ohm
===========================================================

The far ends keep the 10 dB pads of note 30, and a matched lossy stretch
now sits ahead of each pad on both lines. On the input line it follows
IN9, and on the output line it follows the offset sections after OUT13,
so the main path of every state ends before it. Each stretch section has
an rppd R_k in series with its line inductor and an rppd shunt of
Z0^2/(R_k + 1.15 ohm) beside its C_P. The 1.15 ohm is the inductor's own
loss, so R/L = G/C holds for the whole series arm and the stretch stays
at Z0 while it attenuates. The shunt arms return to VDDT, the pad's decap
node, so no DC flows to VSS. IN9 and OUT13 are now full nodes of
48.8 fF, and the last node of each stretch is a half section ahead of its
pad. The inductors stay in yamuna_ttd on the line_inductor model, and
each section brings two core ports on either side of its series arm
(IN_k and INL_k on the input line, OUT_k and OUTL_k on the output line).
The pads, the four offset sections and the decaps were kept, because the
pad's echo now returns about 26 dB further down.

In this attempt each line carries ten sections with R_k rising linearly
from 2 to 11 ohm. Every series arm is 0.5 um long, the generator's
minimum, because the kit's rppd model adds 35 ohm um of contact
resistance at each end, so a 2 ohm arm is 100 um wide. On an ideal-tap
linear model of the lines, with both ends at rho plus or minus 0.09 and
rppd plus or minus 10%, this stretch gives 22 GHz steps of 4.85 to
5.33 ps and a relative delay of at most 4.0 ps, against 4.22 to 6.39 ps
and 8.1 ps with no stretch.

The stretch is drawn in the core as one row of sections outside each
rail, the input line's below the lower VSS rail and the output line's
above the upper one. Each series arm lies along its row, with the node
shunt between the arm and the rail and the shunt arm at its right end,
down to a TopMetal1 VDDT bus along the row's far side that joins the
decap plates. The output pad moved to the left of its decaps, so that
the output row ends at it. The node shunts were sized from the extracted
wiring of each section (``signoff run signoff/ttd_core.toml --only
drawn``, 2026-12-21). With the kit model's own capacitance of each arm,
that wiring puts 39.5 fF on the first section of each line, most of it
on the two heads of the 100 um arm.

The first drawings failed DRC or LVS three times. After the output pad
moved, the VDDT2 strap no longer crossed four of the decap plates, which
LVS found unconnected. The feed from the last input node stood 0.37 um
beyond the pad head's TopMetal1 edge (TM1.a). A 2.24 um last output node
shunt left a 0.08 um notch against the output feed (TM1.b). The strap now
runs from the pad's rsil across all plates, the feed is aligned with the
head's edge, and the output feed is as wide as the node strap.

The schematic core was tried first, at tt (``signoff sim
signoff/yamuna.toml sparam --corner tt --samples 0 --schematic``,
2026-12-21). It gave steps of 3.50 to 5.48 ps and a relative delay of
6.19 ps without the stretch, and 3.64 to 5.79 ps and 6.27 ps with it. The
schematic output nodes lack the drawn cascode drain (note 34), so their
own mismatch sets those figures, and every attempt was run on the core
extracted from its layout instead.

The reference is the design of note 48 without the stretch, from the
clean-clone CI run of commit ac81374 for the locked corners, from ``make
crossings`` of 2026-12-21 for the crossing of ss transistors with bcs
passives, and from the run ``signoff run signoff/yamuna.toml`` of
2026-12-21 on commit 616f02b for the transient step. A rerun of its
ss_cold case here (``signoff sim signoff/yamuna.toml sparam --corner
ss_cold --samples 0``, 2026-12-21) gave the same figures. In this note
and those below, the steps are the range over the seven adjacent-state
steps, the relative delay is the worst of states 1 to 7, S21 at 22 GHz
is the range over the states, S11 and S22 are the highest over all
states, and the transient step is tran.step_ps of the test-mode
transient. The reference figures are given in the following table.

.. list-table::
   :header-rows: 1

   * - Case
     - Steps (ps)
     - Relative delay (ps)
     - S21 at 22 GHz (dB)
     - S11 (dB)
     - S22 (dB)
     - All-off S21 (dB)
     - Transient step (ps)
   * - tt
     - 4.74 to 5.39
     - 1.23
     - -3.19 to -2.79
     - -18.4
     - -25.9
     - -47.0
     - 4.75 to 5.35
   * - ss_cold
     - 4.72 to 5.24
     - 6.10
     - -4.68 to -4.38
     - -17.0
     - -21.7
     - -48.1
     - 4.55 to 6.04
   * - ss_hot
     - 4.72 to 5.46
     - 8.03
     - -5.72 to -5.24
     - -15.1
     - -20.2
     - -48.2
     - 4.52 to 6.40
   * - ff_hot
     - 4.49 to 5.67
     - 6.48
     - -1.83 to -1.10
     - -17.0
     - -19.2
     - -45.9
     - 3.87 to 5.91
   * - ff_hot at -40 C
     - 4.52 to 5.80
     - 8.10
     - -1.29 to -0.29
     - -17.0
     - -18.6
     - -45.7
     - none
   * - ss_bcs
     - 4.19 to 6.20
     - 9.46
     - -4.38 to -3.29
     - -17.4
     - -19.3
     - -46.0
     - none
   * - ss_bcs at -40 C
     - 4.19 to 6.26
     - 10.27
     - -4.21 to -2.99
     - -17.8
     - -18.9
     - -45.9
     - none

Attempt 1 was run in a copy of the project at commit 44080a2 with the
core extracted from its layout, on 2026-12-21, with ``signoff sim
signoff/yamuna.toml sparam --corner CORNER --samples 0 -j 1`` for tt,
ss_hot and ff_hot, ``signoff sim crossings/crossings.toml sparam
--corner ss_bcs --samples 0 -j 1`` and ``signoff sim signoff/yamuna.toml
tran --corner CORNER --samples 0 -j 1`` at the four corners. The ss_cold
case is the -40 C run of the ss_hot command, whose settings are exactly
those of ss_cold, and the bcs case is the -40 C run of the ff_hot
command. The figures are given in the following table.

.. list-table::
   :header-rows: 1

   * - Case
     - Steps (ps)
     - Relative delay (ps)
     - S21 at 22 GHz (dB)
     - S11 (dB)
     - S22 (dB)
     - All-off S21 (dB)
     - Transient step (ps)
   * - tt
     - 4.84 to 5.31
     - 1.76
     - -3.16 to -2.72
     - -18.2
     - -24.7
     - -46.7
     - 4.98 to 5.41
   * - ss_cold
     - 4.95 to 5.70
     - 2.22
     - -4.76 to -4.14
     - -18.8
     - -25.5
     - -48.1
     - 5.05 to 5.57
   * - ss_hot
     - 5.02 to 5.61
     - 1.76
     - -5.66 to -5.28
     - -17.4
     - -25.7
     - -47.9
     - 5.21 to 5.55
   * - ff_hot
     - 4.72 to 5.33
     - 3.04
     - -1.76 to -1.15
     - -16.2
     - -21.0
     - -45.5
     - 4.43 to 5.54
   * - ff_hot at -40 C
     - 4.75 to 5.29
     - 3.24
     - -1.17 to -0.42
     - -16.8
     - -21.5
     - -45.6
     - none
   * - ss_bcs
     - 4.47 to 5.67
     - 4.39
     - -4.22 to -3.38
     - -17.4
     - -21.7
     - -45.8
     - none
   * - ss_bcs at -40 C
     - 4.48 to 5.65
     - 4.49
     - -4.04 to -3.19
     - -18.0
     - -21.8
     - -45.9
     - none

Against the reference, the stretch cut the relative delay at ss_cold
from 6.10 to 2.22 ps and at ss_hot from 8.03 to 1.76 ps, and it brought
the largest step at the crossing of ss transistors with bcs passives from
6.20 to 5.67 ps. S21 at 22 GHz at ss_hot held at -5.66 dB. The relative
delay at tt rose from 1.23 to 1.76 ps, which loses the flatness row there.
At ff_hot and with bcs passives at -40 C it fell
from 6.48 and 8.10 ps to 3.04 and 3.24 ps. The transient step lay within
4.43 to 5.57 ps at the four corners, which meets the function row. In the macro's own operating point at ss_hot the main units of
tap 7 sat at V_CE = 0.3139 V and those of tap 0 at 0.3456 V, against
0.3140 and 0.3457 V without the stretch (note 55).

53. Far-end stretch, attempt 2: sixteen sections of 2 to 9.5 ohm
================================================================

On the linear model a longer stretch with a gentler taper gives a lower
relative delay (at most 2.3 ps), so each line now carries sixteen
sections with R_k rising from 2 to 9.5 ohm in 0.5 ohm steps. The node
shunts were sized again from the extracted wiring, and the rows grew to
the left, which raises the core's area to 94,589 um2. The runs were
those of attempt 1 in a copy at commit 73aa2af, on 2026-12-21, except
that tt was run with ``signoff sim signoff/ttd_core.toml core --corner
tt --samples 0 -j 1``, the same deck and post script without the -40 C
run that the macro configuration adds. The figures are given in the
following table.

.. list-table::
   :header-rows: 1

   * - Case
     - Steps (ps)
     - Relative delay (ps)
     - S21 at 22 GHz (dB)
     - S11 (dB)
     - S22 (dB)
     - All-off S21 (dB)
     - Transient step (ps)
   * - tt
     - 4.86 to 5.41
     - 2.36
     - -3.16 to -2.72
     - -17.8
     - -24.2
     - -51.8
     - 4.78 to 5.57
   * - ss_cold
     - 4.93 to 5.56
     - 1.84
     - -4.70 to -4.20
     - -19.4
     - -26.3
     - -53.8
     - 5.01 to 5.48
   * - ss_hot
     - 5.01 to 5.53
     - 1.95
     - -5.61 to -5.34
     - -17.8
     - -26.3
     - -53.6
     - 5.18 to 5.48
   * - ff_hot
     - 4.68 to 5.47
     - 4.78
     - -1.80 to -1.09
     - -15.8
     - -20.6
     - -49.9
     - 4.21 to 5.73
   * - ff_hot at -40 C
     - 4.70 to 5.43
     - 4.65
     - -1.21 to -0.39
     - -16.4
     - -21.1
     - -50.0
     - none
   * - ss_bcs
     - 4.34 to 5.81
     - 6.69
     - -4.31 to -3.31
     - -17.0
     - -21.3
     - -50.3
     - none
   * - ss_bcs at -40 C
     - 4.35 to 5.79
     - 6.59
     - -4.11 to -3.02
     - -17.6
     - -21.4
     - -50.3
     - none

The longer stretch lowered the relative delay at ss_cold and ss_hot
further, to 1.84 and 1.95 ps, and the all-off S21 to -53.8 dB, but it
raised the relative delay at tt to 2.36 ps. At ff_hot and with bcs
passives at -40 C it rose to 4.78 and 4.65 ps, above attempt 1, and at
the crossing to 6.69 and 6.59 ps, with the largest step at 5.81 ps. The
transient step lay within 4.21 to 5.73 ps at the four corners. The main
units of tap 7 sat at V_CE = 0.3140 V at ss_hot in the macro's own
operating point.

54. Far-end stretch, attempt 3: sections at 52.5 fF
===================================================

Both attempts raised the relative delay at tt, and the longer stretch
raised it more. A third trial of sixteen sections on a slower taper (R_k
from 2 to 10 ohm on a 1.5 power, the linear model's best at 1.8 ps) gave
3.10 ps at tt (``signoff sim signoff/ttd_core.toml core --corner tt
--samples 0``, 2026-12-21, extracted core), and its corner runs were
stopped. The trend followed the number of wide arms, so the section
capacitance of the drawn stretch was measured directly, with AC runs at
22 GHz of the extracted core alone that drove both ends of one series arm
at a time with every other port grounded (hand decks of 2026-12-21, not
kept). With the node shunts of attempt 1, the ten sections held 57.0,
54.7, 53.5, 52.8, 52.3, 52.0, 51.7, 51.4 and 51.3 fF ahead of the half
section, against 50 fF, because the wiring budget of note 52 missed up
to 7 fF on the widest arm. An AC current into IN9 of the same deck, with
the stretch inductors added, found the stretch at about 48 ohm, a
reflection of 0.03 against the plain ladder's image impedance.

Attempt 3 keeps the ten sections and the taper of attempt 1 with two
changes. The first arm is 2.3 ohm (87 um wide), because the 100 um arm
alone loads its section with 46.6 fF and the generator's smallest cmim
(2 um) takes the section to 52.9 fF. The node shunts were then set from
the measured section capacitance. At 50.0 fF a section the stretch's
reflection fell to 0.010, but the relative delay at tt stayed at 1.84 ps.
Its largest part was then the slope of state 0, whose tap sees the whole
input line ahead of it. Sections of 51 and 52.5 fF gave 1.57 and 1.44 ps
at tt, and sections of 49 and 48 fF gave 2.27 and 2.72 ps (each with
``signoff sim signoff/ttd_core.toml core --corner tt --samples 0``,
2026-12-21, extracted core). The sections were therefore set to 52.5 fF,
5% above a plain node, with the node shunts of the following table.

.. list-table::
   :header-rows: 1

   * - Section
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
     - 8
     - 9
     - 10
   * - R_k (ohm)
     - 2.3
     - 3
     - 4
     - 5
     - 6
     - 7
     - 8
     - 9
     - 10
     - 11
   * - Shunt arm (ohm)
     - 723
     - 602
     - 485
     - 406
     - 349
     - 307
     - 273
     - 246
     - 224
     - 411
   * - C_P side (um)
     - 2.75
     - 3.63
     - 4.24
     - 4.57
     - 4.78
     - 4.90
     - 5.00
     - 5.08
     - 5.15
     - 2.42

The last section is the half section ahead of the pad, with twice the
shunt resistance. Attempt 3 was run in a copy at commit 036b266 with the
core extracted from its layout, on 2026-12-21, after the testbench
changes of notes 49 and 50 had been merged (commit eece818). Those runs
were ``signoff sim signoff/yamuna.toml sparam --corner CORNER --samples 0
-j 1`` for tt, ss_hot and ff_hot, the crossing and the transients as in
attempt 1. At tt this sparam run gave the same figures, to four
decimals, as the core configuration's run above, made before the merge.
The ff_hot runs of attempts 1 and 2 and the crossing of attempt 2 were
also made after the merge, and the other runs of those attempts before
it, on the testbench that drove each port with its own ``ac`` run.

The figures are given in the following table.

.. list-table::
   :header-rows: 1

   * - Case
     - Steps (ps)
     - Relative delay (ps)
     - S21 at 22 GHz (dB)
     - S11 (dB)
     - S22 (dB)
     - All-off S21 (dB)
     - Transient step (ps)
   * - tt
     - 4.80 to 5.31
     - 1.44
     - -3.10 to -2.77
     - -18.1
     - -26.3
     - -47.1
     - 4.81 to 5.35
   * - ss_cold
     - 4.92 to 5.56
     - 1.96
     - -4.68 to -4.17
     - -18.6
     - -25.5
     - -48.4
     - 4.86 to 5.74
   * - ss_hot
     - 4.99 to 5.53
     - 2.18
     - -5.67 to -5.32
     - -17.2
     - -25.0
     - -48.3
     - 4.99 to 5.75
   * - ff_hot
     - 4.65 to 5.33
     - 2.30
     - -1.75 to -1.14
     - -16.0
     - -22.3
     - -45.8
     - 4.46 to 5.38
   * - ff_hot at -40 C
     - 4.68 to 5.28
     - 2.09
     - -1.16 to -0.44
     - -16.5
     - -22.9
     - -45.9
     - none
   * - ss_bcs
     - 4.39 to 5.65
     - 3.78
     - -4.25 to -3.37
     - -17.2
     - -23.1
     - -46.1
     - none
   * - ss_bcs at -40 C
     - 4.41 to 5.61
     - 3.71
     - -4.06 to -3.14
     - -17.8
     - -23.3
     - -46.2
     - none

Attempt 3 holds the relative delay at tt to 1.44 ps and keeps the
corners near 2 ps: 1.96 ps at ss_cold, 2.18 ps at ss_hot, 2.30 ps at
ff_hot and 2.09 ps with bcs passives at -40 C, against 6.10 to 8.10 ps
without the stretch. The crossing falls from 9.46 and 10.27 ps to 3.78
and 3.71 ps. Every step lies within 4.39 to 5.65 ps, and the transient
step within 4.46 to 5.75 ps at the four corners, so the function row is
met where it missed at ss_cold, ss_hot and ff_hot. No run gave a wrong
flag. In the macro's own operating point at ss_hot the main units of tap
7 sat at V_CE = 0.3139 V and those of tap 0 at 0.3456 V.

55. Far-end stretch, outcome
============================

The design keeps attempt 3, the only one that holds the flatness row at
tt, with a core a third smaller than that of attempt 2. Its figures are
those of the table of note 54, all on the core extracted from its
layout, and they are compared with the reference of note 52 in the
following table.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Without the stretch
     - Attempt 3
   * - delay_step, the four corners and bcs passives at -40 C (ps)
     - 4.0 to 6.0
     - 4.49 to 5.80
     - 4.65 to 5.56
   * - delay_step, ss_bcs at 27 C and -40 C (ps)
     - 4.0 to 6.0
     - 4.19 to 6.26
     - 4.39 to 5.65
   * - delay_flatness at tt (ps)
     - 1.5 max
     - 1.23
     - 1.44
   * - delay_flatness at ss_cold, ss_hot, ff_hot (ps)
     - 1.5 max
     - 6.10, 8.03, 6.48
     - 1.96, 2.18, 2.30
   * - delay_flatness, bcs passives at -40 C (ps)
     - 1.5 max
     - 8.10
     - 2.09
   * - delay_flatness, ss_bcs at 27 C and -40 C (ps)
     - 1.5 max
     - 9.46, 10.27
     - 3.78, 3.71
   * - function, transient step at the four corners (ps)
     - 4.0 to 6.0
     - 3.87 to 6.40
     - 4.46 to 5.75
   * - s21_22g, lowest (ss_hot, dB)
     - -6 min
     - -5.72
     - -5.67
   * - s11 and s22, highest (dB)
     - -8 max
     - -15.1 and -18.6
     - -16.0 and -22.3
   * - isolation, highest (dB)
     - -20 max
     - -45.7
     - -45.8
   * - tap_main_vce in the macro at ss_hot, tap 7 (V)
     - 0.30 min
     - 0.3140
     - 0.3139

The stretch meets the step row at every corner and at the crossing,
which had missed there, and the function row at every corner, which had
missed at ss_cold, ss_hot and ff_hot. The flatness row stays met at tt
and is missed at the other corners by 0.5 to 0.8 ps and at the crossing
by 2.2 to 2.3 ps. After the three attempts (notes 52 to
54) it stays open. Its best figures are 1.84 ps at ss_cold (attempt 2)
and 1.76 ps at ss_hot (attempt 1), both of which lose tt, and 2.30 ps at
ff_hot, 2.09 ps with bcs passives at -40 C and 3.71 ps at the crossing
(attempt 3). What is left is no longer the far-end echo, which returns
about 26 dB down, but the stretch's own reflection, which the rppd
spread moves (each section's R and G move apart by up to 20%), and the
line's own slope in state 0.

The output line's DC path was kept near Z0 by the shunt arms. Each is
Z0^2/(R_k + 1.15 ohm) and returns to VDDT, so the stretch's DC resistance
stays close to the 51 ohm of the pad and rsil, with the inductors' own
1.15 ohm counted. In the macro's operating point at ss_hot (the sparam
deck with an operating point in place of its sweeps, states 0 and 7,
hand runs of 2026-12-21 on the extracted core) the drop from VDDT2 to
the collector node of tap 7 was 179.9 mV, against 178.2 mV without the
stretch, and V_CE of its main units 0.3139 V against 0.3140 V. The tap
testbench, which holds its own line pieces on rsil to the supply, gives
0.3142 V for the five-unit tap at ss_hot (``signoff sim
signoff/yamuna.toml tap --samples 0``, 2026-12-21, 0.314 to 0.581 V over
the four corners). It stays within 0.3 mV of the macro with and without
the stretch, so the testbench was left as it is.

The drawn core of attempt 3 passes ``signoff run
signoff/ttd_core.toml`` of 2026-12-21 with the testbench changes of
notes 49 and 50 merged: DRC with no error, LVS match, the planted fault
missing_drain_via caught by LVS, and core_delay_step of 4.80 to 5.31 ps
at tt, 4.92 to 5.56 ps at ss_cold, 4.99 to 5.53 ps at ss_hot and 4.65
to 5.33 ps at ff_hot (SIGNOFF PASS). The core is 62,647 um2, against
50,082 um2 without the stretch, because the input row adds 17.7 um below
the lower rail and both rows reach 32 um further to the left, while the
output pad's move beside its decaps takes 16 um off the right end. The
four planted-fault patches apply unchanged (``git apply --check`` in a
scratch copy, 2026-12-21). Note that the schematic core no longer
represents the stretch, because its node shunts are sized for the drawn
arms and wiring, as the output nodes already were (note 34).

The stretch's arms make the operating point slower to find at the warm
corners. The core testbench took 5.6 minutes at ss_hot in the sign-off
run, and single sparam runs took 2.9 to 6.9 minutes, the longest with ss
transistors and bcs passives at 27 C. Their time-outs are now 17 and 21
minutes, about three times those runs. The mismatch samples, the model
and P1dB testbenches were not timed with the stretch. The datasheet's
tables, the crossing runs document and the README's results table were
not regenerated, because no whole sign-off run was made.

56. Gain factors of S21 at 22 GHz
=================================

The spread goal (s21_22g_spread_db, 4.0 dB) is missed by 0.62 dB, with
ss_hot at the bottom and ff_hot at the top. To find which kit setting
sets it, the sparam testbench was run at tt with one corner setting moved
at a time to each end. The cases are the corners of
crossings/factors.toml, which leaves every setting it does not name at
the kit's typical. Every run used the extracted core of ``make layout``
on commit 061f903, with ``signoff sim crossings/factors.toml sparam
--corner C --samples 0 -j 1 --at temp=T`` (T the corner's own
temperature) on 2026-12-21. The cold case is the -40 C run of ``signoff
sim crossings/factors.toml sparam --corner tt --samples 0`` of the same
day. I_unit and V_CE are those of a main unit of tap 7 (state 7), read at
the operating point of a hand run on the deck of each run folder. The
replica unit carried 0.554 mA in every case at 27 C. The figures are
given in the following table, with S21 in dB and the shift of the mean
over the eight states from tt.

.. list-table::
   :header-rows: 1

   * - Case
     - State 0
     - State 7
     - Eight states
     - Mean shift
     - I_unit (mA)
     - V_CE (V)
   * - tt
     - -2.94
     - -2.79
     - -3.19 to -2.79
     - 0
     - 0.527
     - 0.414
   * - res bcs
     - -2.50
     - -2.22
     - -2.70 to -2.19
     - +0.52
     - 0.582
     - 0.400
   * - res wcs
     - -3.37
     - -3.34
     - -3.68 to -3.34
     - -0.50
     - 0.481
     - 0.426
   * - cap bcs
     - -2.98
     - -2.55
     - -3.45 to -2.55
     - -0.08
     - 0.527
     - 0.414
   * - cap wcs
     - -3.00
     - -3.03
     - -3.03 to -2.67
     - +0.04
     - 0.527
     - 0.414
   * - hbt bcs
     - -1.87
     - -1.71
     - -1.99 to -1.66
     - +1.15
     - 0.529
     - 0.414
   * - hbt wcs
     - -3.93
     - -3.82
     - -4.31 to -3.82
     - -1.08
     - 0.525
     - 0.415
   * - process ss
     - -3.14
     - -3.01
     - -3.41 to -3.01
     - -0.23
     - 0.520
     - 0.368
   * - process ff
     - -2.77
     - -2.60
     - -3.00 to -2.60
     - +0.19
     - 0.533
     - 0.464
   * - vdd 1.14 V
     - -3.02
     - -2.86
     - -3.28 to -2.86
     - -0.08
     - 0.526
     - 0.360
   * - vdd 1.32 V
     - -2.83
     - -2.66
     - -3.07 to -2.66
     - +0.13
     - 0.528
     - 0.523
   * - -40 C
     - -2.83
     - -2.58
     - -3.09 to -2.58
     - +0.17
     - 0.427
     - 0.418
   * - 105 C
     - -3.47
     - -3.44
     - -3.70 to -3.44
     - -0.60
     - 0.637
     - 0.404

Ranked by the swing of the mean between the two ends, the factors are
the HBT corner (2.23 dB), the rppd corner through R_3 (1.02 dB), the
temperature (0.77 dB, which moves both extremes alike), the MOS process
(0.42 dB, through the cascode), the supply (0.21 dB) and the cmim corner
(0.12 dB in the mean, 0.9 dB across states because the line impedance
and the far-end echo move with it). The shifts toward ss_hot add up to
-2.45 dB against the -2.55 dB measured there, so the factors act nearly
independently.

The HBT corner moves the gain at an unchanged bias current. Hand runs on
the deck of the tt run, with one VBIC scale factor of the kit's hbt_wcs
section set at a time, gave the shifts of state 0 in the following
table. The rest of the 0.99 dB of hbt_wcs in that state is in the
smaller terms.

.. list-table::
   :header-rows: 1

   * - Parameter (wcs factor)
     - Shift of state 0 (dB)
   * - re (1.27)
     - -0.55
   * - cjc and cjcp (1.13, 1.11)
     - -0.20
   * - cje (1.17)
     - -0.08
   * - is and ibei (0.74, 1.33)
     - -0.05
   * - rcx (1.21)
     - -0.05
   * - tf (1.11)
     - -0.05
   * - rbx (1.12)
     - -0.02

The emitter resistance is therefore the largest single term. It sits in
series with V_T/I_unit, so it takes about a quarter of the unit's
transconductance and carries its own 27% into the gain. The divider d_on
(cje, tf) takes little, and the collector-side capacitance, which the
cascode's source has to charge at 22 GHz, takes twice as much as cje.
The MOS process acts in the same place, through the cascode's
transconductance, while a lower supply that moves V_CE by the same 55 mV
costs only 0.08 dB. Note that the main units draw 3 to 7% less than the
replica, because their V_CE (0.36 to 0.52 V) lies below the replica's
(V_PTAT, 0.45 to 0.73 V).

57. Tap current that follows the HBT base current
=================================================

Note 58 puts the HBT corner first among the gain factors, and its largest
term is the emitter resistance. A bias that holds the gain against the
emitter resistance has to run a replica at a higher current density than
the taps, which costs either a unit's current against the power row or
the mismatch of a one-unit replica, and it moves the tap current against
the window's references. The kit's slow HBT corner also raises the base
current (is 0.74, ibei 1.33, so 1.77 times the base current at a given
collector current), and the base current is available at no cost. The
replica's base resistor R_rep is therefore doubled to 30 kohm, so that it
drops twice what a tap's R_B drops. A tap then runs about 1.2 times the
replica's unit current at tt and more where the base current is high,
which is the slow HBT corner and high temperature. The replica mirror XMR
is narrowed from 160 to 112 fingers (replica_ratio 7) and the window
references follow the tap current through unit_ratio 9, so that the main
units keep their V_CE at ss_hot. Note 60 gives the runs that set these
values. Only spice/ptat_bias.spice changes, and the core and its layout
stay as drawn.

On the deck of the tt run of note 56, with the kit's hbt_wcs and hbt_bcs
scale factors set by hand, state 0 moved by -0.62 and +0.63 dB with R_rep
at 30 kohm (XMR at 122 fingers) against -0.99 and +1.07 dB before. The figures of the design,
all on the extracted core, are given in the following table in dB. The
runs are ``signoff sim signoff/yamuna.toml sparam --corner C --samples 0
-j 1 --at temp=T`` of 2026-12-21. Before is commit 061f903, with tt
from note 56 and ss_cold and the mismatch samples from the results in
section 2 of the project overview. After is commit d0e33b9, which holds
the design of commit f45563a and the S-parameter testbench of note 49
(``--samples 10 -j 2`` for the mismatch samples). The same runs with the
former testbench on commits 1ccfbf7 and f45563a gave the same figures
within 0.01 dB.
I_unit and V_CE are those of a main unit of tap 7, read at the operating
point of hand runs on the decks of the former testbench (ss_cold before
on the -40 C deck of note 56 with the ss_cold libraries).

.. list-table::
   :header-rows: 1

   * - Case
     - S21 before
     - S21 after
     - I_unit before (mA)
     - I_unit after (mA)
     - V_CE after (V)
   * - tt
     - -3.19 to -2.79
     - -3.83 to -3.40
     - 0.527
     - 0.471
     - 0.430
   * - ss_cold
     - -4.68 to -4.38
     - -5.44 to -5.09
     - 0.385
     - 0.338
     - 0.347
   * - ss_hot
     - -5.72 to -5.24
     - -5.60 to -5.10
     - 0.574
     - 0.591
     - 0.309
   * - ff_hot
     - -1.83 to -1.10
     - -2.54 to -1.76
     - 0.718
     - 0.634
     - 0.567
   * - tt, 10 mismatch samples
     - -4.10 to -2.22
     - -4.80 to -2.78
     -
     -
     -

The ratio of the ff_hot to the ss_hot unit current falls from 1.25 to
1.07, so the corners span 3.84 dB instead of 4.62 dB. The mismatch
samples stay inside the corners, so s21_22g_spread_db is -1.76 dB
(ff_hot, state 6) less -5.60 dB (ss_hot, state 5), or 3.84 dB, which
meets the 4.0 dB goal and misses the 3.5 dB target. The flags were right
in every sample. S21 at ss_hot rises by 0.12 dB only, to -5.60 dB, because V_CE at ss_hot
caps its current (note 58), and the -5 dB aimed for is not reached. The
gain at tt falls by 0.6 dB and the one at ss_cold by 0.8 dB, because the
base current is lower there.

The rows that the bias can move are given in the following table, before
(commit 061f903, in a clone of the project) and after (commit f45563a,
the op-amp testbench with its new gate load on commit f10999f),
from ``signoff sim signoff/yamuna.toml B --samples 0 -j 1`` of
2026-12-21 at the four corners, power at tt alone. The loop margins are
given for the PTAT, V-to-I and replica loops.

.. list-table::
   :header-rows: 1

   * - Row
     - Before
     - After
   * - power (mW, tt)
     - 4.88 to 5.48
     - 4.14 to 4.67
   * - tap_main_vce (V)
     - 0.314 (ss_hot) to 0.581
     - 0.309 (ss_hot) to 0.601
   * - tap_on_gain (dB)
     - -4.11 (ss_cold) to 1.81
     - -5.35 (ss_cold) to 1.19
   * - loop phase margin (deg)
     - 61.0 (replica, ff_hot) and more
     - 60.2 (replica, ff_hot) and more
   * - loop gain margin (dB)
     - 18.9 (replica, ss_cold) and more
     - 17.8 (replica, ss_cold) and more
   * - startup (us)
     - 0.84 to 2.11
     - 0.83 to 2.10
   * - startup_vb (us)
     - 4.14 to 6.76
     - 4.19 to 6.83
   * - window_low_trip
     - 0.494 to 0.532
     - 0.469 to 0.513
   * - window_high_trip
     - 1.498 to 1.619
     - 1.428 to 1.567
   * - window_settle (ns)
     - 1.36 to 2.12
     - 1.51 to 2.37
   * - opamp_gain (dB)
     - 57.8 to 61.2
     - 57.8 to 61.2
   * - opamp_phase_margin (deg)
     - 88.9 to 91.1
     - 89.1 to 91.3

At tt the sparam run gave steps of 4.73 to 5.39 ps, 1.18 ps of relative
delay, S11 of -18.7 dB, S22 of -26.0 dB and -46.9 dB all-off, against
4.74 to 5.39 ps, 1.23 ps, -18.4, -25.9 and -47.0 dB before. The flags
were right at every corner.

The compensation rests on the kit's corners, which move the emitter
resistance and the base current together. The kit's statistical models
draw ibei, is and re independently, and there the base current adds a
term of its own. By hand from the corner runs above, about 0.12 of its
14% sigma reaches the tap current, or about 0.08 dB of gain sigma beside
the 0.18 dB of re and the 0.17 dB of rppd. The window's
references follow the tap current only at tt, so their trip ratios move
with the base current by up to 12% at ss_hot (1.428 against the 1.35 of
window_high_trip).

58. V_CE, replica loop and fallback with the larger R_rep
=========================================================

A larger R_rep raises the tap current most at ss_hot, where the main
units have the least V_CE, because the cascode's V_GS grows with the
current (about 0.28 V/mA there). Hand runs on the decks of the sparam
runs of note 57 (states 0 and 7, extracted core, 2026-12-21) gave the
figures of the following table. The ss_cold deck is the -40 C deck of
note 56 with the ss_cold libraries.

.. list-table::
   :header-rows: 1

   * - R_rep, XMR fingers
     - I_unit at ss_hot (mA)
     - V_CE at ss_hot (V)
     - S21 at ss_hot (dB)
     - S21 at ss_cold (dB)
     - S21 at ff_hot (dB)
   * - 15 kohm, 160
     - 0.574
     - 0.314
     - -5.70 to -5.34
     - -4.61 to -4.51
     - -1.58 to -1.11
   * - 45 kohm, 104
     - 0.719
     - 0.274
     - -5.08 to -4.44
     - -4.73 to -4.64
     - -1.66 to -1.19
   * - 30 kohm, 122
     - 0.647
     - 0.293
     - -5.26 to -4.81
     - not run
     - -1.75 to -1.27
   * - 30 kohm, 112
     - 0.591
     - 0.309
     - -5.58 to -5.20
     - -5.33 to -5.31
     - -2.27 to -1.78

The first two larger values left tap_main_vce below its 0.30 V, so the
mirror was narrowed to 112 fingers, which holds ss_hot near its former
current. At 45 kohm the tap would run 1.22 times further above the
replica at ss_hot than at tt, which puts the window's upper trip near
1.33 against the 1.35 of window_high_trip, and ss_cold would become the
lowest corner once the current is brought back, so 30 kohm was kept.

With R_rep at 30 kohm and 4 pF on RC the replica loop had 53.6 degrees
at ff_hot and 59.2 at tt (``signoff sim signoff/yamuna.toml loop
--samples 0 -j 1``, commit 1ccfbf7), with twice the resistance ahead of
the replica's base. 2 pF on RC gives 60.2 degrees at
ff_hot and 17.8 dB or more of gain margin at every corner (the same
command on commit f45563a).

At ss_cold the tap testbench read an on-gain of -4.85 dB with 4 pF on RC
and -5.35 dB with 2 pF, while V_CE agreed to the microvolt. The
testbench reads V_CE at one operating point and the gain at the ac's
own, both through the 3 us transient fallback, while VB settles in
6.8 us at that corner (startup_vb), so the second fallback ends on a VB
that has not settled. The figure stays fallback-dependent until the
operating point converges by Newton. The mismatch samples of note 57
still took 0 to 9 fallbacks each. State 0 of sample 1 read -3.31 dB
with the former S-parameter testbench and 4 pF on RC, and -3.78 dB with
that of note 49 and 2 pF. A hand run on the former deck of that sample
with a 20 us fallback read -3.31 dB again, and a plain op on the new
deck found the same unit current (0.4275 mA) and VB (0.8699 V), so the
difference lies in the operating point that the new testbench's sp
analysis takes for that state, which was not traced further. The spread
figure does not depend on it, because every mismatch figure lies at
than 0.8 dB inside the corners. The sparam run at ss_cold is not
affected in the same way: a hand run on its deck read VB at 0.9119 V in
states 0 and 7, the settled value of the startup testbench.

59. Operating point of the mismatch samples
===========================================

The mismatch samples of the sparam testbench still fall back to the
transient in 8 or 9 of their 9 states (note 51), so their figures carry
the fallback's linearization error of note 49. Hand runs on the deck of
sample 1 at tt, state 0 (``signoff sim signoff/yamuna.toml sparam
--corner tt --samples 2 --at temp=27``, deck run again with ``op``
alone, 2026-12-21, extracted core) showed the following:

- Dynamic and true gmin stepping and source stepping all fail with the
  deck's options, and also with gminfactor 3 or 10, with 20 to 100
  source steps, with ``rshunt=1e12``, with reltol 1e-3, and with node
  seeds on every tap's collector, base and bias node.
- With the mismatch of the MOS devices alone, or of the HBT, resistors
  and capacitors alone, plain Newton converges in under 2 s.
- With seeds on the 22 bias and window nodes at the voltages of the
  fallback's solution (VB 0.87831 V), true gmin stepping converges in
  11 s and gives the same VB to 1e-7. The same seeds rounded to 10 mV
  fail again.

Newton therefore converges from a start close to the sample's own bias
point, which fixed seeds cannot give, because that point moves with
each sample and corner. A two-pass operating point (the transient
fallback, then Newton seeded from its solution) would remove the error,
but ngspice sets seeds only when it reads the deck, and no such pass was
built. The mismatch figures stay those of the fallback.

60. Run times with the stretch and the bias change
==================================================

The clean-clone run ``bash .ci/run`` of commit c510a56 (2026-12-21,
extracted core, under ``/usr/bin/time -v``, with an empty HOME) passed
in 30.9 minutes of wall time on 8 cores and used 129.6 CPU-minutes
(7725.7 s user and 49.0 s system). The run of note 51, on the design
before the stretch, took 33.4 minutes and 149.0 CPU-minutes. The run
times of this run are given in the following table, measured as in
note 51.

=================  ======  =======  ======  ======  ============================
Testbench          tt      ss_cold  ss_hot  ff_hot  Fallbacks (tt, cold, hot, ff)
=================  ======  =======  ======  ======  ============================
sparam             3.3     4.8      4.2     3.8     0, 0, 0, 0
sparam, -40 C      --      --       --      3.4     0 at ff_hot
core               3.3     4.3      4.0     4.0     0, 0, 0, 0
tran               2.8     14.9     5.7     3.8     0, 1, 0, 0
model              2.7     4.0      4.0     3.5     0, 0, 0, 0
tap                0.1     0.5      0.1     0.1     0, 4, 0, 0
p1db               3.8     --       --      --      0
power              2.3     --       --      --      0
flow               1.6     --       --      --      none
=================  ======  =======  ======  ======  ============================

Times are in minutes. The ten mismatch samples of the sparam testbench
at tt took 2.4 to 7.9 minutes each (41.7 in all) with 0 to 9 fallbacks
each (43 in all), against 75.5 minutes and 130 fallbacks before. The
planted fault tap6_sense_open reran the model testbench at every corner
in 3.3 to 5.0 minutes a corner, and the fault check took 8.5 minutes
after the spec check of 22.0 minutes.

The aims and the figures before and after are given in the following
table.

==============================================  ========  ========
Aim                                             Before    After
==============================================  ========  ========
sparam fallbacks a corner (at most 1)           0 to 18   0
sparam fallbacks a mismatch sample              0 to 18   0 to 9
sparam ss_cold over tt, side by side (1.2)      5.3       1.45
whole CI on 8 cores (25 minutes)                33.4      30.9
whole CI CPU-minutes (100)                      149.0     129.6
==============================================  ========  ========

The time saved by the operating points (note 49), the core testbench
and the P1dB sweep (note 50) went in part to the stretch's 40 more nodes
and 20 more inductors. What is left is mainly the transient at ss_cold,
whose 2.1 us test sequence sets the wall time together with the fault
check that follows the spec check, and the mismatch samples, whose
operating points still fall back (note 59).

A second clean-clone run of commit 2979526, which differs from c510a56
only in documents and in rows of signoff/pending without a colon, passed
in 32.2 minutes and 140.5 CPU-minutes on the same machine, with its
values.csv identical to that of c510a56. The spread between the two runs
(1.3 minutes and 11 CPU-minutes) is that of the machine, not of the
design.

61. Parts of the relative delay
===============================

The relative delay of a state is its group delay less that of state 0
across 16 to 28 GHz, so its shape is set by every reflection that either
path sees twice. Three pieces of the line were held ideal one at a time
around the extracted core, at tt, ss_hot, ff_hot, the crossing of ss
transistors with bcs passives (ss_bcs) and the two crossings of the
resistor and capacitor corners at typical transistors (res_wcs_cap_bcs
and res_bcs_cap_wcs): the far ends, the node mix and the on tap's load.
Each part is given as the change of the relative-delay curve of the
worst state of the as-built run at that corner, because peak-to-peak
values of parts do not add.

Method
------

The testbenches are in crossings/parts.toml, which includes the
crossing configuration, and their decks are in crossings/parts/. Each
holds the extracted core (ttd_core with its layout key) through
yamuna_open.spice, the product's analog top with every line node as a
port, the stretch inductors left to the testbench and the termination
straps on ports of their own. The part decks are copies of the sparam
testbench written by crossings/parts/decks.tcl, which takes the port
fixture and the control block from benches/sparam.sp, so the product's
post script reads them. The node-mix deck of tt, whose added capacitors
are all zero, reproduced every figure of the as-built tt run to four
decimals, which checks the copy.

The line node capacitances come from nodecap.sp. Every line node returns
to AC ground through 1 nF and a source of its own, every node of one line
is driven at once at 22 GHz, and the imaginary part of each source's
current gives that node's capacitance to everything but its own line,
the held other line included. This was run in states 0 to 7 and with
every tap off, at each corner. A first run with 1 uF holds gave cascode
drains of 96 to 129 fF wherever the operating point fell back to a
transient, because the holds kept the line near 0 V through the 1 us
ramp, so the holds are 1 nF. At tt the two runs differ by at most
0.13 fF. The runs were ``signoff sim crossings/parts.toml nodecap
--corner CORNER --samples 0 -j 1`` of 2026-12-21 on the extracted core,
and their table is crossings/parts/node_caps.csv. A rerun of the
committed deck at the six corners reproduced it exactly. The operating
point fell back to a transient in two of its eighteen operating points
at ss_bcs and six at res_wcs_cap_bcs. The factor by which
each node class moves against tt, every tap off, is given in the
following table, all extracted.

================  ======  ======  ======  ======  ==========  ==========
Node class        tt      ss_hot  ff_hot  ss_bcs  res_wcs     res_bcs
                  (fF)                            cap_bcs     cap_wcs
================  ======  ======  ======  ======  ==========  ==========
IN1 to IN8        50.12   1.090   0.915   0.991   0.952       1.046
IN9               49.64   1.097   0.904   0.904   0.904       1.097
input stretch     25.67   1.053   0.951   0.950   0.944       1.057
OUT1 to OUT8      49.44   1.048   0.953   0.977   0.967       1.033
OUT9 to OUT13     49.95   1.096   0.904   0.904   0.904       1.096
output stretch    25.71   1.053   0.951   0.950   0.944       1.057
port nodes        27.07   1.087   0.913   0.913   0.913       1.087
================  ======  ======  ======  ======  ==========  ==========

The stretch row is the mean of its INL and IN nodes, 52.7 to 53.4 fF a
section. Where cmim alone moves by 10% (res_wcs_cap_bcs), an input tap
node moves like 48% cmim, an output tap node like 34%, the plain nodes
like 97% and a stretch section like 56%. An input tap node moves with cmim
beyond its own C_P, because its off load is C_D in series with the base.

The parts are the following.

- Far end fixed (sparam_far.sp): after IN9 and OUT13 the stretch, pad,
  rsil termination and decap are rebuilt from plain R and C at tt. The
  arms are the kit's rppd and rsil models at their extracted sizes,
  2.30 to 11.00 ohm in series and 719 to 224 ohm in shunt (409 ohm at
  the half section), and each INL and IN node gets its capacitance at
  tt. The pad arms are 26.4 and 35.9 ohm, the rsil 50.1 ohm, the pad
  nodes 14.0 and 11.6 fF (the arms' model capacitance and the extracted
  wiring) and the decap 6.33 pF. The product's straps carry the fixed
  far ends to VDD, and the core's own stretch ports are left open with
  its VDDT nodes on a 1 Mohm DC tie.
- Far-end resistors fixed (sparam_farr_CORNER.sp): the same, but each
  INL and IN node gets its capacitance as measured at the corner, so
  only the resistors stay at tt.
- Far end without echo (sparam_line_CORNER.sp): 200 plain sections of
  the line inductor and 50 fF, moved by the factor of the plain nodes
  at the corner, with a 1 uH and 51 ohm DC feed. The inductors' loss
  takes about 40 dB off its round trip.
- Node mix at typical (sparam_mix_CORNER.sp): IN9, OUT9 to OUT13 and
  every INL and IN (OUTL and OUT) node of the stretch get an ideal
  capacitor of f C_tt - C_corner, where f is the factor of the tap nodes
  of their own line. The capacitors lie between -3.3 and +4.4 fF, and
  are zero at tt.
- Mix and resistors together (sparam_mixr_CORNER.sp): the node-mix
  capacitors on IN9 and OUT9 to OUT13, and the far end with its
  resistors at tt and its node capacitances of tt moved by the factor of
  the tap nodes of its line.
- On tap as off (sparam_ontap_CORNER.sp): in each state the on tap's
  input and output nodes get the difference between their capacitance
  with another tap on (the mean of the middle three of those seven
  states, so that the output line's DC drop is that of an on state) and
  with their own tap on. An on tap's input node holds 21.7 to 39.0 fF
  more than an off one over the corners, and its output node 1.9 to
  3.5 fF more.

The first fixed far end kept its own straps while the core's VDDT nodes
stayed on theirs. The core's two unused decaps then also decoupled VDD,
which carries part of the input-to-output leakage, and the all-off S21
fell from -47.1 to -52.8 dB with a relative delay of 1.64 ps at tt (the
same command on that earlier deck, 2026-12-21, extracted). With
the product's straps moved to the fixed far ends, the all-off S21 is
-46.9 dB. The fixed far end then gives 1.50 ps at tt against 1.42 ps as
built, and changes the curve of state 3 by 0.34 ps peak to peak. Its
reflection, seen through the first stretch inductor from IN9 and OUT13
with every tap off (``signoff sim crossings/parts.toml farz --corner
CORNER --samples 0 -j 1``, 2026-12-21, extracted), lies within 0.0026 of
the as-built one at tt, and the as-built far end moves from it by 0.006
to 0.019 at the other corners, between 16 and 28 GHz.

Baseline
--------

The as-built figures come from ``signoff sim signoff/yamuna.toml sparam
--corner CORNER --samples 0`` for tt (-j 2), ss_hot and ff_hot (-j 1),
and ``signoff sim crossings/crossings.toml sparam --corner CORNER
--samples 0 -j 1`` for the crossings, on 2026-12-21 at commit ca915ba,
with the core extracted from its layout. Each command also ran its
corner at -40 C. The ss_cold case is the -40 C run of ss_hot, and the
case of bcs passives at -40 C is that of ff_hot. The figures are given in the following
table, all extracted.

========================  ============  ========  ==============  =====  =====  ========
Case                      Steps         Relative  S21 at 22 GHz   S11    S22    All-off
                          (ps)          (ps)      (dB)            (dB)   (dB)   S21 (dB)
========================  ============  ========  ==============  =====  =====  ========
tt                        4.79 to 5.30  1.42      -3.73 to -3.36  -18.4  -26.4  -47.1
tt at -40 C               4.76 to 5.28  1.39      -4.16 to -3.66  -18.9  -26.7  -47.1
ss_hot                    4.99 to 5.53  2.17      -5.55 to -5.20  -17.1  -25.0  -48.3
ss_cold                   4.92 to 5.57  2.01      -5.43 to -4.88  -18.9  -25.5  -48.4
ff_hot                    4.65 to 5.31  2.18      -2.45 to -1.81  -16.4  -22.4  -45.8
ff_hot at -40 C           4.67 to 5.26  1.86      -2.73 to -1.98  -17.0  -23.0  -45.9
ss_bcs                    4.39 to 5.64  3.74      -4.48 to -3.59  -17.3  -23.1  -46.1
ss_bcs at -40 C           4.41 to 5.59  3.58      -4.80 to -3.80  -18.0  -23.4  -46.2
res_wcs_cap_bcs           4.66 to 5.41  3.57      -4.47 to -3.67  -17.8  -22.9  -46.7
res_wcs_cap_bcs at -40 C  4.67 to 5.39  3.49      -4.95 to -4.08  -18.2  -23.1  -46.7
res_bcs_cap_wcs           4.75 to 5.59  4.07      -3.20 to -2.65  -18.0  -23.6  -47.4
res_bcs_cap_wcs at -40 C  4.72 to 5.61  4.11      -3.57 to -2.90  -18.6  -23.8  -47.4
========================  ============  ========  ==============  =====  =====  ========

No run gave a wrong flag. The operating point fell back to a transient in
three states of res_wcs_cap_bcs at 27 C and four of ss_bcs at -40 C, and
in none elsewhere. The two resistor and capacitor crossings miss the
flatness row by 2.0 to 2.6 ps and meet the other rows of the sparam
testbench.

Parts
-----

The part runs were made with ``signoff sim crossings/parts.toml BENCH
--corner CORNER --samples 0 -j 1`` on 2026-12-21 with the decks of
commit 3c58b57 (those of the mix and resistors together, commit
bf97ba2), at 27 C, with the core extracted from its layout. Each was compared with the as-built run of its corner by
crossings/parts/compare.tcl. The relative delay of each run, the worst
of states 1 to 7, is given in the following table, all extracted.

===============  =====  =====  =======  =========  =======  ========  ======  =========
Corner           Worst  As     Far end  Far-end    Far end  Node mix  On tap  Mix and
                 state  built  fixed    resistors  without  at        as off  resistors
                                        fixed      echo     typical           together
===============  =====  =====  =======  =========  =======  ========  ======  =========
tt               3      1.42   1.50     --         1.87     1.42      1.43    --
ss_hot           4      2.17   3.30     2.55       2.75     1.29      2.02    1.62
ff_hot           5      2.18   4.14     2.82       2.29     1.83      2.05    1.36
ss_bcs           4      3.74   5.98     4.51       3.77     2.08      3.67    1.56
res_wcs_cap_bcs  4      3.57   4.90     3.45       2.93     1.18      3.50    1.38
res_bcs_cap_wcs  4      4.07   4.01     3.23       3.62     1.98      3.99    1.60
===============  =====  =====  =======  =========  =======  ========  ======  =========

The change of the worst state's curve from the as-built one is given in
the following table as its peak-to-peak value in ps, with the frequencies
in GHz of its highest and lowest points, all extracted.

================  =================  =================  =================  =================  =================
Corner            Far end fixed      Resistors fixed    Without echo       Node mix           On tap as off
================  =================  =================  =================  =================  =================
tt                0.34 (19.0, 24.4)  --                 1.34 (20.0, 27.6)  0                  0.04 (28.0, 24.3)
ss_hot            1.59 (20.9, 16.0)  0.65 (27.0, 16.0)  1.68 (19.2, 23.2)  2.15 (16.7, 24.6)  0.21 (18.4, 25.1)
ff_hot            2.14 (17.4, 26.5)  1.11 (18.5, 27.5)  2.33 (24.1, 16.5)  2.35 (26.8, 18.3)  0.18 (28.0, 16.0)
ss_bcs            2.39 (16.8, 25.6)  1.24 (17.8, 26.8)  2.58 (24.0, 18.5)  4.50 (26.2, 16.0)  0.07 (26.0, 16.0)
res_wcs_cap_bcs   1.66 (16.0, 23.5)  0.57 (28.0, 17.6)  3.28 (25.0, 17.5)  3.26 (26.3, 17.2)  0.14 (28.0, 16.0)
res_bcs_cap_wcs   1.13 (20.7, 26.3)  1.02 (17.1, 25.4)  2.47 (18.3, 26.4)  3.00 (16.0, 24.8)  0.10 (18.4, 27.0)
================  =================  =================  =================  =================  =================

The slope of state 0's delay across the band, fitted by least squares,
is given in the following table in ps/GHz, all extracted. At tt it is
-0.076 ps/GHz, 0.91 ps across the band.

===============  ======  =======  =========  =======  ==========  ======
Corner           As      Far end  Resistors  Without  Node mix    On tap
                 built   fixed    fixed      echo     at typical  as off
===============  ======  =======  =========  =======  ==========  ======
tt               -0.076  -0.060   --         -0.076   -0.076      -0.077
ss_hot           -0.209  -0.270   -0.225     -0.175   -0.076      -0.202
ff_hot           +0.092  +0.195   +0.133     +0.044   -0.062      +0.086
ss_bcs           +0.223  +0.343   +0.268     +0.144   -0.096      +0.220
res_wcs_cap_bcs  +0.179  +0.258   +0.187     +0.092   -0.052      +0.176
res_bcs_cap_wcs  -0.303  -0.304   -0.262     -0.220   -0.109      -0.301
===============  ======  =======  =========  =======  ==========  ======

With the node mix and the far-end resistors held together, the curve
changes by 2.08, 1.53, 3.47, 3.73 and 3.94 ps peak to peak at ss_hot,
ff_hot, ss_bcs, res_wcs_cap_bcs and res_bcs_cap_wcs, and state 0's slope
is -0.088, -0.020, -0.048, -0.050 and -0.065 ps/GHz.

The operating point fell back to a transient in two states of the fixed
far end at tt, in one to three states of each res_wcs_cap_bcs run and in
one state of the on-tap run at res_bcs_cap_wcs, and no run gave a wrong
flag.

Conclusions
-----------

The node mix is the largest part at every corner away from tt. Held at
typical, it takes the relative delay from 2.17 to 1.29 ps at ss_hot, from
2.18 to 1.83 ps at ff_hot, from 3.74 to 2.08 ps at ss_bcs and from 3.57
and 4.07 ps to 1.18 and 1.98 ps at the resistor and capacitor crossings.
Its curve is a tilt across the band of 2.1 to 4.5 ps, of opposite sign at
the two band edges. The step lies just past the last tap. On the output
line the plain nodes OUT9 to OUT13 move 4.8 to 7.3% further than the
taps. On the input line IN9 moves 0.7 to 8.8% further than the taps, and
the stretch between 3.7% less and 4.1% further.

The far end comes second. A far end that does not move is worse at every
corner but res_bcs_cap_wcs, because the as-built stretch's cmim follows
the line's own nodes, which a fixed one does not. With only its
resistors held at tt, the curve changes by 0.57 to 1.24 ps against the
0.34 ps of the fixed far end's own error at tt. The resistor spread adds
to the figure at the resistor and capacitor crossings (3.57 to 3.45 ps
and 4.07 to 3.23 ps with the resistors fixed) and partly cancels the rest
at ss_hot, ff_hot and ss_bcs, where fixing them raises the figure by 0.4
to 0.8 ps.

The on tap's extra load is the smallest part. It moves the whole curve
by up to 0.27 ps, which the steps take, but changes its shape by only
0.04 to 0.21 ps.

State 0's slope at tt is not set by any of these parts. It stays at
-0.060 to -0.077 ps/GHz with the far end fixed, without echo and with the
on tap loaded as off, so it belongs to the tapped line ahead of the
stretch, the ports and tap 0 itself, which these testbenches do not
separate. The far end's echo leaves it as it is: without echo it is
still -0.076 ps/GHz, but the delay of states 1 to 7 then ripples by 0.71
to 0.81 ps peak to peak against 0.22 to 0.59 ps as built, and the
relative delay at tt rises to 1.87 ps. The far end's echo, which the
stretch's 5% detune sets, therefore holds tt by shaping the other states'
delays, not by cancelling state 0's slope. At the other corners the slope moves to -0.30 to +0.22
ps/GHz, and that motion is the node mix. Held at typical, the slope
returns to -0.05 to -0.11 ps/GHz.

The parts do not add. Held together, the node mix and the far-end
resistors give 1.36 to 1.62 ps at the five corners. That is lower than
either alone at ff_hot, ss_bcs and res_bcs_cap_wcs, but higher than the
node mix alone at ss_hot (1.29 ps) and res_wcs_cap_bcs (1.18 ps), and it
carries the fixed far end's own error of 0.34 ps at tt.

The three planned changes should remove the following.

- Uniform node mix: the node-mix part, so the node-mix column is its
  measure on this core, 1.18 to 2.08 ps at the corners and crossings,
  with ss_hot and res_wcs_cap_bcs then within the row, and the corners'
  motion of state 0's slope. With the resistor part also removed, the
  measure is 1.36 to 1.62 ps, within the row at ff_hot and
  res_wcs_cap_bcs and 0.06 to 0.12 ps above it elsewhere.
- Stretch from a fraction of an ohm with rsil arms and one law: the step
  at the stretch's entry and the resistor spread, the 0.57 to 1.24 ps of
  the resistors' part. The echo of the present entry is also what holds
  tt at 1.42 ps, so without it the tt figure moves toward the 1.87 ps of
  a far end without echo unless the ripple ahead of the stretch is
  reduced as well.
- A stretch of 24 to 32 sections: the far end's remaining echo and its
  motion with the corner, a reflection of 0.006 to 0.019. Its limit is
  the column without echo, which alone leaves 1.87 to 3.77 ps, because
  the node mix remains.

62. Relative delay, attempt 1: uniform node mix
===============================================

A tap node holds about half cmim (its C_P and the C_D share of its off
load) and half HBT, MOS and wiring capacitance, while IN9 and OUT9 to
OUT13 carried no tap and were nearly all cmim. When the cmim corner moved
against the devices, the plain sections therefore moved more than twice
as far as the tap sections, and the step reflected just past the last tap,
ahead of the stretch (the architecture, section 11.1a). In this attempt
IN9 carries a dummy off-tap load and OUT9 to OUT13 each carry a dummy
cascode drain, and each of these nodes keeps its total at tt with a
smaller C_P. The stretch's arms, shunts, node shunts, law and length are
as built.

The dummy load on IN9 is an off tap without its switches: five off
npn13G2 units on one base, held off through a 5 kohm rppd to VSS, and a
C_D of 17.5 um by 8 um (212 fF) from IN9 to that base. The collectors go
to VDDT1, which is the nearest supply and sits at VDD. Each dummy drain
is the taps' 40 um NMOS cascode of 20 fingers of 2 um, drawn as in the
tap, with gate and source at VDD so that it is off while its drain and
gate see the biases of an off tap's cascode. The node shunts were sized
from the extracted nodes, as given in the following table.

=========  =================  =============================  ================
Node       C_P before (um)    C_P after (um)                 Dummy
=========  =================  =============================  ================
IN9        5.65 (48.8 fF)     3.62 (20.3 fF)                 off-tap load
OUT9       5.65 (48.8 fF)     3.29 (16.8 fF)                 cascode drain
OUT10-13   5.65 (48.8 fF)     3.27 (16.6 fF)                 cascode drain
=========  =================  =============================  ================

The dummy load sits below the lower rail, right of the VDDT1 riser, where
the input stretch row ends. IN9's C_P was drawn beside its C_D and carries
the IN9 pin, because in the first drawing a Metal4 route from C_D back to
the line's column (88 um) added about 10 fF of wiring that no corner
moves, which held the node's cmim share at 0.30 against the taps' 0.47.
The dummy drains sit under their nodes' C_P, in the band of the tap
cascodes, on the VDD lane carried on past the last tap. Each has a row of
substrate ties on a VSS lane below it, because the first drawing broke
the latch-up rule LU.b (N+ active in the p-well more than 20 um from a
tie), which the tap cascodes meet through their units' rings. The
drains' jog to an offset node first left a TopMetal1 notch under the node
shunt (TM1.b), so the jog now fills the space up to the node. The
largest C_P on the lines is now 3.96 um instead of 5.65 um, so both rails
moved 1.69 um toward the taps and the stretch rows moved with them. The
core is 640.0 um by 94.5 um (60,484 um2), against 62,647 um2 as built.

No stretch node was given a dummy. The first three stretch nodes hold
78%, 62% and 49% of their capacitance (41, 32 and 26 fF) in their arms
and wiring, which no corner moves, so they cannot reach the taps' mix
while the arms stay as built. The dummy load on IN9 moved by 8.1% at
ss_hot, 5.4% at ss_bcs and -1.0% at res_wcs_cap_bcs. In place of the
11.8 fF C_P of the first stretch node it would therefore give that node
1.018, 1.012 and 0.998 there, against 1.022, 0.978 and 0.978 now and
the taps' 1.089, 0.991 and 0.953, a small gain at the warm corners and a
loss at the crossings of the resistor and capacitor corners. The later
nodes hold 60% to 76% cmim and could take dummies, but their echo
returns through the first sections of the stretch. On the linear model
of the architecture, section 11.1a (ten sections, drawn law, ideal far
ends, cmim and rppd plus or minus 10%), with each node's cmim share set
to the one measured below (0.47 at the input taps, 0.33 at the output
taps), the worst crossing fell from 5.11 ps as built to 2.85 ps with the
plain nodes at the taps' share, and was 3.19 ps when the first three
stretch nodes also took the taps' share (scratch runs of 2026-12-21 on a
copy of the model with a share for each node, not kept). The stretch's
own mix is left to the stretch's redesign, whose arms set it.

The capacitance of every line node was measured on the extracted core
with the testbench crossings/nodecap.sp, run through
crossings/nodecap.toml with ``signoff sim crossings/nodecap.toml nodecap
--corner tt,ss_hot,ff_hot,ss_bcs,res_wcs_cap_bcs,res_bcs_cap_wcs
--samples 0 -j 2`` on 2026-12-21, at commit ca915ba before the change
and at commit dc7d541 after it. The testbench holds the core alone with
all taps off and every line node on its own source at VDD, and drives
all of them together at 22 GHz. No AC current then flows between line
nodes, so each source's current gives its node's capacitance to
everything else. A stretch node includes the line end of its series arm
(INL_k or OUTL_k), and the last node of each line includes the pad's
series arm. The capacitance at tt and the factor C(corner)/C(tt) of each
node are given in the following table, each entry holding the value
before the change and after it.

=====  ============  ============  ============  ============  ===============  ===============
Node   C at tt (fF)  ss_hot        ff_hot        ss_bcs        res_wcs_cap_bcs  res_bcs_cap_wcs
=====  ============  ============  ============  ============  ===============  ===============
IN0    25.0, 25.0    1.094, 1.094  0.906, 0.906  0.906, 0.906  0.906, 0.906     1.094, 1.094
IN1    49.9, 49.9    1.090, 1.090  0.914, 0.914  0.981, 0.981  0.947, 0.947     1.052, 1.052
IN2    49.8, 49.8    1.090, 1.090  0.915, 0.915  0.983, 0.983  0.948, 0.948     1.051, 1.051
IN3    49.8, 49.7    1.089, 1.089  0.915, 0.915  0.987, 0.987  0.951, 0.951     1.048, 1.048
IN4    49.9, 49.8    1.088, 1.088  0.917, 0.916  0.991, 0.991  0.953, 0.953     1.046, 1.046
IN5    49.9, 49.8    1.090, 1.090  0.914, 0.914  0.991, 0.992  0.952, 0.952     1.046, 1.046
IN6    49.9, 49.9    1.090, 1.090  0.915, 0.915  0.994, 0.994  0.954, 0.954     1.045, 1.045
IN7    49.9, 49.9    1.089, 1.089  0.916, 0.916  0.998, 0.998  0.956, 0.956     1.043, 1.043
IN8    49.8, 49.8    1.089, 1.089  0.916, 0.916  1.001, 1.001  0.958, 0.958     1.041, 1.041
IN9    49.6, 49.7    1.097, 1.089  0.904, 0.916  0.904, 0.991  0.904, 0.953     1.096, 1.046
IN10   52.6, 52.6    1.022, 1.022  0.978, 0.978  0.978, 0.978  0.978, 0.978     1.022, 1.022
IN11   52.4, 52.4    1.038, 1.038  0.962, 0.962  0.962, 0.962  0.962, 0.962     1.038, 1.038
IN12   52.5, 52.5    1.052, 1.052  0.949, 0.949  0.949, 0.949  0.949, 0.949     1.051, 1.051
IN13   52.5, 52.5    1.060, 1.060  0.941, 0.941  0.940, 0.940  0.940, 0.940     1.060, 1.060
IN14   52.5, 52.5    1.066, 1.066  0.935, 0.935  0.935, 0.935  0.935, 0.935     1.065, 1.065
IN15   52.6, 52.6    1.069, 1.069  0.932, 0.932  0.932, 0.931  0.931, 0.931     1.069, 1.069
IN16   52.5, 52.5    1.072, 1.072  0.929, 0.929  0.929, 0.929  0.928, 0.928     1.072, 1.072
IN17   52.4, 52.4    1.074, 1.074  0.926, 0.926  0.926, 0.926  0.926, 0.926     1.074, 1.074
IN18   52.6, 52.6    1.076, 1.076  0.925, 0.925  0.924, 0.924  0.924, 0.924     1.076, 1.076
IN19   32.2, 31.8    1.041, 1.041  0.981, 0.980  0.970, 0.969  0.974, 0.974     1.026, 1.026
OUT0   24.9, 25.0    1.095, 1.095  0.906, 0.906  0.906, 0.906  0.906, 0.906     1.094, 1.094
OUT1   49.7, 49.7    1.047, 1.047  0.954, 0.954  0.977, 0.977  0.967, 0.967     1.033, 1.033
OUT2   49.7, 49.7    1.047, 1.047  0.954, 0.954  0.977, 0.977  0.967, 0.967     1.033, 1.033
OUT3   49.7, 49.7    1.047, 1.047  0.954, 0.954  0.977, 0.977  0.967, 0.967     1.033, 1.033
OUT4   49.7, 49.7    1.047, 1.047  0.954, 0.954  0.977, 0.977  0.967, 0.967     1.033, 1.033
OUT5   49.7, 49.7    1.047, 1.047  0.954, 0.954  0.977, 0.977  0.967, 0.967     1.033, 1.033
OUT6   49.7, 49.7    1.047, 1.047  0.954, 0.954  0.977, 0.977  0.967, 0.967     1.033, 1.033
OUT7   49.6, 49.6    1.047, 1.047  0.954, 0.954  0.977, 0.977  0.967, 0.967     1.033, 1.033
OUT8   49.7, 49.7    1.047, 1.047  0.954, 0.954  0.977, 0.977  0.967, 0.967     1.033, 1.033
OUT9   49.8, 49.9    1.096, 1.047  0.904, 0.954  0.904, 0.977  0.904, 0.967     1.096, 1.033
OUT10  50.0, 50.0    1.096, 1.047  0.904, 0.955  0.904, 0.978  0.904, 0.968     1.096, 1.032
OUT11  50.0, 50.0    1.096, 1.047  0.904, 0.955  0.904, 0.978  0.904, 0.968     1.096, 1.032
OUT12  50.0, 50.0    1.096, 1.047  0.904, 0.955  0.904, 0.978  0.904, 0.968     1.096, 1.032
OUT13  50.0, 50.0    1.096, 1.047  0.904, 0.955  0.904, 0.978  0.904, 0.968     1.096, 1.032
OUT14  52.5, 52.5    1.022, 1.022  0.978, 0.978  0.978, 0.978  0.978, 0.978     1.022, 1.022
OUT15  52.5, 52.5    1.038, 1.038  0.962, 0.962  0.962, 0.962  0.962, 0.962     1.038, 1.038
OUT16  52.5, 52.5    1.052, 1.052  0.949, 0.949  0.949, 0.949  0.949, 0.949     1.051, 1.051
OUT17  52.5, 52.5    1.060, 1.060  0.941, 0.941  0.940, 0.940  0.940, 0.940     1.060, 1.060
OUT18  52.5, 52.5    1.065, 1.065  0.935, 0.935  0.935, 0.935  0.935, 0.935     1.065, 1.065
OUT19  52.6, 52.6    1.069, 1.069  0.932, 0.932  0.932, 0.932  0.931, 0.931     1.069, 1.069
OUT20  52.5, 52.4    1.072, 1.072  0.929, 0.929  0.928, 0.928  0.928, 0.928     1.072, 1.072
OUT21  52.5, 52.5    1.074, 1.074  0.927, 0.927  0.926, 0.926  0.926, 0.926     1.074, 1.074
OUT22  52.6, 52.6    1.076, 1.076  0.925, 0.925  0.924, 0.924  0.924, 0.924     1.076, 1.076
OUT23  33.2, 33.1    1.040, 1.040  0.981, 0.981  0.971, 0.971  0.975, 0.975     1.025, 1.025
=====  ============  ============  ============  ============  ===============  ===============


After the change the thirteen output nodes move alike within 0.1% at
every corner, where they spread by 4.7% to 8.1% before, and IN9 moves
as the middle of the taps (as taps 3 and 4) at every corner, where it
lay up to 10% off them. On the input line the taps themselves spread by
up to 2.1% (at ss_bcs), because their C_D and unit counts differ, so the
line as a whole stays within 2.1% at ss_bcs and within 1.1% elsewhere.
The stretch nodes keep their own factors, 1.022 at the first node and up
to 1.076 further on at ss_hot against 1.089 at the taps, because their
arms do not move. Run again at -40 C (``--at temp=-40`` at ff_hot and
ss_hot, 2026-12-21), every factor lies within 0.5% of its value at the
corner's own temperature, before and after the change, except at the
last node of each line (2.2%), which holds the pad's series arm.

The runs were made on the core extracted from the layout of commit
dc7d541, on 2026-12-21, with every other block on its schematic. They
were ``signoff sim signoff/yamuna.toml sparam --corner C --samples 0 -j
1`` for tt, ss_hot (whose -40 C run is ss_cold) and ff_hot (whose -40 C
run holds bcs passives at -40 C), ``signoff sim crossings/crossings.toml
sparam --corner C --samples 0 -j 1`` for the six crossings, each also at
-40 C, and ``signoff sim signoff/yamuna.toml tran --corner C --samples 0
-j 1`` for tt, ss_cold, ss_hot and ff_hot. The ss_cold_high crossing is
already at -40 C, so its two runs are the same. The figures are given in
the following table.

.. list-table::
   :header-rows: 1

   * - Case
     - Steps (ps)
     - Relative delay (ps)
     - S21 at 22 GHz (dB)
     - S11 (dB)
     - S22 (dB)
     - All-off S21 (dB)
     - Transient step (ps)
   * - tt
     - 4.89 to 5.23
     - 1.18
     - -3.80 to -3.25
     - -18.3
     - -27.5
     - -48.3
     - 4.96 to 5.25
   * - ss_cold
     - 5.08 to 5.39
     - 1.47
     - -5.49 to -4.96
     - -19.3
     - -27.7
     - -49.6
     - 5.11 to 5.48
   * - ss_hot
     - 5.13 to 5.41
     - 1.53
     - -5.41 to -5.25
     - -17.4
     - -26.8
     - -49.4
     - 5.18 to 5.45
   * - ff_hot
     - 4.67 to 5.17
     - 1.86
     - -2.45 to -1.83
     - -16.4
     - -26.0
     - -46.9
     - 4.78 to 5.22
   * - ff_hot at -40 C
     - 4.61 to 5.18
     - 2.16
     - -2.71 to -1.91
     - -17.0
     - -26.7
     - -47.1
     - none
   * - ss_cold_high
     - 5.06 to 5.41
     - 1.63
     - -5.42 to -4.85
     - -19.6
     - -27.8
     - -49.6
     - none
   * - ff_hot_low
     - 4.68 to 5.20
     - 2.02
     - -2.80 to -2.23
     - -16.0
     - -26.1
     - -46.9
     - none
   * - ff_hot_low at -40 C
     - 4.61 to 5.20
     - 2.29
     - -2.81 to -2.01
     - -16.9
     - -27.2
     - -47.1
     - none
   * - ss_bcs
     - 4.75 to 5.25
     - 1.97
     - -4.20 to -3.92
     - -18.1
     - -27.1
     - -47.4
     - none
   * - ss_bcs at -40 C
     - 4.73 to 5.23
     - 1.93
     - -4.49 to -4.07
     - -18.8
     - -27.7
     - -47.5
     - none
   * - ff_wcs
     - 5.00 to 5.39
     - 0.91
     - -3.65 to -2.83
     - -18.4
     - -26.6
     - -49.2
     - none
   * - ff_wcs at -40 C
     - 4.98 to 5.40
     - 0.98
     - -4.03 to -3.14
     - -18.7
     - -26.9
     - -49.3
     - none
   * - res_wcs_cap_bcs
     - 4.79 to 5.21
     - 2.33
     - -4.37 to -3.74
     - -18.2
     - -27.8
     - -47.7
     - none
   * - res_wcs_cap_bcs at -40 C
     - 4.77 to 5.21
     - 2.59
     - -4.83 to -4.10
     - -18.7
     - -27.7
     - -47.8
     - none
   * - res_bcs_cap_wcs
     - 4.99 to 5.39
     - 1.84
     - -3.23 to -2.75
     - -17.8
     - -25.3
     - -48.7
     - none
   * - res_bcs_cap_wcs at -40 C
     - 4.96 to 5.37
     - 1.78
     - -3.61 to -3.01
     - -18.4
     - -25.6
     - -48.9
     - none


No run gave a wrong flag. The tap testbench, which holds no core, gives
tap_main_vce of 0.3093 V at ss_hot (``signoff sim signoff/yamuna.toml
tap --corner ss_hot --samples 0 -j 1``, 2026-12-21), the same as at
commit ca915ba. The core passes ``signoff run signoff/ttd_core.toml -j
1`` of 2026-12-21 (SIGNOFF PASS): DRC with no error, LVS match, the
planted fault missing_drain_via caught by LVS, and core_delay_step of
4.89 to 5.23 ps at tt, 5.08 to 5.39 ps at ss_cold, 5.13 to 5.41 ps at
ss_hot and 4.67 to 5.17 ps at ff_hot. The four planted-fault patches
apply unchanged (``git apply --check`` in a scratch copy, 2026-12-21).
The sparam run at tt (27 C and -40 C) took 4.7 minutes of wall time,
with two more of these runs and other jobs on the machine, against 3.3
minutes in the clean-clone run of note 60.

The reference is the as-built design. Its figures at the locked corners
and with bcs passives at -40 C are those of the clean-clone run of commit
c510a56 in the README's results table, those at the first four crossings
come from the crossing runs document (``make crossings``, 2026-12-21),
and those at the crossings of the resistor and capacitor corners come
from ``signoff sim crossings/crossings.toml sparam --corner C --samples 0
-j 1`` at commit ca915ba (2026-12-21), all on the extracted core. They
are compared in the following table.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - As built
     - Attempt 1
   * - delay_flatness at tt (ps)
     - 1.5 max
     - 1.42
     - 1.18
   * - delay_flatness at ss_cold, ss_hot, ff_hot (ps)
     - 1.5 max
     - 2.01, 2.17, 2.18
     - 1.47, 1.53, 1.86
   * - delay_flatness, bcs passives at -40 C (ps)
     - 1.5 max
     - 1.86
     - 2.16
   * - delay_flatness at ss_cold_high, ff_hot_low, ss_bcs, ff_wcs (ps)
     - 1.5 max
     - 2.15, 2.29, 3.74, 3.48
     - 1.63, 2.02, 1.97, 0.91
   * - delay_flatness at ff_hot_low, ss_bcs, ff_wcs, -40 C (ps)
     - 1.5 max
     - 1.97, 3.58, 3.57
     - 2.29, 1.93, 0.98
   * - delay_flatness at res_wcs_cap_bcs, res_bcs_cap_wcs (ps)
     - 1.5 max
     - 3.57, 4.07
     - 2.33, 1.84
   * - delay_flatness at res_wcs_cap_bcs, res_bcs_cap_wcs, -40 C (ps)
     - 1.5 max
     - 3.49, 4.11
     - 2.59, 1.78
   * - delay_step, the four corners and bcs passives at -40 C (ps)
     - 4.0 to 6.0
     - 4.65 to 5.57
     - 4.61 to 5.41
   * - delay_step, the six crossings at their own temperature and -40 C (ps)
     - 4.0 to 6.0
     - 4.39 to 5.81
     - 4.61 to 5.41
   * - function, transient step at the four corners (ps)
     - 4.0 to 6.0
     - 4.47 to 5.75
     - 4.78 to 5.48
   * - s21_22g, lowest over the four corners (dB)
     - -6 min
     - -5.55 (ss_hot)
     - -5.49 (ss_cold)
   * - s11 and s22, highest over the four corners (dB)
     - -8 max
     - -16.4 and -22.4
     - -16.4 and -26.0
   * - isolation, highest over the four corners (dB)
     - -20 max
     - -45.8
     - -46.9
   * - tap_main_vce at ss_hot, tap testbench (V)
     - 0.30 min
     - 0.3093
     - 0.3093
   * - Core area (um2)
     - none
     - 62,647
     - 60,484
   * - Line inductors, 20 of them in the stretches
     - none
     - 42
     - 42
   * - sparam run time at tt (minutes)
     - none
     - 3.3
     - 4.7

The uniform node mix meets the flatness row at ss_cold for the first
time and holds it at tt with more margin. At ss_hot it misses by
0.03 ps, and at ff_hot by 0.36 ps. At the crossings the worst figure
falls from 4.11 ps to 2.59 ps, and at ff_wcs to 0.91 ps. The steps, the
transient step, S21, S11, S22 and the isolation stay met everywhere, and
the steps now lie within 4.61 to 5.41 ps at every corner and crossing.

Two cases are worse. With bcs passives at -40 C the relative delay rose
from 1.86 to 2.16 ps (the project's own row delay_flatness_bcs_cold,
which was already missed), and at ff_hot_low at -40 C from 1.97 to
2.29 ps. The node factors do not explain it, because at ff_hot and -40 C
the taps, IN9 and OUT9 to OUT13 move alike (0.912 to 0.913 on the input
line and 0.954 to 0.955 on the output line). What is left there is the
step at each stretch's entry, where the first node falls by 2.2% against
4.6% at the output taps and 8.8% at the input taps, and the stretch's own
reflection. A part that is removed can also have cancelled others, as
the design review saw at tt (finding H4), and this case was not split
further.

The figure left at ss_hot and ff_hot follows the stretch's entry, whose
first nodes hold most of their capacitance in arms that no corner moves,
so the next step is the stretch itself: arms below 2.3 ohm in rsil and a
stated shunt law, as in the architecture, section 11.1a. The dummy loads
stay, and their procs (dummy_tap_load and dummy_drain) are independent of
the stretch's.

63. Stretch from a fraction of an ohm: law, start and length
============================================================

Each line's far-end stretch now starts from a fraction of an ohm. Arms
below 2.3 ohm are rsil and arms from 2.3 ohm are rppd, every arm is
0.5 um long, and every section is brought to 50 fF as measured on the
extracted core, so that the stretch is matched at its own section
capacitance and not detuned as in note 54. Each variant follows one law,
the same in the linear model and in the drawing. The shunt conductance of
section k is

   G_k = (R_k + R_L)/Z0^2 (drawn law)  or  G_k = R_k/Z0^2 (continuous law),

with R_L = 1.15 ohm the line inductor's own loss, half of G_k on the last
node, which is a half section, and R_k rising linearly from the first arm
to the last. Two variants are drawn, each in its own commit: ten sections
from 0.3 to 12 ohm on the drawn law ahead of the 10 dB pad (commit
5157263, the next attempt), and 32 sections from 0.25 to 8 ohm on the
continuous law with the pad removed (commit 5b380d0, the attempt after
it). Both were chosen for line nodes that carry the taps' mix of cmim and
device capacitance (the architecture, section 11.1a), which the drawn
core does not yet have.

The linear model of the architecture, section 11.1a, was run with every
node at the taps' mix (``--uniform``) on 2026-12-21. It gives the
relative delay at typical and the worst over the eight crossings of both
far ends at rho = +/-0.09, every stretch resistor at +/-10% and the cmim
share of every node at +/-10% in the following table. All figures in it
are from the linear model, not from a circuit.

.. list-table::
   :header-rows: 1

   * - Sections
     - R_k (ohm)
     - Law
     - Typical (ps)
     - Worst crossing (ps)
   * - 10, as built, node mix as built
     - 2.3 to 11
     - drawn
     - 1.67
     - 5.08
   * - 10, as built
     - 2.3 to 11
     - drawn
     - 1.67
     - 3.50
   * - 10
     - 0.3 to 8
     - drawn
     - 1.01
     - 3.49
   * - 10
     - 0.3 to 10
     - drawn
     - 0.86
     - 3.01
   * - 10, variant (a)
     - 0.3 to 12
     - drawn
     - 0.74
     - 2.73
   * - 10
     - 0.3 to 14
     - drawn
     - 0.94
     - 2.68
   * - 10
     - 0.3 to 8
     - continuous
     - 1.85
     - 5.59
   * - 10
     - 0.3 to 12
     - continuous
     - 2.74
     - 5.09
   * - 10
     - 1.0 to 10
     - continuous
     - 2.26
     - 4.81
   * - 24
     - 2.3 to 10
     - drawn
     - 1.94
     - 2.57
   * - 24
     - 0.3 to 8
     - drawn
     - 1.40
     - 1.76
   * - 24
     - 0.3 to 8
     - continuous
     - 0.88
     - 1.42
   * - 24
     - 0.5 to 8
     - continuous
     - 0.95
     - 1.37
   * - 28
     - 0.3 to 8
     - drawn
     - 1.42
     - 1.71
   * - 28
     - 0.4 to 8
     - continuous
     - 0.91
     - 1.22
   * - 32
     - 2.3 to 8
     - continuous
     - 1.71
     - 2.15
   * - 32
     - 0.25 to 8
     - drawn
     - 1.43
     - 1.70
   * - 32, variant (b)
     - 0.25 to 8
     - continuous
     - 0.88
     - 1.05
   * - 32
     - 0.25 to 6
     - continuous
     - 0.90
     - 1.13
   * - 32
     - 0.25 to 10
     - continuous
     - 0.91
     - 1.17

Starting from a fraction of an ohm matters more than the length: the same
32 sections from 2.3 ohm give 1.71 and 2.15 ps. The better law depends on
the length. At ten sections the drawn law wins by 2.1 to 2.4 ps at the
worst crossing, and from 24 sections on the continuous law, which does
not step in G at the entry, wins by 0.3 to 0.65 ps. Ten sections are
therefore drawn on the drawn law and 32 sections on the continuous law.
On the model 32 sections leave the most margin (1.05 ps against 1.37 to
1.42 ps for 24), and they are the length at which the pad can go.

The arms below 2.3 ohm are rsil, whose 0.5 um arm is (7 x 0.5 + 2 x 4.5)/W
= 12.5/W ohm um, against 200/W ohm um for rppd. The first arm of variant
(b) is 50 um wide at 0.25 ohm, where rppd would need 800 um, and the last
rsil arm is 5.55 um at 2.25 ohm. With its heads, shunt arm and wiring
the 50 um rsil arm loads its section with 24.6 fF, and the first rppd arm
(80 um at 2.5 ohm) with 37.6 fF. Shunt arms above 2 kohm are split into
three or five rppd segments of 0.5 um width in series, so that no
segment is longer than 3.65 um and the row stays 17 um high. The sections were
sized in two passes. After the first extraction (``signoff run
signoff/ttd_core.toml --only drawn``, 2026-12-21), AC runs at 22 GHz of
the extracted core alone drove both ends of every series arm together
with every other port grounded (hand decks, not kept), and each C_P was
resized once from the measured section. A second extraction found every
full section at 49.96 to 50.07 fF in variant (a) and 49.90 to 50.07 fF in
variant (b). The last node of each line holds 22.7 to 23.3 fF without a
C_P, 7 to 9% under its 25 fF, because the smallest cmim (6.3 fF) would
take it further over than it is now under.

The continuous law raises the output line's DC resistance. Seen from
OUT13 toward the far end, the stretch and its end are 53.6 ohm at tt and
58.0 ohm at ss_hot in the built core, 53.7 and 58.6 ohm in variant (a)
and 65.4 and 72.2 ohm in variant (b) (hand calculation from the kit's
sheet and contact resistances and their temperature slopes). The
operating point at ss_hot was run by hand on the macro's S-parameter
testbench with its sweeps replaced by an operating point, the ss_hot
model sections, 1.14 V and 105 C, the extracted core of each design and
states 7 and 0 (2026-12-21). The figures are given in the following
table.

.. list-table::
   :header-rows: 1

   * - Design
     - VDDT2 to OUT8, state 7 (mV)
     - V_CE, tap 7 (V)
     - VDDT2 to OUT1, state 0 (mV)
     - V_CE, tap 0 (V)
   * - Built core (commit ca915ba)
     - 185.3
     - 0.3089
     - 170.3
     - 0.3411
   * - Variant (a)
     - 187.6
     - 0.3088
     - 172.2
     - 0.3410
   * - Variant (b)
     - 227.7
     - 0.3065
     - 204.9
     - 0.3391

The built core's figure matches the 0.309 V of note 58, so the hand deck
reproduces the macro's operating point. Variant (b) drops 42.4 mV more at
about 2.95 mA, as the 14.2 ohm predicts, and the cascode takes all but
2.4 mV of it, so V_CE stays 6.5 mV above the 0.30 V of tap_main_vce.
The tap testbench, which judges that row on its own line pieces, does not
see the stretch and now reads about 2.4 mV above the macro at ss_hot.
With the sweeps put back, the same hand deck of variant (b) gives S21 at
22 GHz of -5.53 to -5.27 dB at ss_hot (table below), against -5.55 dB
for the built core in the clean-clone run of note 60 and the -6 dB of
s21_22g.

Variant (a) keeps the 10 dB pad and its rsil, because ten sections do not
hold the rsil's own spread down: without the pad, far ends at rho of
+0.17 and -0.19 give 1.95 and 2.30 ps at typical and 3.72 and 3.53 ps at
the worst crossing of the resistors and cmim (linear model). Variant (b)
removes the pad, and each far end is the 50.1 ohm rsil R_d alone from the
last stretch node to VDDT, with the decaps kept as the return of the
shunt arms and of R_d. Behind 32 sections the model gives 0.80 and
0.99 ps at rho = +0.17 and 0.97 and 1.11 ps at rho = -0.19, against 0.88
and 1.05 ps at rho = +/-0.09, so the end moves the figure by less than
0.1 ps.

The sizes of the two variants are given in the following table. A section
in the core costs about 970 um2 in variant (b), where the first 12
sections of each line fold into a second row inside the rail, left of the
ports. As one row a line the same 32 sections took 144,320 um2.

.. list-table::
   :header-rows: 1

   * - Design
     - Core area (um2)
     - Line inductors, in the stretches and in all
     - Core ports of the stretches
   * - Built core
     - 62,647
     - 20 and 42
     - 40
   * - Variant (a)
     - 60,174
     - 20 and 42
     - 40
   * - Variant (b)
     - 102,810
     - 64 and 86
     - 128

Both variants pass DRC with no error and match in LVS (``make layout``,
then ``signoff run signoff/ttd_core.toml --only drawn``, 2026-12-21). The
four planted-fault patches still apply (``git apply --check``,
2026-12-21). Both variants were checked on the extracted core with the
node mix as built, which the dummy loads of the architecture, section
11.1a, will change, so these runs show that each variant works and are
not attempts. The runs were ``signoff sim signoff/yamuna.toml sparam
--corner tt --samples 0 -j 1`` for variant (a) (commit 5157263), the same
command with ``-j 2`` for variant (b) (commit 5b380d0), and ``signoff sim
crossings/crossings.toml sparam --corner res_bcs_cap_wcs --samples 0 -j
1`` for both variants (variant (a) in a scratch copy of its commit),
all on 2026-12-21 with the core extracted from its layout. The crossings
ran with one job, because another run held the second core. The ss_hot row comes from the hand deck of the
V_CE check with its sweeps, run with ngspice and read by the testbench's
own post script. It is not the deck that signoff writes for ss_hot, and
no ss_cold run of variant (b) was made. The figures are given in the
following table.

.. list-table::
   :header-rows: 1

   * - Case
     - Steps (ps)
     - Relative delay (ps)
     - S21 at 22 GHz (dB)
     - S11 (dB)
     - S22 (dB)
     - All-off S21 (dB)
   * - (a), tt
     - 4.80 to 5.27
     - 1.75
     - -3.73 to -3.38
     - -18.0
     - -25.7
     - -45.5
   * - (a), tt at -40 C
     - 4.78 to 5.28
     - 1.99
     - -4.18 to -3.69
     - -18.4
     - -25.6
     - -45.6
   * - (a), res_bcs_cap_wcs
     - 4.75 to 5.60
     - 4.21
     - -3.22 to -2.63
     - -17.8
     - -23.5
     - -45.8
   * - (a), res_bcs_cap_wcs at -40 C
     - 4.72 to 5.61
     - 4.08
     - -3.58 to -2.89
     - -18.5
     - -23.8
     - -45.8
   * - (b), tt
     - 4.83 to 5.18
     - 1.95
     - -3.75 to -3.38
     - -18.2
     - -27.4
     - -57.0
   * - (b), tt at -40 C
     - 4.73 to 5.17
     - 2.74
     - -4.17 to -3.67
     - -18.8
     - -27.0
     - -56.8
   * - (b), res_bcs_cap_wcs
     - 4.81 to 5.58
     - 2.73
     - -3.21 to -2.67
     - -18.0
     - -24.5
     - -57.4
   * - (b), res_bcs_cap_wcs at -40 C
     - 4.71 to 5.60
     - 3.82
     - -3.59 to -2.91
     - -18.5
     - -24.2
     - -57.3
   * - (b), ss_hot, hand deck
     - 5.07 to 5.44
     - 1.82
     - -5.53 to -5.27
     - -16.8
     - -25.4
     - -58.3

No run gave a wrong flag. None fell back to a transient operating point,
except that the -40 C deck of variant (a) at tt was not checked for it.
At tt the run of variant (b) took 3.6 minutes for its 27 C deck and 19.4
minutes for its -40 C deck on a shared host, the crossing of variant (b)
took 15.1 minutes for its two decks in turn, and the ss_hot hand deck
took 8.1 minutes.

Every step lies within 4.71 to 5.60 ps, and S21, S11, S22 and the all-off
S21 hold their rows. Against the built core in the clean-clone run of
note 60, variant (b) lowers the relative delay at ss_hot from 2.17 to
1.82 ps and the all-off S21 at tt from -47.1 to -57.0 dB. The relative
delay still misses the flatness row in every case, and at tt both
variants lie above the built core's 1.42 ps. At the crossing variant (b)
gives 2.73 and 3.82 ps against 4.21 and 4.08 ps for variant (a). In variant (b) at tt the
figure grows steadily with the state (0.46, 0.88, 1.20, 1.53, 1.70, 1.84
and 1.95 ps for states 1 to 7), which is the line's own slope that note
54 met and reduced by detuning the sections to 52.5 fF. On the node mix
as built the linear model gives 0.74 and 4.73 ps for variant (a) and 0.88
and 3.51 ps for variant (b), so these runs cannot rank the variants for
the uniform node mix for which they were chosen.

The first run of variant (b) at tt gave S21 of -28 to -37 dB and steps
of -20 to 8 ps. With 166 ports on the core, VDD had become the 161st node
of the core's call, and ngspice 45 reads the 100th and later nodes of a
subcircuit call as parameters where they bear a parameter's name, so the
cascode gates were tied to a node named after the testbench's vdd and
not to VDD (seen in ``listing e`` of the deck). The core's supply and
control ports now come ahead of its stretch ports in both netlists. A
deck with more than 99 nodes in a call must keep every name that is also
a parameter among its first 99 nodes.

64. Relative delay, attempt 2: ten sections from 0.3 ohm on the uniform line
============================================================================

This attempt keeps the line of note 62, with its dummy off-tap load on IN9
and its dummy cascode drains on OUT9 to OUT13, and replaces its far-end
stretch with the one designed in note 63. Each line now carries ten
sections whose series arm rises from 0.3 to 12 ohm, in rsil below 2.3 ohm
and in rppd above, with shunts on the drawn law G_k = (R_k + 1.15 ohm)/Z0^2
and node shunts that bring each section to 50 fF. The 10 dB pad and the
50 ohm rsil are kept.

The stretch's node shunts were sized on a core whose rails sat 1.69 um
further out, so every line node was measured again on the extracted core
with the testbench of note 62 (``signoff sim crossings/nodecap.toml
nodecap --corner tt --samples 0 -j 1``, 2026-12-21, commit 363c52c). The
nine full sections of each line held 49.9 to 50.1 fF at tt. The last nodes
held 21.97 fF (IN19) and 23.29 fF (OUT23), with no C_P and with the pad's
series arm, which the testbench counts in that node. The same deck without
the pad's series arm and its coupling to the pad node gave 15.9 and 17.1
fF (hand run of 2026-12-21, not kept), so the arm counts 6.05 and 6.15 fF
and a half section of 25 fF calls for 31.1 fF. Both last nodes were
therefore given a C_P of 2.3 um a side (8.3 fF) in commit d8afedb. The
layout draws one list of sides for both rows, so both lines take the same
size. The core then passes DRC and LVS (``signoff run
signoff/ttd_core.toml --only drawn -j 1``, 2026-12-21), and the last nodes
hold 30.6 and 32.0 fF at tt, 0.45 fF below and 0.82 fF above their aim. No
other node moved.

The capacitance at tt and the factor C(corner)/C(tt) of each stretch node
after the change are given in the following table, from ``signoff sim
crossings/nodecap.toml nodecap --corner
ss_hot,ff_hot,ss_bcs,res_wcs_cap_bcs,res_bcs_cap_wcs --samples 0 -j 1``
(2026-12-21, commit d8afedb, extracted core). Each row holds an input node
and the output node at the same place on its row, and a factor is given
twice only where the two differ.

===========  ============  ============  ============  ============  ===============  ===============
Nodes        C at tt (fF)  ss_hot        ff_hot        ss_bcs        res_wcs_cap_bcs  res_bcs_cap_wcs
===========  ============  ============  ============  ============  ===============  ===============
IN10, OUT14  50.0, 50.0    1.058         0.943         0.942         0.942            1.058
IN11, OUT15  50.1, 50.0    1.086         0.915, 0.914  0.914         0.914            1.086
IN12, OUT16  49.9, 50.0    1.033         0.967         0.967         0.967            1.033
IN13, OUT17  50.1, 50.1    1.052         0.949         0.949         0.949            1.051
IN14, OUT18  50.0, 50.0    1.060         0.940         0.940         0.940            1.060
IN15, OUT19  50.0, 50.0    1.067         0.934         0.934         0.934            1.066
IN16, OUT20  50.1, 50.1    1.071         0.930         0.930         0.929            1.071
IN17, OUT21  50.0, 50.0    1.074         0.927         0.927         0.926            1.074
IN18, OUT22  50.1, 50.1    1.076         0.925         0.924         0.924            1.076
IN19, OUT23  30.6, 32.0    1.040, 1.039  0.982, 0.983  0.971, 0.972  0.976, 0.977     1.024, 1.023
===========  ============  ============  ============  ============  ===============  ===============

The tap nodes, IN9 and OUT9 to OUT13 keep the factors of note 62 within
0.001. The first node now moves by 5.8% at ss_hot against 2.2% in attempt
1, and the second node, whose rsil arm is only 7.8 um wide, moves as far
as the input taps (8.6% against 8.8% to 9.0%). The third node, whose rppd
arm is the widest at 69 um, falls back to 3.3%, so the entry of the
stretch no longer moves in one direction along the row.

The runs were made on the core extracted from the layout of commit
d8afedb, on 2026-12-21, with every other block on its schematic, each
with ``--samples 0 -j 1`` and its own ``--out`` folder. They were
``signoff sim signoff/yamuna.toml sparam --corner C`` for tt, ss_hot
(whose -40 C run is ss_cold) and ff_hot (whose -40 C run holds bcs
passives at -40 C), ``signoff sim crossings/crossings.toml sparam
--corner C`` for the six crossings, each also at -40 C, ``signoff sim
signoff/yamuna.toml tran --corner C`` for tt, ss_cold, ss_hot and ff_hot,
and ``signoff sim signoff/yamuna.toml tap --corner ss_hot``. The
ss_cold_high crossing is already at -40 C, so its two runs are the same.
The last column counts the lines "Transient op started" in the run's
log, each an operating point that fell back to a transient. The figures
are given in the following table.

.. list-table::
   :header-rows: 1

   * - Case
     - Steps (ps)
     - Relative delay (ps)
     - S21 at 22 GHz (dB)
     - S11 (dB)
     - S22 (dB)
     - All-off S21 (dB)
     - Fallbacks
   * - tt
     - 4.90 to 5.20
     - 1.15
     - -3.79 to -3.27
     - -18.1
     - -26.7
     - -46.7
     - 2
   * - ss_cold
     - 5.13 to 5.46
     - 2.65
     - -5.52 to -4.97
     - -19.5
     - -27.1
     - -47.8
     - 0
   * - ss_hot
     - 5.17 to 5.42
     - 1.28
     - -5.43 to -5.25
     - -17.3
     - -27.1
     - -47.8
     - 9
   * - ff_hot
     - 4.63 to 5.12
     - 3.36
     - -2.42 to -1.87
     - -16.4
     - -23.8
     - -45.6
     - 0
   * - ff_hot at -40 C
     - 4.58 to 5.13
     - 3.02
     - -2.67 to -1.96
     - -16.6
     - -24.9
     - -45.7
     - 0
   * - ss_cold_high
     - 5.11 to 5.47
     - 2.88
     - -5.45 to -4.86
     - -19.8
     - -26.8
     - -47.8
     - 0
   * - ff_hot_low
     - 4.64 to 5.16
     - 3.58
     - -2.76 to -2.26
     - -16.0
     - -23.8
     - -45.6
     - 0
   * - ff_hot_low at -40 C
     - 4.59 to 5.17
     - 3.20
     - -2.77 to -2.06
     - -16.5
     - -25.0
     - -45.7
     - 0
   * - ss_bcs
     - 4.69 to 5.17
     - 3.44
     - -4.14 to -3.97
     - -17.6
     - -24.6
     - -46.0
     - 9
   * - ss_bcs at -40 C
     - 4.69 to 5.17
     - 3.13
     - -4.44 to -4.12
     - -18.2
     - -25.2
     - -46.0
     - 3
   * - ff_wcs
     - 5.04 to 5.40
     - 1.70
     - -3.67 to -2.84
     - -18.4
     - -26.3
     - -47.5
     - 0
   * - ff_wcs at -40 C
     - 5.03 to 5.42
     - 2.18
     - -4.06 to -3.15
     - -18.4
     - -26.0
     - -47.5
     - 0
   * - res_wcs_cap_bcs
     - 4.80 to 5.17
     - 1.66
     - -4.34 to -3.80
     - -17.6
     - -26.7
     - -46.2
     - 1
   * - res_wcs_cap_bcs at -40 C
     - 4.79 to 5.18
     - 1.61
     - -4.82 to -4.16
     - -17.8
     - -27.0
     - -46.3
     - 0
   * - res_bcs_cap_wcs
     - 4.98 to 5.34
     - 1.43
     - -3.24 to -2.74
     - -18.0
     - -26.1
     - -47.1
     - 0
   * - res_bcs_cap_wcs at -40 C
     - 4.96 to 5.35
     - 1.34
     - -3.62 to -3.00
     - -18.5
     - -26.2
     - -47.2
     - 0

No run gave a wrong flag. The other figures of the attempt are given in
the following table, all on the extracted core of commit d8afedb and
dated 2026-12-21.

==============================================  ==========================  ==============================================
Figure                                          Value                       Run
==============================================  ==========================  ==============================================
Transient step at tt (ps)                       4.92 to 5.25                tran --corner tt, no fallback
Transient step at ss_cold (ps)                  5.01 to 5.61                tran --corner ss_cold, 1 fallback
Transient step at ss_hot (ps)                   5.20 to 5.45                tran --corner ss_hot, 1 fallback
Transient step at ff_hot (ps)                   4.64 to 5.38                tran --corner ff_hot, no fallback
tap_main_vce at ss_hot, tap testbench (V)       0.3093                      tap --corner ss_hot, no fallback
V_CE of tap 7's main units, macro, ss_hot (V)   0.3088                      hand run, state 7, 1 fallback
Drop from VDDT2 to OUT8, macro, ss_hot (mV)     187.5                       hand run, state 7, 1 fallback
core_delay_step at the four corners (ps)        4.63 to 5.46                ``signoff run signoff/ttd_core.toml -j 2``
Core area (um2)                                 58,112                      the same run (ttd_core.area_um2)
Line inductors in yamuna_ttd                    42, 20 in the stretches     count of line_inductor instances
sparam run time at tt, 27 C and -40 C (min)     5.8                         sparam --corner tt, wall time
==============================================  ==========================  ==============================================

The macro's operating point was taken as in note 55, on a scratch copy of
the ss_hot sparam deck with one operating point in state 7 in place of its
sweeps. That point fell back once to the 3 us transient and ended with VB
at 0.8943 V. V_CE lies 0.5 mV under the tap testbench's figure and
5.1 mV under the 0.3139 V of note 55, and the drop to OUT8, the output
node of tap 7, is 7.6 mV above the 179.9 mV of note 55. The core passes
``signoff run signoff/ttd_core.toml -j 2`` (SIGNOFF PASS): DRC with no
error, LVS match, the planted fault missing_drain_via caught by LVS, and
core_delay_step of 4.90 to 5.20 ps at tt, 5.13 to 5.46 ps at ss_cold,
5.17 to 5.42 ps at ss_hot and 4.63 to 5.12 ps at ff_hot, with 2
fallbacks at tt and 8 at ss_hot. The sparam run at tt ran with two more
of these runs and other jobs on the machine.

The reference columns are those of note 62. They are compared in the
following table.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - As built
     - Attempt 1
     - Attempt 2
   * - delay_flatness at tt (ps)
     - 1.5 max
     - 1.42
     - 1.18
     - 1.15
   * - delay_flatness at ss_cold, ss_hot, ff_hot (ps)
     - 1.5 max
     - 2.01, 2.17, 2.18
     - 1.47, 1.53, 1.86
     - 2.65, 1.28, 3.36
   * - delay_flatness, bcs passives at -40 C (ps)
     - 1.5 max
     - 1.86
     - 2.16
     - 3.02
   * - delay_flatness at ss_cold_high, ff_hot_low, ss_bcs, ff_wcs (ps)
     - 1.5 max
     - 2.15, 2.29, 3.74, 3.48
     - 1.63, 2.02, 1.97, 0.91
     - 2.88, 3.58, 3.44, 1.70
   * - delay_flatness at ff_hot_low, ss_bcs, ff_wcs, -40 C (ps)
     - 1.5 max
     - 1.97, 3.58, 3.57
     - 2.29, 1.93, 0.98
     - 3.20, 3.13, 2.18
   * - delay_flatness at res_wcs_cap_bcs, res_bcs_cap_wcs (ps)
     - 1.5 max
     - 3.57, 4.07
     - 2.33, 1.84
     - 1.66, 1.43
   * - delay_flatness at res_wcs_cap_bcs, res_bcs_cap_wcs, -40 C (ps)
     - 1.5 max
     - 3.49, 4.11
     - 2.59, 1.78
     - 1.61, 1.34
   * - delay_step, the four corners and bcs passives at -40 C (ps)
     - 4.0 to 6.0
     - 4.65 to 5.57
     - 4.61 to 5.41
     - 4.58 to 5.46
   * - delay_step, the six crossings at their own temperature and -40 C (ps)
     - 4.0 to 6.0
     - 4.39 to 5.81
     - 4.61 to 5.41
     - 4.59 to 5.47
   * - function, transient step at the four corners (ps)
     - 4.0 to 6.0
     - 4.47 to 5.75
     - 4.78 to 5.48
     - 4.64 to 5.61
   * - s21_22g, lowest over the four corners (dB)
     - -6 min
     - -5.55 (ss_hot)
     - -5.49 (ss_cold)
     - -5.52 (ss_cold)
   * - s11 and s22, highest over the four corners (dB)
     - -8 max
     - -16.4 and -22.4
     - -16.4 and -26.0
     - -16.4 and -23.8
   * - isolation, highest over the four corners (dB)
     - -20 max
     - -45.8
     - -46.9
     - -45.6
   * - tap_main_vce at ss_hot, tap testbench (V)
     - 0.30 min
     - 0.3093
     - 0.3093
     - 0.3093
   * - Core area (um2)
     - none
     - 62,647
     - 60,484
     - 58,112
   * - Line inductors, 20 of them in the stretches
     - none
     - 42
     - 42
     - 42
   * - sparam run time at tt (minutes)
     - none
     - 3.3
     - 4.7
     - 5.8

The new stretch meets the flatness row at tt, at ss_hot and at
res_bcs_cap_wcs at 27 C and -40 C. At res_wcs_cap_bcs it gives 1.66
and 1.61 ps, 0.16 and 0.11 ps above the limit, against 2.33 and 2.59 ps
in attempt 1. Every other case is worse than in
attempt 1. The ss_cold case rises from 1.47 to 2.65 ps, ff_hot from 1.86
to 3.36 ps, bcs passives at -40 C from 2.16 to 3.02 ps, ss_bcs from 1.97
to 3.44 ps and ff_wcs from 0.91 to 1.70 ps. At ss_cold, ff_hot, bcs
passives at -40 C, ss_cold_high and ff_hot_low (both temperatures) the
figure also lies above the as-built one. The steps, the transient step,
S21, S11, S22 and the isolation stay met everywhere, and S22 at ff_hot
is 2.2 dB closer to its limit than in attempt 1.

The C_P added to the last nodes is not the main cause. The ff_hot sparam
run repeated on commit 363c52c, the merged stretch without those C_P
(the same command in a scratch copy, 2026-12-21, extracted core), gave
3.21 ps at ff_hot and 2.87 ps at -40 C, against 3.36 and 3.02 ps with
them. The resize adds 0.15 ps there, and the rest comes with the
stretch. The cases that got worse were not split further, so this note
does not say whether the rsil arms, the uneven factors at the stretch's
entry or the stretch's own reflection carry the loss.

65. Relative delay, attempt 3: 32 sections from 0.25 ohm on the uniform line
============================================================================

This attempt keeps the line of note 62, with its dummy off-tap load on IN9
and its dummy cascode drains on OUT9 to OUT13, and replaces its far-end
stretch with the 32-section variant designed in note 63. Each line now
carries 32 sections whose series arm rises from 0.25 to 8 ohm, in rsil
below 2.3 ohm and in rppd above, with shunts on the continuous law
G_k = R_k/Z0^2 and node shunts that bring each section to 50 fF without
detuning. The pad is removed, so each far end is the 50.1 ohm rsil alone
from the last stretch node to VDDT, with the decaps kept, and each stretch
is folded into two rows.

The stretch's node shunts were sized on a core whose rails sat 1.69 um
further out, so every line node was measured again on the extracted core
with the testbench of note 62 (``signoff sim crossings/nodecap.toml
nodecap --corner tt --samples 0 -j 1``, 2026-12-21, commit fabd1fc). The
testbench first had to follow the core's new port list, with the supply
and control ports ahead of the stretch ports and 32 sections a line
(commit fabd1fc, no change to the design). The 31 full sections of each
line hold 49.9 to 50.1 fF at tt. The last nodes hold 22.45 fF (IN41) and
23.43 fF (OUT45) without a C_P, where the half section calls for 25 fF.
IN41 now lies 0.25 fF under the 22.7 fF that note 63 measured before the
rails moved. No node was resized, because the smallest cmim (6.3 fF, note
63) would take IN41 to about 28.8 fF, further over its aim than it now
lies under, and the layout draws one list of sides for both rows.

The capacitance at tt and the factor C(corner)/C(tt) of each stretch node
are given in the following table, from ``signoff sim crossings/nodecap.toml
nodecap --corner ss_hot,ff_hot,ss_bcs,res_wcs_cap_bcs,res_bcs_cap_wcs
--samples 0 -j 1`` (2026-12-21, commit fabd1fc, extracted core). Each row
holds an input node and the output node at the same place on its row, and
a factor is given twice only where the two differ.

===========  ============  ============  ============  ============  ===============  ===============
Nodes        C at tt (fF)  ss_hot        ff_hot        ss_bcs        res_wcs_cap_bcs  res_bcs_cap_wcs
===========  ============  ============  ============  ============  ===============  ===============
IN10, OUT14  49.9, 49.9    1.048         0.952         0.952         0.951            1.049
IN11, OUT15  49.9, 49.9    1.071         0.930         0.929         0.929            1.071
IN12, OUT16  50.1, 50.0    1.078         0.922         0.922         0.922            1.078
IN13, OUT17  50.1, 50.1    1.082         0.919         0.918         0.918            1.082
IN14, OUT18  50.0, 50.0    1.085         0.916         0.916         0.916            1.084
IN15, OUT19  50.0, 49.9    1.086         0.914         0.914         0.914            1.086
IN16, OUT20  50.0, 50.0    1.087         0.913         0.913         0.913            1.087
IN17, OUT21  49.9, 49.9    1.088         0.912         0.912         0.912            1.088
IN18, OUT22  50.1, 50.1    1.089         0.912         0.912         0.912            1.088
IN19, OUT23  50.0, 50.0    1.023         0.977         0.977         0.977            1.023
IN20, OUT24  50.0, 50.0    1.030         0.971         0.970         0.970            1.030
IN21, OUT25  50.0, 50.0    1.035         0.965         0.965         0.965            1.035
IN22, OUT26  50.0, 50.0    1.039         0.961         0.961         0.961            1.039
IN23, OUT27  50.1, 50.1    1.043         0.957         0.957         0.957            1.043
IN24, OUT28  50.0, 50.0    1.046, 1.047  0.954         0.954         0.954            1.046
IN25, OUT29  50.0, 50.0    1.049         0.951         0.951         0.951            1.049
IN26, OUT30  50.0, 50.0    1.052         0.948         0.948         0.948            1.052
IN27, OUT31  50.0, 50.0    1.054         0.946         0.946         0.946            1.054
IN28, OUT32  50.0, 50.0    1.056         0.944         0.944         0.944            1.056
IN29, OUT33  50.0, 50.0    1.058         0.942         0.942         0.942            1.058
IN30, OUT34  50.1, 50.1    1.060         0.941         0.940         0.940            1.060
IN31, OUT35  50.0, 50.0    1.061         0.939         0.939         0.939            1.061
IN32, OUT36  50.0, 50.0    1.063         0.938         0.938         0.937            1.063
IN33, OUT37  50.1, 50.1    1.064         0.937         0.936         0.936            1.064
IN34, OUT38  50.0, 50.1    1.064         0.936         0.936         0.936            1.064
IN35, OUT39  50.1, 50.1    1.065         0.935         0.935         0.935            1.065
IN36, OUT40  50.0, 50.0    1.066         0.934         0.934         0.934            1.066
IN37, OUT41  50.1, 50.1    1.067         0.933         0.933         0.933            1.067
IN38, OUT42  50.0, 50.1    1.068         0.932         0.932         0.932            1.068
IN39, OUT43  50.1, 50.1    1.069         0.932         0.931         0.931            1.069
IN40, OUT44  50.0, 49.9    1.070         0.931         0.931         0.930            1.070
IN41, OUT45  22.4, 23.4    0.997         0.997         1.000, 1.001  0.997            1.004
===========  ============  ============  ============  ============  ===============  ===============

The tap nodes, IN9 and OUT9 to OUT13 keep the factors of note 62 within
0.001. Every stretch node moves with the cmim corner alone, so that ss_hot
and res_bcs_cap_wcs, and ff_hot, ss_bcs and res_wcs_cap_bcs, agree within
0.001. The first node moves by 4.8% at ss_hot, against 2.2% in attempt 1,
4.7% at the output taps and 8.8% to 9.0% at the input taps. Along the rsil
arms the factor rises to 1.089 at the ninth node. At the tenth node, whose
80 um rppd arm is the widest on the row, it falls back to 1.023 and then
rises again to 1.070 at the 31st node, so the entry of the stretch holds
two steps in its node factors. The last node, which holds no cmim, moves
by 0.3% to 0.4%.

The runs were made on the core extracted from the layout of the merge
commit 4b21956 (the testbench commit fabd1fc changes no design file), on
2026-12-21, with every other block on its schematic, each with
``--samples 0 -j 1`` and its own ``--out`` folder. They were ``signoff
sim signoff/yamuna.toml sparam --corner C`` for tt, ss_hot (whose -40 C
run is ss_cold) and ff_hot (whose -40 C run holds bcs passives at
-40 C), ``signoff sim signoff/yamuna.toml tran --corner C`` for tt,
ss_cold, ss_hot and ff_hot, and ``signoff sim signoff/yamuna.toml tap
--corner ss_hot``. The tt run also carries the -40 C deck of the rows on
bcs passives at -40 C, whose figures are given as well. The last column
counts the lines "Transient op started" in the run's log, each an
operating point that fell back to a transient. The figures are given in
the following table.

.. list-table::
   :header-rows: 1

   * - Case
     - Steps (ps)
     - Relative delay (ps)
     - S21 at 22 GHz (dB)
     - S11 (dB)
     - S22 (dB)
     - All-off S21 (dB)
     - Fallbacks
   * - tt
     - 4.89 to 5.26
     - 2.36
     - -3.79 to -3.26
     - -18.4
     - -26.7
     - -56.9
     - 0
   * - tt at -40 C
     - 4.80 to 5.26
     - 3.12
     - -4.21 to -3.57
     - -19.0
     - -26.4
     - -56.9
     - 0
   * - ss_cold
     - 4.97 to 5.41
     - 2.06
     - -5.48 to -4.98
     - -19.1
     - -27.4
     - -57.9
     - 0
   * - ss_hot
     - not measured
     - not measured
     - not measured
     - not measured
     - not measured
     - not measured
     - 8 before the time-out
   * - ff_hot
     - 4.68 to 5.32
     - 4.82
     - -2.46 to -1.83
     - -16.7
     - -24.5
     - -55.7
     - 0
   * - ff_hot at -40 C
     - 4.52 to 5.29
     - 5.83
     - -2.70 to -1.90
     - -17.3
     - -23.8
     - -55.8
     - 0

No run that finished gave a wrong flag. The ss_hot deck at 105 C did not
finish within the testbench's 30 minute time-out (the run took 41
minutes in all, its -40 C deck 11 minutes), and had passed 8 operating
points through the transient fallback by then, so its rows were not
measured. The six crossings of ``crossings/crossings.toml`` and
``signoff run signoff/ttd_core.toml -j 2`` were not run, because the runs
above held the cores until this note was written.

The other figures of the attempt are given in the following table, all on
the extracted core of commit 4b21956 and dated 2026-12-21.

==============================================  ==========================  ==============================================
Figure                                          Value                       Run
==============================================  ==========================  ==============================================
Transient step at tt (ps)                       5.00 to 5.24                tran --corner tt, no fallback
Transient step at ss_cold (ps)                  not measured                tran --corner ss_cold, time-out, 1 fallback
Transient step at ss_hot (ps)                   not measured                tran --corner ss_hot, time-out, 1 fallback
Transient step at ff_hot (ps)                   4.79 to 5.36                tran --corner ff_hot, no fallback
tap_main_vce at ss_hot, tap testbench (V)       0.3093                      tap --corner ss_hot, no fallback
V_CE of tap 7's main units, macro, ss_hot (V)   0.3065                      hand run, state 7, 1 fallback
Drop from VDDT2 to OUT8, macro, ss_hot (mV)     227.7                       hand run, state 7, 1 fallback
Core area (um2)                                 99,195                      bounding box of the drawn core's GDS
Line inductors in yamuna_ttd                    86, 64 in the stretches     count of line_inductor instances
sparam run time at tt, 27 C and -40 C (min)     19.1                        sparam --corner tt, wall time
==============================================  ==========================  ==============================================

The transient runs at ss_cold and ss_hot stopped at the testbench's 30
minute time-out with one fallback each, so they gave no figure. The macro's operating
point was taken as in note 55, on a scratch copy of the ss_hot sparam deck
with one operating point in state 7 in place of its sweeps, run with
ngspice and the kit's models as signoff loads them. That point fell back
once to the 3 us transient and ended with VB at 0.8943 V and the flag
high. V_CE lies 2.8 mV under the tap testbench's figure and 6.5 mV above
the 0.30 V of tap_main_vce, and V_CE and the drop to OUT8 equal the 0.3065 V
and 227.7 mV that note 63 found for this stretch on the node mix as
built. The core area is the bounding
box of build/layout/ttd_core.gds (1070.76 um by 92.64 um, read with
KLayout), because the core's sign-off run that reports ttd_core.area_um2
was not made. The sparam run at tt took 4.4 minutes for its 27 C deck and
14.7 minutes for its -40 C deck, with two more of these runs and other
jobs on the machine.

The columns of the stretch as built and of attempt 1 are those of note
62, and those of attempt 2, ten sections from 0.3 ohm on the drawn law
with the pad kept, are those of note 64. They are compared in the
following table.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - As built
     - Attempt 1
     - Attempt 2
     - Attempt 3
   * - delay_flatness at tt (ps)
     - 1.5 max
     - 1.42
     - 1.18
     - 1.15
     - 2.36
   * - delay_flatness at ss_cold, ss_hot, ff_hot (ps)
     - 1.5 max
     - 2.01, 2.17, 2.18
     - 1.47, 1.53, 1.86
     - 2.65, 1.28, 3.36
     - 2.06, not measured, 4.82
   * - delay_flatness, bcs passives at -40 C (ps)
     - 1.5 max
     - 1.86
     - 2.16
     - 3.02
     - 5.83
   * - delay_step, the four corners and bcs passives at -40 C (ps)
     - 4.0 to 6.0
     - 4.65 to 5.57
     - 4.61 to 5.41
     - 4.58 to 5.46
     - 4.52 to 5.41, without ss_hot
   * - function, transient step (ps)
     - 4.0 to 6.0
     - 4.47 to 5.75
     - 4.78 to 5.48
     - 4.64 to 5.61
     - 5.00 to 5.36, tt and ff_hot only
   * - s21_22g, lowest over the four corners (dB)
     - -6 min
     - -5.55 (ss_hot)
     - -5.49 (ss_cold)
     - -5.52 (ss_cold)
     - -5.48 (ss_cold), without ss_hot
   * - s11 and s22, highest over the four corners (dB)
     - -8 max
     - -16.4 and -22.4
     - -16.4 and -26.0
     - -16.4 and -23.8
     - -16.7 and -24.5, without ss_hot
   * - isolation, highest over the four corners (dB)
     - -20 max
     - -45.8
     - -46.9
     - -45.6
     - -55.7, without ss_hot
   * - tap_main_vce at ss_hot, tap testbench (V)
     - 0.30 min
     - 0.3093
     - 0.3093
     - 0.3093
     - 0.3093
   * - Core area (um2)
     - none
     - 62,647
     - 60,484
     - 58,112
     - 99,195
   * - Line inductors, in the stretches and in all
     - none
     - 20 and 42
     - 20 and 42
     - 20 and 42
     - 64 and 86
   * - sparam run time at tt (minutes)
     - none
     - 3.3
     - 4.7
     - 5.8
     - 19.1

The 32-section stretch misses the flatness row in every case measured. It
lies above attempts 1 and 2 at tt (2.36 ps), at ff_hot (4.82 ps) and with
bcs passives at -40 C (5.83 ps), and between them at ss_cold (2.06 ps).
At tt the figure grows steadily with the state (0.31, 0.71, 1.16, 1.80,
2.19, 2.35 and 2.36 ps for states 1 to 7), as note 63 found for this
stretch on the node mix as built (1.95 ps at tt there), and at ff_hot it
grows from 1.03 to 4.82 ps in the same way. The steps, S21, S11, S22 and
the isolation stay met, and the all-off S21 lies 9 to 10 dB below that
of attempts 1 and 2. The stretch takes 38,711 um2 more core area than
attempt 1 and four times its sparam run time at tt, and its ss_hot
decks exceed the testbenches' 30 minute time-outs on a shared host. The
cause of the slope was not split here, and the crossings, ss_hot and the
core's sign-off run remain to be made.

66. Relative delay, outcome of the attempts on the line
=======================================================

The design keeps attempt 1 (note 62): every tap and plain node of both
lines carries the taps' mix of cmim and device capacitance, and the far
ends keep the ten-section stretch of note 54 with its pads. It is the
only attempt that keeps the flatness row at tt and lowers the relative
delay at every locked corner. Attempt 2 meets the row at ss_hot but
loses more than 1 ps at ss_cold and ff_hot, and attempt 3 loses tt. The
worst relative delay of each case, all on the extracted core, is given
in the following table. The as-built figures come from the clean-clone
run of commit c510a56 (locked corners), the crossing runs document of
that design (the first four crossings, ``make crossings``, 2026-12-21)
and note 61 (the crossings of the resistor and capacitor corners), and
those of the attempts from notes 62, 64 and 65.

========================  ==========  =========  =========  =========
Case                      As built    Attempt 1  Attempt 2  Attempt 3
                          (ps)        (ps)       (ps)       (ps)
========================  ==========  =========  =========  =========
tt                        1.42        1.18       1.15       2.36
ss_cold                   2.01        1.47       2.65       2.06
ss_hot                    2.17        1.53       1.28       not run
ff_hot                    2.18        1.86       3.36       4.82
ff_hot at -40 C           1.86        2.16       3.02       5.83
ss_cold_high              2.15        1.63       2.88       not run
ff_hot_low                2.29        2.02       3.58       not run
ff_hot_low at -40 C       1.97        2.29       3.20       not run
ss_bcs                    3.74        1.97       3.44       not run
ss_bcs at -40 C           3.58        1.93       3.13       not run
ff_wcs                    3.48        0.91       1.70       not run
ff_wcs at -40 C           3.57        0.98       2.18       not run
res_wcs_cap_bcs           3.57        2.33       1.66       not run
res_wcs_cap_bcs at -40 C  3.49        2.59       1.61       not run
res_bcs_cap_wcs           4.07        1.84       1.43       not run
res_bcs_cap_wcs at -40 C  4.11        1.78       1.34       not run
========================  ==========  =========  =========  =========

The uniform node mix removed the largest part of note 61. The figure
fell by 0.3 to 2.6 ps at every crossing but ff_hot_low at -40 C, where
it rose by 0.3 ps as it did with bcs passives at -40 C, and the row is
now met at tt, ss_cold and ff_wcs. Every other row of the sparam, transient and core
testbenches stays met in the three attempts wherever they ran, and
tap_main_vce at ss_hot is unchanged in the kept design, because its
stretch and the output line's DC path are those of note 54.

The stretches from a fraction of an ohm did not give what the linear
model gave. Attempt 2 halved the figure at the crossings of the resistor
and capacitor corners and met the row at ss_hot, but doubled it at
ss_cold, ff_hot and the crossings with fast or slow transistors on both
kinds of passives. Its hot and cold runs at the same passives (ss_hot
1.28 ps, ss_cold 2.65 ps) point at the rsil arms and their temperature
slope of about 3100 ppm/K, which moves their sheet by about 45% between
-40 and 105 C, but that part was not split. Attempt 3 matched
its 31 full sections to 49.9 to 50.1 fF and absorbed the far-end echo
(its all-off S21 fell by 9 to 10 dB), and its relative delay then grew
steadily with the state, 0.31 to 2.36 ps at tt and 1.03 to 4.82 ps at
ff_hot. The same trend appears in note 61, where a far end of 200 plain
sections, which returns no echo, gave 1.87 ps at tt.

The part that none of the three changes reaches is therefore the line's
own delay slope. Each state's path holds two more line sections than the
one before, so any rise of a section's group delay across the band adds
up with the state, and the relative delay grows with it. The stretch of note 54, whose sections sit 5% above R/L = G/C,
returns a small echo that cancels part of this slope at tt, and the
corners move that cancellation, which is why a better matched far end
raised the figure. The slope was not corrected where it arises in this
work. It calls for the tap sections' own group delay to be flattened
across 16 to 28 GHz, a change to the taps and their shunts that has not
been designed or run. A candidate cause is each tap node's off load,
C_D in series with the base network, whose capacitance was measured only
at 22 GHz.

The drawn core of attempt 1 passes DRC with no error and LVS, meets
core_delay_step at every corner (4.67 to 5.41 ps) and catches the planted
fault missing_drain_via (``signoff run signoff/ttd_core.toml -j 1``,
2026-12-21, note 62, and the clean-clone run named in the README). Its
area is 60,484 um2, against 62,647 um2 as built, because the smaller
plain-node shunts brought both rails in. delay_flatness and
delay_flatness_bcs_cold stay in signoff/pending with these figures, after
the five attempts at the far ends (notes 26 to 31), the three with the
stretch (notes 52 to 55) and the three of notes 62, 64 and 65.

67. Run times on the uniform line
=================================

The design of note 62 (the kept attempt) passed the clean-clone run
``bash .ci/run`` of commit ff14876 on 2026-12-21 with an empty HOME: exit
0 in 31.0 minutes on 8 cores and 138 CPU-minutes (137.4 user and 0.8
system), tcltest 175 of 175, ttd_core SIGNOFF PASS, and yamuna SIGNOFF
OPEN with spec 34 of 36 (delay_flatness and delay_flatness_bcs_cold
missed, both in signoff/pending), the spread goal met and 3 of 3 faults
caught. For its first 12 minutes three runs of attempt 3 (note 65) still
held three cores, so the figures below are somewhat high. The slowest
testbenches of that run are given in the following table, each from the
first to the last file of its run folder.

=====================================  =========
Testbench and corner                   Minutes
=====================================  =========
tran, ss_cold                          11.3
sparam, mismatch samples 3, 5 and 7    8.4 to 8.9
sparam, mismatch sample 4              7.6
tran, ff_hot                           7.3
sparam, ss_hot (27 C and -40 C)        6.6
sparam, ff_hot (27 C and -40 C)        4.8
sparam, ss_cold                        4.6
sparam, tt (27 C and -40 C)            2.7
=====================================  =========

The spec check of the macro took 20.3 minutes and its fault check 10.5
minutes after it, and the core's spec check 6.1 minutes beside them.
Against note 60 (clean-clone run of commit c510a56: 30.9 minutes, 129.6
CPU-minutes) the transient at ss_cold is 3.6 minutes shorter and the
fault check 2 minutes longer. No sparam run at a corner fell back to the
transient, the mismatch samples fell back in 0 to 9 of their 9 states (49
in all, against 43), and the tap testbench four times at ss_cold, as
before.

68. Run times with the sequencer clear from always_comb
=======================================================

The clean-clone run ``bash .ci/run`` of commit 170805d on 2026-12-22,
with an empty HOME and no other work on the machine, exited 0 in 25.7
minutes (1542 s) on 8 cores. Its CPU time was not recorded. It gave
tcltest 175 of 175, ttd_core SIGNOFF PASS, and yamuna SIGNOFF OPEN with
spec 34 of 36 (delay_flatness and delay_flatness_bcs_cold missed, both
in signoff/pending), the spread goal met and 3 of 3 faults caught. The
relative delay, S21 at 22 GHz, the transient steps, the model agreement
and the spread (extracted core) read as in the README's tables from the
run of note 67, which were the only figures compared, and the logic rows
read 0. The slowest testbenches of that
run are given in the following table, each from the first to the last
file of its run folder.

=====================================  =========
Testbench and corner                   Minutes
=====================================  =========
tran, ss_cold                          9.3
sparam, mismatch samples 7, 5 and 3    6.8 to 7.3
sparam, mismatch sample 4              5.8
tran, ff_hot                           5.2
sparam, ss_hot (27 C and -40 C)        4.7
model, ss_hot                          4.1
sparam, ss_cold                        3.2
sparam, tt (27 C and -40 C)            1.9
=====================================  =========

The spec check of the macro took 16.2 minutes and its fault check 9.3
minutes after it, and the core's spec check 4.1 minutes beside them. The
run is 0.7 minutes over the 25-minute aim. The mismatch samples fell
back to the transient in 0 to 9 of their 9 states (49 in all) and the tap
testbench four times at ss_cold, as in note 67.
