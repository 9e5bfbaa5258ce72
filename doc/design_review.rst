=================================
Yamuna-Delay design review record
=================================

1. Findings on the architecture
===============================

The architecture was reviewed before any circuit was drawn, by working
concrete cases through it at the worst corner with real loads. The table
below keeps each finding, the fix carried into the design and the test or
run that covers it in this project. Runs named "CI" are part of
``signoff run signoff/yamuna.toml``.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Off taps couple the two lines through C_bc (about 10 fF each with the
       base floating behind R_B), so at typical the steps spread from 3.1 to
       7.5 ps and the relative delay by 7 to 12 ps.
     - serious
     - Fixed-gate NMOS cascode on every tap (the baseline since case S1
       below) with the DC clamp behind R_B. Off coupling 0.014 to
       0.036 fF over the corners (tap bench, schematic, clean-clone CI run
       of 2026-12-20).
     - tap bench (rows tap_off_coupling, tap_on_gain), rows delay_step,
       delay_flatness and function_typ at tt (CI)
   * - R2
     - Tap gm follows 1/R_1 in rsil while the tap load holds none, so S21
       moves +0.9 dB cold and -3.0 dB hot.
     - serious
     - R_1 stays rsil in the PTAT core, V_PTAT on rsil R_2 is forced across
       rppd R_3 in a V-to-I stage that sets the replica.
     - rows s21_22g and the spread goal at every corner (CI), loop bench for
       the second loop, and the sparam run at tt with -40 and 105 C given
       in the README, section 2
   * - R3
     - rsil terminations at 1.49 Z0 at ss_hot cost states 3 and 4 about
       3.3 dB of S21.
     - serious
     - Output line far end offset by four sections, so the two far-end
       echoes arrive in antiphase.
     - rows s21_22g and the spread goal at ss_hot (CI)
   * - R4
     - Termination echo against the delay rows (rho from -0.026 to +0.196
       across corners).
     - serious
     - Ends matched to the lossy ladder's image impedance at typical, with
       the termination decap as its series capacitance, and a 10 dB rppd
       pad ahead of each rsil (case E1 below). The step row is met at
       every corner and the flatness row only at tt.
     - rows delay_step and delay_flatness at every corner, and the two
       bcs_cold crossing rows (CI)
   * - R5
     - All-off isolation -21 dB at typical and -17 to -19 dB at ss_hot.
     - serious
     - R1's cascode and R3's offset.
     - row isolation at every corner (CI)
   * - R6
     - Both terminations return through VDD, so 1 nH of supply inductance
       couples the lines.
     - serious
     - A 6.3 pF cmim decap on each termination's own strap, drawn as five
       plates of 29 um a side. Every bench feeds VDD through 1 nH and
       0.1 ohm.
     - sparam, tran, power, p1db and tap benches; rows isolation,
       delay_flatness, s11 (CI)
   * - R7
     - The base-current drop on R_B is not matched in the replica, so tap 7
       runs at 0.54 of its current at the slow corners.
     - serious
     - R_rep in the replica base with an always-on copy of the pass switch.
       R_B = 2 R_rep / (N + 1) for N main units and the sense unit.
     - rows power, selftest, flags_mismatch and s21_22g (CI)
   * - R8
     - A single npn13G2 instance of any size draws one 10% area mismatch,
       which spreads S21 by 2.4 to 5.2 dB over ten samples.
     - serious
     - Every matched npn13G2 is a separate Nx = 1 instance (taps, replica,
       Q1, Q2). No device uses m.
     - rows s21_22g_mismatch, flags_mismatch and the spread goal (CI)
   * - R9
     - Window ratio spread about 14% with one sense and one replica unit.
     - minor
     - Replica of 2 units. Limits 0.5 and 1.5 kept.
     - row flags_mismatch (CI), two-taps-on case in the window bench
   * - R10
     - Power-up with TEST high leaves the sequencer unknown.
     - minor
     - TEST held low while VDD ramps. TEST clears the sequencer
       asynchronously, also when held low from time zero with no edge
       (design note 11). The reset test in Icarus powers parts up with TEST
       low, with TEST high and then lowered, and with TEST a static low and
       TCK idle until TEST rises, and counts unknown outputs over every
       code and a whole sequence.
     - row logic_reset (CI)
   * - R11
     - The only drawn npn13G2 cell is Nx = 1, so tap gain moves in 1.2 dB
       unit steps.
     - minor
     - Two tap sizes (four and five units) and C_D from 150 to 230 fF trim
       the gain between unit steps.
     - row s21_22g and the spread goal across states (CI)
   * - R12
     - The PTAT loop was designed to a 10 dB gain margin against a 10 dB
       row.
     - minor
     - Both loops are designed to 15 dB at every corner.
     - row loop_gain_margin (CI)
   * - R13
     - S11 and S22 miss the -12 dB stretch at ss_hot.
     - minor
     - Follows R3 and R4.
     - stretch row s11_stretch, printed (CI)
   * - R14
     - A whole-circuit transient with a global 1 ps step over 2 us needs
       millions of points.
     - minor
     - Fine time steps only around each 22 GHz burst.
     - CI time of the tran bench, now in test mode over 2.1 us: 2.8
       minutes at tt and 14.9 minutes at ss_cold on one core each
       (clean-clone run of commit c510a56, 2026-12-21, note 60)

