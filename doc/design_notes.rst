=========================
Yamuna-Delay design notes
=========================

Each note records a design failure met on the way, its cause and its fix.
Every figure is from the schematic, at tt unless the note names its
corners. Notes 1 to 7 quote hand ngspice runs of 2026-12-20 on working
decks that are not kept. The figures of notes 8 and 10 come from the run
``bash .ci/run`` on a clean clone of 2026-12-20.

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

14. Termination decap larger than a drawn cmim
==============================================

Each termination decap was one 6.3 pF cap_cmim of 65 um a side. The kit's
generator draws a cap_cmim of at most 30 um a side, and an array of several
did not match its schematic, so that device could not be drawn. Every decap
is now a set of separate 29 um squares (1.27 pF each).

15. Termination echo, attempt 1: 10 dB rppd pad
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

16. Termination echo, attempt 2: 15 dB rppd pad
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

17. Termination echo, attempt 3: 10 dB pad 7% above its match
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

18. Termination echo, attempt 4: first-cut offset and decap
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

19. Termination echo, attempt 5: pad 2% above its match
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

20. Termination echo, outcome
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
