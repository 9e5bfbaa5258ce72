# Yamuna-Delay

Yamuna-Delay is a 3-bit true-time delay macro in IHP SG13G2 for one channel
of a timed-array wideband radar receiver. It sets the group delay in 5 ps
steps across 16 to 28 GHz. Two lumped 50 ohm ladders form a trombone, and
eight common-emitter taps of npn13G2 couple the input line to the output
line. A tap is switched by its base bias alone, so nothing switches in the
signal path. A PTAT bias with a V-to-I stage holds the tap gain over supply
and temperature, a current-window comparator reports whether the selected
tap draws its bias, and SystemVerilog control decodes the delay code and
runs a production test.

The design follows the trombone line with bias-switched active switches and
PTAT biasing of Chen, Li and Bao, "Electronic UWB tunable true-time delay
line for timed array antennas", IEICE Electronics Express, sections 2.1 to
2.3.

## 1 Block diagram

```
  DLY[2:0] EN TEST TCK                                   TDO
     |      |   |    |                                    ^
  +--v------v---v----v------------------------------------+--+
  | ttd_ctrl (rtl/ttd_ctrl.sv): decoder, test sequencer      |
  +--+----------------------------------------------------^--+
     | SEL[7:0]                                           | FLAG
  +--v----------------------------------------------------+--+
  | yamuna_ttd (spice/yamuna_ttd.spice)                      |
  |  RF_IN -L-in1-L- ... -L-in9-(stretch)-pad--R_d1--VDDT1   |
  |             |          |                                 |
  |           tap0  ...  tap7             ttd_core (drawn)   |
  |             |          |                                 |
  |  RF_OUT-L-out1- ... -out8-(4 more)-(stretch)-pad-R_d2    |
  |                                                          |
  |  ptat_bias: PTAT core, three op-amps, start-up, V-to-I,  |
  |             2-unit replica loop -> VB, window references |
  |  window:    sense mirror, two current comparators, FLAG  |
  +----------------------------------------------------------+
```

The blocks are listed in the following table.

| Block | File | Contents |
|---|---|---|
| ttd_tap4, ttd_tap5 | spice/ttd_tap.spice | Tap of four or five npn13G2 units and a sense unit, C_D, R_B, pass switch, DC clamp, 40 um NMOS cascode |
| ttd_core | spice/ttd_core.spice, layout/ttd_core.tcl | Eight taps, line shunts, a dummy off-tap load on IN9 and dummy cascode drains on OUT9 to OUT13, and at each far end a ten-section lossy rppd stretch, a 10 dB rppd pad, a 50 ohm rsil and a 6.3 pF decap; drawn in Magic |
| core_wires | spice/core_wires.spice | Termination straps and estimated wiring outside the drawn core |
| line_inductor | models/line_inductor.lib | 125 pH with Q = 15 at 22 GHz |
| opamp | spice/opamp.spice | Two-stage Miller op-amp, NMOS input pair |
| ptat_bias | spice/ptat_bias.spice | PTAT core, V-to-I stage, replica loop that drives VB, window references |
| window | spice/window.spice | Current-window comparator |
| yamuna_ttd | spice/yamuna_ttd.spice | Analog top |
| ttd_ctrl | rtl/ttd_ctrl.sv | Decoder and test sequencer |

Each far end of the lines is a 10 dB rppd T pad ahead of the rsil, with
its shunt arm returned to the decap node, so the end follows the rppd
spread instead of the rsil temperature coefficient. Ahead of each pad,
ten matched lossy sections (rppd in series with the line inductor, and
rppd from the node to the decap node, with R/L = G/C) return the pad's
echo about 26 dB further down. The line nodes past the last tap (IN9
and OUT9 to OUT13) carry a dummy off-tap load or a dummy cascode drain,
so that every node of a line holds the taps' mix of cmim and device
capacitance and the corners scale the whole line alike. The replica
collectors are held at the V-to-I drain voltage by a third op-amp, which
drives VB, so the replica mirror keeps its headroom at 1.14 V and -40 C.

## 2 Results

The core is drawn and extracted, and every macro testbench simulates the
extracted core with the other blocks on the schematic (the loop, start-up,
window, op-amp and tap testbenches hold no core and are schematic). The
figures come from the clean-clone run `bash .ci/run` of commit ff14876 on
2026-12-21, which ended SIGNOFF PASS for the core and SIGNOFF OPEN for the
macro, with only the rows of signoff/pending failing. Ranges run over the
eight states. The datasheet (doc/datasheet.rst) gives every row with its
minimum, typical and maximum, the test mode, the model and the main curves.
The corners are tt (1.2 V, 27 C), ss_cold (1.14 V, -40 C, wcs passives
and HBT), ss_hot (1.14 V, 105 C, wcs) and ff_hot (1.32 V, 105 C, bcs).