2. Second review of the plan
============================

Two further cases were raised against the plan by reading it. Neither
was simulated by the reviewer.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A base clamp at the base forces C_D down to about 40 fF, and with
       the Miller and clamp loading S21 falls to about -6.4 dB at tap 7.
       The case held: a first cut with C_D of 100 fF and a 20 um cascode
       gave -5.3 dB in state 0 (hand ngspice run on the schematic,
       2026-12-20).
     - serious
     - The cascode is the baseline and the clamp sits behind R_B, so C_D
       grows to 150 to 230 fF. The off tap then loads its node with C_D in
       series with about 20 fF. The cascode (now 40 um) holds the Miller
       gain near 1.
     - tap bench and row s21_22g (CI)
   * - S2
     - bcs passives at -40 C put R_d / Z0 near 0.65 (rho about -0.21), a
       crossing that no locked corner reaches, so both delay rows can
       fail in a part that passes every corner.
     - serious
     - The case held: ff transistors with bcs passives at -40 C gave steps
       up to 7.24 ps and 21.8 ps of relative delay (schematic, clean-clone
       CI run of 2026-12-20). With the rppd pad of case E1 the steps are
       4.52 to 5.80 ps and the relative delay 8.10 ps on the extracted
       core (clean-clone CI run of 2026-12-21), so the step row is met and
       the flatness row stays open.
     - rows delay_step_bcs_cold and delay_flatness_bcs_cold (CI,
       flatness pending)

3. Review of the corner-closure plan
====================================

The plan for closing the corners was reviewed in the same way after the
first circuit landed, by hand and with one-device ngspice runs of the
npn13G2, the NMOS cascode, the PMOS mirror and the kit's resistors. The
cases and what became of them are given in the following table. Note
numbers refer to the design notes.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - The relative delay follows about 100 \|rho\| ps, so the flatness row
       needs each far end within 3% of the line impedance, which no
       untrimmed resistor of the kit holds over process and temperature.
     - serious
     - Five recorded echo-control attempts that keep rsil as the
       terminating resistor (notes 26 to 31), judged at the four corners
       and with bcs passives at -40 C. The best, a 10 dB rppd pad ahead of
       the rsil, stays in the design. The flatness row stays open with its
       best figures.
     - rows delay_step, delay_flatness, function, delay_step_bcs_cold and
       delay_flatness_bcs_cold (CI), notes 26 to 31
   * - F1
     - rsil in parallel with rhigh removes the slope but widens the process
       spread to about 20% (rho -0.16 at ff_hot).
     - serious
     - Not built. The pad was tried first, and behind it a parallel rhigh
       would trim only the rsil share of the echo, which the pad already
       holds 20 dB down (note 31).
     - notes 26 to 31, row delay_step at ff_hot and delay_step_bcs_cold
       (CI)
   * - F2
     - A PMOS in parallel driven from V_PTAT carries the output line's DC,
       has the wrong temperature sign and adds 70 to 90 fF to the end node.
     - serious
     - Candidate dropped.
     - none needed
   * - F3
     - The VDD-gated cascode left the main units at 0.23 to 0.31 V of
       V_CE at the slow and hot corners, below the model's 0.4 V.
     - serious
     - A 40 um cascode in 2 um fingers lowers its V_GS (note 20). The own
       row tap_main_vce holds V_CE at 0.30 V or more, where a unit's f_T
       stays within 6% of its 0.4 V value. No emitter degeneration is
       used (note 24).
     - row tap_main_vce at every corner (CI), planted fault
       cascode_gate_on_vb
   * - F4
     - The replica mirror at 1.14 V and -40 C delivered 0.86 of its
       current, so S21 fell to -6.17 dB at ss_cold.
     - serious
     - The replica collectors sit on their own node, held at the V-to-I
       drain voltage by a third op-amp that drives VB through R_rep
       (notes 17 to 19). Its loop has its own margins in the loop
       testbench.
     - rows s21_22g at ss_cold, loop_phase_margin and loop_gain_margin
       (third value), startup_vb, window_high_trip (CI)
   * - M1
     - A pad whose shunt arm returns to VSS draws about 11 mA a line.
     - minor
     - The shunt arm returns to the termination's decap node.
     - row power (CI)
   * - M2
     - The termination straps lived among the core's wire estimates and are
       the terminations' only DC path.
     - minor
     - The straps stay in core_wires.spice while the core's own wiring
       comes from extraction.
     - every sparam and tran row on the extracted core (CI)
   * - M3
     - With R_E on the main units alone, the sense unit runs at 1.8 to 2.3
       times the unit current and FLAG reads low in every state.
     - minor
     - No unit carries R_E, so the sense, main and replica units stay
       alike.
     - rows selftest and flags_mismatch (CI)

