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
  |  RF_IN -L-in1-L-in2- ... -L-in8-L-in9--R_d1--VDD (decap) |
  |             |     |          |                           |
  |           tap0  tap1  ...  tap7       ttd_core           |
  |             |     |          |                           |
  |  RF_OUT-L-out1-L-out2- ... -L-out8-(4 more)-R_d2--VDD    |
  |                                                          |
  |  ptat_bias: PTAT core, two op-amps, start-up, V-to-I,    |
  |             2-unit replica -> VB, window references      |
  |  window:    sense mirror, two current comparators, FLAG  |
  +----------------------------------------------------------+
```

The blocks are listed in the following table.

| Block | File | Contents |
|---|---|---|
| ttd_tap4, ttd_tap5 | spice/ttd_tap.spice | Tap of four or five npn13G2 units and a sense unit, C_D, R_B, pass switch, DC clamp, NMOS cascode |
| ttd_core | spice/ttd_core.spice | Eight taps, line shunts, rsil terminations with their decaps |
| core_wires | spice/core_wires.spice | Estimated wire loads of the undrawn core |
| line_inductor | models/line_inductor.lib | 125 pH with Q = 15 at 22 GHz |
| opamp | spice/opamp.spice | Two-stage Miller op-amp, NMOS input pair |
| ptat_bias | spice/ptat_bias.spice | PTAT core, V-to-I stage, replica, window references |
| window | spice/window.spice | Current-window comparator |
| yamuna_ttd | spice/yamuna_ttd.spice | Analog top |
| ttd_ctrl | rtl/ttd_ctrl.sv | Decoder and test sequencer |

## 2 Results

All figures below come from schematic simulation; nothing is drawn or
extracted yet, and the real-number model does not exist yet. They come
from the run `bash .ci/run` on a clean clone of 2026-12-20, which ended
SIGNOFF OPEN in about 18 minutes on 8 cores (report in
build/signoff/yamuna/report.json). Ranges run over the eight states. The
corners are tt (1.2 V, 27 C), ss_cold (1.14 V, -40 C, wcs passives and HBT), ss_hot
(1.14 V, 105 C, wcs) and ff_hot (1.32 V, 105 C, bcs).

| Row | Limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| Delay step, mean over 16 to 28 GHz (ps) | 4.0 to 6.0 | 4.81 to 5.38 | 5.03 to 5.78 | **3.67** to 5.17 | 4.52 to 5.08 |
| Relative delay, peak-to-peak (ps) | 1.5 max | 0.89 | **3.04** | **19.8** | 1.06 |
| S21 at 22 GHz (dB) | -6 min | -4.10 to -3.80 | **-6.17** to -5.77 | **-6.92** to -5.82 | -2.28 to -1.96 |
| S11, highest in band (dB) | -8 max | -18.1 | -18.5 | -12.2 | -16.1 |
| S22, highest in band (dB) | -8 max | -25.8 | -24.3 | -15.2 | -23.3 |
| All-off S21, highest in band (dB) | -20 max | -48.3 | -48.2 | -51.4 | -48.2 |
| Transient step of a 22 GHz burst (ps) | 4.0 to 6.0 | 4.83 to 5.33 | 4.81 to 5.83 | **2.63 to 8.93** | 4.54 to 5.01 |
| Wrong flags, transient and S-parameter runs | 0 | 0 | 0 | 0 | 0 |
| Phase margin, PTAT / V-to-I loop (deg) | 45 min | 90.3 / 90.3 | 90.6 / 94.2 | 89.7 / 84.6 | 90.0 / 87.8 |
| Gain margin, PTAT / V-to-I loop (dB) | 10 min | 39.4 / 21.7 | 38.3 / 20.7 | 42.5 / 24.4 | 39.8 / 21.9 |
| Start-up after the supply settles (us) | 10 max | 1.25 | 2.08 | 1.73 | 0.81 |

Figures in bold miss their limit and stand in signoff/pending. The rows at
the typical corner alone are given in the following table, from the same
run.

| Row | Limit | Figure |
|---|---|---|
| Power with one path on (mW) | 6 max | 3.89 (states 0 to 3) to 4.37 (states 4 to 7) |
| Input P1dB at 22 GHz, state 0 (dBm, stretch) | -25 min | -10.7 |
| S21 at 22 GHz over 10 mismatch samples (dB) | -6 min | -5.18 to -2.58 |
| Wrong flags over 10 mismatch samples | 0 | 0 |
| S21 spread over states, corners and mismatch (dB) | 4 max | **4.95** |

The gain technique holds over temperature at the typical process: the run
`signoff sim signoff/yamuna.toml sparam --corner tt --samples 0 --at
temp=-40,105` of 2026-12-20 gave S21 at 22 GHz of -4.51 to -3.45 dB at
-40 C and -4.69 to -4.03 dB at 105 C, against -4.10 to -3.80 dB at 27 C.
The delay rows miss at both temperatures in that run (relative delay
11.8 ps at -40 C and 9.7 ps at 105 C), because the rsil terminations move
by +3100 ppm/K.

The following plots show the typical corner on the schematic. They were
drawn by `make plots` (doc/plots.gp) from the run `make sparam` of
2026-12-20, whose figures equal those of the tt column above.

![Group delay of S21 in each state](doc/plots/delay.png)

![S21 in each state and all-off](doc/plots/s21.png)

## 3 Use

Two commands do all the work on a fresh machine of this kind:

| Command | Does |
|---|---|
| `make sparam` | Whole-macro S-parameters at typical on the schematic, printing the figures |
| `make test` | Measurement tests (tcltest), then `signoff run` on every configuration in signoff/ |

`.ci/run` installs what is missing and calls `make test`. `make plots` redraws
the PNG files in doc/plots/ from the last `make sparam` (it needs
gnuplot-nox).

## 4 Sign-off

The project needs the machine's sign-off command, `signoff`, which judges the
benches against the specification's limits in signoff/yamuna.limits.toml
(kept equal to the locked copy). The last line of `signoff run` is its
verdict, and only SIGNOFF PASS is signed off. Every figure not yet met, and
every part of the specification not yet built, is listed with its reason in
signoff/pending, which `make test` prints.

The tools used are ngspice 45 with the kit's models, Icarus Verilog for the
logic in ngspice's d_cosim, and Tcl 8.6 with tcltest for the measurements.

## 5 Documents

| Document | Contents |
|---|---|
| doc/design_review.rst | Findings on the architecture, their fixes and the runs that cover them |
| doc/design_notes.rst | Design failures met on the way, with cause and fix |