| Row | Limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| Delay step, mean over 16 to 28 GHz (ps) | 4.0 to 6.0 | 4.89 to 5.23 | 5.08 to 5.39 | 5.13 to 5.41 | 4.67 to 5.17 |
| Relative delay, peak-to-peak (ps) | 1.5 max | 1.18 | 1.47 | **1.53** | **1.86** |
| S21 at 22 GHz (dB) | -6 min | -3.80 to -3.25 | -5.49 to -4.96 | -5.41 to -5.25 | -2.45 to -1.83 |
| S11, highest in band (dB) | -8 max | -18.3 | -19.3 | -17.4 | -16.4 |
| S22, highest in band (dB) | -8 max | -27.5 | -27.7 | -26.8 | -26.0 |
| All-off S21, highest in band (dB) | -20 max | -48.3 | -49.6 | -49.4 | -46.9 |
| Transient step of a 22 GHz burst, test mode (ps) | 4.0 to 6.0 | 4.96 to 5.25 | 5.11 to 5.48 | 5.18 to 5.45 | 4.78 to 5.22 |
| Wrong bits of the TDO word, transient (flags of the S-parameter run) | 0 | 0 (0) | 0 (0) | 0 (0) | 0 (0) |
| Phase margin, PTAT / V-to-I / replica loop (deg) | 45 min | 90.3 / 88.1 / 64.4 | 90.6 / 92.1 / 65.2 | 89.7 / 81.3 / 97.7 | 90.0 / 85.5 / 60.2 |
| Gain margin, PTAT / V-to-I / replica loop (dB) | 10 min | 39.4 / 22.0 / 18.7 | 38.3 / 20.8 / 17.8 | 42.5 / 26.0 / 26.7 | 39.8 / 22.6 / 18.8 |
| Start-up after the supply settles (us) | 10 max | 1.26 | 2.10 | 1.78 | 0.83 |
| Core alone: delay step (ps) | 4.0 to 6.0 | 4.89 to 5.23 | 5.08 to 5.39 | 5.13 to 5.41 | 4.67 to 5.17 |

The real-number model (rtl/ttd_model.sv) takes one parameter set for
each corner from the model testbench, which simulates the extracted core
and the other blocks at that corner. Its rows, from the same run, are
given in the following table.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| Model against transistors, state 7 relative to state 0 (ps) | 1.5 max | 0.14 | 0.19 | 0.21 | 0.17 |
| Logic testbench failures around the model | 0 | 0 | 0 | 0 | 0 |