4. Review of the plan beyond the specification
==============================================

The plan for the work beyond the specification (the far-end echo
attenuated, the bias and window drawn, a 4-bit line) was reviewed in the
same way once the corners closed on the drawn core, by hand, with a
closed-form two-echo formula and an ideal-tap linear model of both
ladders. The cases and what became of them are given in the following
table. Note numbers refer to the design notes, and "CI" is the
clean-clone run named in the README, section 2.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - Each 2.5 ps step of a 4-bit line moves one far-end echo by 5 ps
       and nothing cancels it, so its steps run 2.5 plus or minus
       15 rho ps. The same echo kept the 3-bit function row and the step
       with ss transistors and bcs passives open.
     - serious
     - A matched lossy stretch of ten rppd sections ahead of each pad on
       both lines, kept after three recorded attempts (notes 52 to 55)
       and drawn. On the extracted 3-bit core the steps now lie within 4.65 to
       5.57 ps at the corners and 4.39 to 5.81 ps at the crossings, and
       the transient step within 4.47 to 5.75 ps. The flatness row
       stays met at tt (1.42 ps) and open elsewhere (about 2 ps).
     - rows delay_step, delay_flatness, function and tap_main_vce at
       every corner (CI), ``make crossings``, notes 52 to 55
   * - G2
     - A diagonal state of the 4-bit line has its two echoes closer in
       phase, so its S21 ripple grows to about -0.74 dB.
     - serious
     - The stretch of G1. The 4-bit line is not built.
     - row s21_22g of the 4-bit line, not yet built
   * - G3
     - Two arrays on each input node of a 4-bit line do not close
       50 fF a node, -6 dB at the slow corners and 6 mW together with
       Nx = 1 units, because r_e limits gm_eff at higher density.
     - serious
     - None yet. The 4-bit line is not built, and no array plan closes.
     - the 4-bit array study of the next work, not yet run
   * - G4
     - One VB sets one current density for every array, and the replica
       and sense units rise with it (about 6.7 mW at 5/3 density).
     - serious
     - As G3.
     - the 4-bit array study, not yet run; row power
   * - G5
     - Operating points through the transient fallback take most of the
       run time at ss_cold, and a fallback gives a wrong linearization
       with no error.
     - minor
     - One sp analysis a state, and gmin then source stepping before the
       fallback (note 49). Every sparam run at a corner converges by
       Newton. The mismatch samples still fall back in most states
       (note 59), and the whole CI misses its time aims (note 51).
     - CI time per testbench, note 51; rows unchanged (note 49)
   * - G6
     - At higher density a unit's intrinsic junction at ss_hot sits near
       0.23 V while the terminal V_CE row passes, and the model card
       carries no Kirk charge.
     - minor
     - Not done: it belongs to the 4-bit line. On the 3-bit line V_CE
       is 0.309 V at ss_hot (tap testbench, schematic, CI).
     - row tap_main_vce (CI); the 4-bit array study, not yet run
   * - G7
     - The bias's Miller and replica capacitors exceed the 30 um that the
       kit's cmim generator draws, and arrays do not match m in LVS.
     - minor
     - Not done yet: the split comes with the drawing of the bias.
     - DRC and LVS of the drawn bias, not yet built
   * - G8
     - A start-up row on the drawn bias passes even a 30 degree loop, so
       it cannot catch a loop that the drawing made unstable.
     - serious
     - Not done yet: break pins for each loop and the locked row
       bias_phase_margin come with the drawing of the bias.
     - row bias_phase_margin of the drawn bias, not yet built