Figures in bold miss their limit and stand in signoff/pending. A matched
lossy stretch ahead of each far end returns the far-end echo about 26 dB
further down, so the steps and the transient step meet their rows at
every corner, and the dummy loads on the plain line nodes keep the line
uniform when the capacitor corner moves against the devices. The
relative delay now meets its row at tt and ss_cold and misses by
0.03 ps at ss_hot and 0.36 ps at ff_hot. Three attempts at the line and
stretch (design notes 61 to 66) follow the five at the far ends (notes
26 to 31) and three with the stretch (notes 52 to 55). What is left is
the stretch's entry, whose first nodes hold mostly fixed capacitance,
and the line's own delay slope across the band, which grows with the
state. With fast passives at -40 C (a crossing that the corners do not
reach, kept as two rows of the project's own) the steps are 4.61 to
5.18 ps and the relative delay is **2.16 ps**. At the six crossings of
`make crossings` (doc/crossings.rst, 2026-12-21, extracted core),
outside the locked corners, every step lies within 4.61 to 5.41 ps, the
relative delay is 0.91 ps at ff_wcs and **1.63 to 2.59 ps** at the
others, and the window's upper trip reads **1.653** against its own row
of 1.65 with ff transistors and wcs passives. The rows at the
typical corner alone are given in the following table, from the same
run.

| Row | Limit | Figure |
|---|---|---|
| Power with one path on (mW) | 6 max | 4.14 (states 0 to 3) to 4.67 (states 4 to 7) |
| Input P1dB at 22 GHz, state 0 (dBm, stretch) | -25 min | -10.7 |
| S21 at 22 GHz over 10 mismatch samples (dB) | -6 min | -4.94 to -2.49 |
| Wrong flags over 10 mismatch samples | 0 | 0 |
| S21 spread over states, corners and mismatch (dB) | 4 max | 3.66 |
| Logic testbench failures (ttd_ctrl alone, Icarus) | 0 | 0 |
| Unknown outputs after TEST low (reset test, Icarus) | 0 | 0 |
| Routing violations of ttd_ctrl (stock OpenROAD flow) | 0 | 0 |
| Worst setup slack, slow and fast corners, 5% derate (ns) | 0 min | 58.3 |
| Worst hold slack, slow and fast corners, 5% derate (ns) | 0 min | 0.035 |

The tap current follows the HBT's base current through a replica base
resistor of twice the drop-matched value (design note 57), so the tap
gain gives back part of what the slow HBT corner takes. This brought the
S21 spread from 4.62 to 3.74 dB, at the cost of about 0.6 dB at tt and
0.8 dB at ss_cold. The mismatch samples take their operating points from
ngspice's transient fallback in most states, whose linearization is not
exact (design notes 49 and 59).

The drawn core is shown below (doc/plots/ttd_core_layout.png, drawn by
`make layout-plot` from the GDS of `make layout`). It holds the eight
taps in a row at the line pitch, the line shunts, a dummy off-tap load
on IN9 (five off npn13G2 units behind a 212 fF C_D) and a dummy cascode
drain under each of OUT9 to OUT13, a row of stretch sections outside
each rail, the two pads and terminations and the two decaps of five
29 um plates each. The core passes the kit's DRC with no error, matches
its schematic in LVS and meets its own step row at every corner (the
clean-clone run named above, SIGNOFF PASS). Its area is 60,484 um2.
Each stretch section is sized to 52.5 fF as measured on the extracted
core, and each plain line node to 50 fF with its dummy load.

![Layout of the drawn core](doc/plots/ttd_core_layout.png)

The following plots show the extracted core at tt. They were drawn by
`make plots` (gnuplot, doc/plots.gp) from the run folders of the run
named above. The same command draws the group delay and S21 at ss_hot
and ff_hot, S11 and S22, the noise figure (from the folders of
`make noise`, because signoff runs no testbench without a row) and the
burst envelopes of the test-mode transient into doc/plots/, and the
datasheet shows them all.

![Group delay of S21 in each state](doc/plots/delay_tt.png)

![S21 in each state and all-off](doc/plots/s21_tt.png)

The relative delay of each state at ff_hot, the worst locked corner, is
shown below less its nominal 5 ps a state.

![Group delay relative to state 0 at ff_hot](doc/plots/relative_ff_hot.png)

## 3 Use

Two commands do all the work on a fresh machine of this kind:

| Command | Does |
|---|---|
| `make sparam` | Whole-macro S-parameters at typical on the extracted core, printing a table of each state |
| `make test` | Measurement tests (tcltest), the layout, then `signoff run` on every configuration in signoff/ |

`.ci/run` installs what is missing and calls `make test`. The other targets
are given in the following table.

| Command | Does |
|---|---|
| `make logic` | Runs the self-checking testbench and the reset test of ttd_ctrl in Icarus |
| `make flow` | Takes ttd_ctrl through the stock OpenROAD flow on the IHP platform (flow/config.mk, flow/ttd_ctrl.sdc) and prints its violations and slacks |
| `make layout` | Draws the core in Magic into build/layout/ttd_core.gds |
| `make layout-plot` | Redraws doc/plots/ttd_core_layout.png from that GDS |
| `make plots` | Redraws the datasheet plots from the run folders under build/signoff/yamuna/spec (RUN_DIR, NOISE_RUN; needs gnuplot-nox) |
| `make datasheet-tables RUN="..."` | Writes doc/electrical.rst from that run's values.csv, naming the run as given |
| `make crossings` | Runs each block's shortest testbench at six crossings outside the locked corners and writes doc/crossings.rst (about half an hour, outside CI) |
| `make model-sweep` | Sweeps every delay code through the real-number model at typical and compares the arrivals with the S-parameter delays, writing doc/model_sweep.rst (about 18 minutes, outside CI) |
| `make noise` | Runs the noise-figure testbench at every corner into build/noise (about 7 minutes, outside CI) |

## 4 Sign-off

The project needs the machine's sign-off command, `signoff`, which judges the
benches against the specification's limits. signoff/yamuna.toml (kind
models) holds the macro and includes signoff/yamuna.limits.toml, and
signoff/ttd_core.toml (kind analog) holds the drawn core with its DRC, LVS
and the core row, and includes signoff/ttd_core.limits.toml. Both limits
files are kept equal to the locked copies. The last line of `signoff run`
is its verdict, and only SIGNOFF PASS is signed off. Every figure not yet
met, and every part of the specification not yet built, is listed with
its reason in signoff/pending, which `make test` prints.

The tools used are ngspice 45 with the kit's models, OpenROAD-flow-scripts with Yosys and OpenROAD for the logic's layout, Magic with the kit's
device generators for the layout, the klayout Python module for a GDS
step and the layout plot, Icarus Verilog for the logic in ngspice's
d_cosim, and Tcl 8.6 with tcltest for the measurements.

## 5 Documents

| Document | Contents |
|---|---|
| doc/datasheet.rst | Datasheet: pins, conditions, electrical characteristics over the corners and mismatch, test mode, model, layout and unmet rows |
| doc/electrical.rst | Tables of the datasheet's electrical characteristics (generated by `make datasheet-tables`) |
| doc/design_review.rst | Findings on the architecture, their fixes and the runs that cover them |
| doc/design_notes.rst | Design failures met on the way, with cause and fix |
| doc/crossings.rst | Figures of the crossing runs (generated by `make crossings`) |
| doc/ttd_model.rst | Equations, pins and parameter file of the real-number model, and its testbench |
| doc/model_sweep.rst | Delay-code sweep of the real-number model (generated by `make model-sweep`) |