5. Review of the relative-delay plan
====================================

The plan for closing the relative delay at every corner and crossing
(the architecture, section 11.1a) was reviewed in the same way before
the attempts, with the ideal-tap linear model of both ladders given each
node class's cmim share. The cases and what became of them are given in
the following table. Note numbers refer to the design notes, and "CI" is
the clean-clone run named in the README, section 2.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - Tap nodes are 34 to 41% cmim and the plain nodes (IN9, OUT9 to
       OUT13) 98%, so where cmim moves by 10% against the devices the
       plain sections move more than twice as far as the tap sections,
       and the step reflects just past the last tap, ahead of the
       stretch. The locked corners, where the shares move together, hide
       most of it.
     - serious
     - IN9 carries a dummy off-tap load and OUT9 to OUT13 a dummy cascode
       drain each, with smaller shunts (note 62). Every tap and plain node
       of the output line now moves within 0.1% of the others at every
       corner and crossing, and the input line within 1.1% (2.1% at
       ss_bcs), on the extracted core. The stretch nodes carry no dummy,
       because most of their capacitance is in arms that no corner moves.
       The relative delay fell at every corner and crossing but two (note
       62), and the row stays missed at ss_hot, ff_hot and five crossings.
     - node capacitance testbench (crossings/nodecap.toml, note 62);
       row delay_flatness at every corner (CI); ``make crossings``
   * - H2
     - A stretch that starts at 2.3 ohm reflects at its entry, and arms
       under 2.3 ohm cannot be rppd, whose contact heads would overfill a
       50 fF node.
     - serious
     - Arms under 2.3 ohm drawn in rsil, in a ten-section stretch from
       0.3 ohm (attempt 2, note 64) and a 32-section stretch from
       0.25 ohm (attempt 3, note 65), both DRC clean and LVS matched.
       Neither is kept. Attempt 2 met the row at ss_hot (1.28 ps) and
       res_bcs_cap_wcs (1.43 ps), but lost more than 1 ps at ss_cold and
       ff_hot. Attempt 3 absorbed
       the echo and lost tt (2.36 ps), because the line's own delay slope
       is then no longer cancelled (note 66). The design keeps the built
       stretch, rppd arms from 2.3 ohm, on the uniform line.
     - notes 63 to 66, each attempt at every corner and crossing
   * - H3
     - The model and the built core used different shunt laws, so the
       model's ranking did not hold, and the continuous law raises the
       output line's DC resistance.
     - serious
     - One law stated for each stretch (note 63): the drawn law
       G_k = (R_k + R_line)/Z0^2 for ten sections and the continuous law
       G_k = R_k/Z0^2 for 32. With the continuous law the drop from VDDT2
       to tap 7's output node rose from 185 to 228 mV and V_CE of its
       main units fell from 0.3089 to 0.3065 V at ss_hot (hand operating
       point, note 63). The kept design has the built stretch, so
       tap_main_vce and s21_22g at ss_hot are unchanged.
     - rows tap_main_vce and s21_22g at ss_hot (CI); notes 63 and 65
   * - H4
     - A far end replaced by a fixed resistor brings back the echo that
       the stretch removed, tt, ss_hot and ff_hot miss the crossings
       where the largest part shows, and peak-to-peak values of parts do
       not add.
     - medium
     - Each part is one piece held ideal around the extracted core, the
       far end as the same stretch from fixed elements, at tt, ss_hot,
       ff_hot, ss_bcs and the two crossings of the resistor and capacitor
       corners, and each is given as the change of the worst state's
       curve (note 61). The node mix is the largest part away from tt.
     - part testbenches (crossings/parts.toml), note 61
