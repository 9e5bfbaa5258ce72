==========================================
Yamuna-Delay 3-bit true-time delay macro
==========================================

1. Description
==============

Yamuna-Delay is a 3-bit true-time delay macro in IHP SG13G2 for one
channel of a timed-array wideband radar receiver. It sets the group delay
between RF_IN and RF_OUT in eight steps of about 5 ps across 16 to 28 GHz,
with a gain near 0 dB that holds over supply and temperature.

Two lumped 50 ohm ladders of 125 pH and about 50 fF a section form a
trombone. The input line carries the signal away from the ports, the
output line brings it back, and one of eight common-emitter npn13G2 taps
couples them. Moving the selected tap by one position adds one section to
each line. A tap is switched by its base bias alone, so nothing switches
in the signal path, and an unselected tap has its base clamped to VSS.
Each far end is a 10 dB rppd pad ahead of a 50 ohm rsil termination with
its own 6.3 pF decap. Ahead of each pad, ten matched lossy sections
(rppd in series with the line inductor and rppd from the node to the
decap node) return the far-end echo about 26 dB further down.

A PTAT core sets the bias. Its voltage is forced across an rppd resistor
in a V-to-I stage, and a replica of two tap units turns that current into
the base voltage VB of the selected tap, so the tap gain follows the
ratio of rppd resistors instead of the rsil temperature coefficient. The
replica's base resistor is twice the value that matches a tap's base
drop, so the tap current rises with the HBT's base current and gives
back part of the gain that the slow HBT corner takes. A
current-window comparator reports on FLAG whether the selected tap draws
its bias. The control block decodes DLY and EN, and runs a production
test that reads FLAG in every state and shifts the result out on TDO.

The block diagram is shown below.

::

    DLY[2:0] EN TEST TCK                                   TDO
       |      |   |    |                                    ^
    +--v------v---v----v------------------------------------+--+
    | ttd_ctrl: decoder, test sequencer                        |
    +--+----------------------------------------------------^--+
       | SEL[7:0]                                           | FLAG
    +--v----------------------------------------------------+--+
    | yamuna_ttd                                               |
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

2. Pins
=======

The pins of the macro are given in the following table.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - RF_IN
     - analog
     - 50 ohm signal input, rests near VDD, AC-coupled by the adjoining block
   * - RF_OUT
     - analog
     - 50 ohm signal output, rests near VDD, AC-coupled by the adjoining block
   * - VDD
     - supply
     - 1.14 to 1.32 V
   * - VSS
     - supply
     - Ground and RF return shared by both ports
   * - DLY[2:0]
     - input
     - Delay state 0 to 7, used while TEST is low
   * - EN
     - input
     - Low selects the all-off state, used while TEST is low
   * - TEST
     - input
     - High runs the production test, low clears the sequencer, held low while VDD ramps
   * - TCK
     - input
     - Tester clock, 10 MHz at most
   * - TDO
     - output
     - Serial test result

3. Operating conditions
=======================

The recommended operating conditions are given in the following table.
Every figure of this datasheet was simulated within them.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Max
     - Unit
   * - Supply voltage VDD
     - 1.14
     - 1.32
     - V
   * - Junction temperature
     - -40
     - 105
     - C
   * - TCK frequency
     - 
     - 10
     - MHz
   * - Source and load impedance at RF_IN and RF_OUT
     - 50
     - 50
     - ohm
   * - Coupling capacitance at each RF pin
     - 10
     - 
     - pF

TEST must be held low while VDD ramps, because TEST is the only clear of
the sequencer. The benches feed VDD through 0.1 ohm and 1 nH as a model
of the supply pin and its bond, and drive every logic input through real
edges. The macro uses the kit's 1.2 V core transistors, npn13G2, rsil,
rppd and cap_cmim, and the absolute maximum ratings are those of these
devices in the kit's documentation. No stress beyond the recommended
conditions has been simulated, and no input power above the P1dB figure
of section 4.

4. Electrical characteristics
=============================

The figures below come from the benches of the sign-off configuration.
Every macro bench holds the core extracted from its layout and the bias,
window and wiring on the schematic with estimated wire loads. The loop,
start-up, op-amp, window and tap benches hold no core and are schematic.
The corners are tt (1.2 V, 27 C), ss_cold (1.14 V, -40 C, slow passives
and HBT), ss_hot (1.14 V, 105 C, slow passives and HBT) and ff_hot
(1.32 V, 105 C, fast passives and HBT). The typical column is tt.

The figures come from the clean-clone run ``bash .ci/run`` of commit
ff14876 on 2026-12-21, whose circuits, layout and benches are those of
this release. The tables of this section are generated from that run's
figures by ``make datasheet-tables``.

.. include:: electrical.rst

The noise figure has no row. It comes from .noise at each state's
operating point, with the 50 ohm source at the run's temperature and the
load taken as noiseless, in the run ``make noise`` of 2026-12-21 on the
extracted core. Its value at 22 GHz over the eight states is given in
the following table. The typical noise figure is 10.2 dB.

.. list-table::
   :header-rows: 1

   * - Corner
     - Noise figure at 22 GHz (dB)
   * - tt
     - 10.00 to 10.29
   * - ss_cold
     - 10.01 to 10.29
   * - ss_hot
     - 12.21 to 12.37
   * - ff_hot
     - 10.15 to 10.46

5. Typical curves
=================

The plots were drawn by ``make plots`` (doc/plots.gp) from the run folders
of the run named in section 4, and the noise figure from those of
``make noise``, all on the extracted core.

The group delay and S21 of every state at tt are shown below.

.. image:: plots/delay_tt.png

.. image:: plots/s21_tt.png

The slow corners give the lowest S21, and the fast and hot corner the
highest S21 and the largest relative delay. The slow and hot and the fast
and hot corners are shown below.

.. image:: plots/delay_ss_hot.png

.. image:: plots/s21_ss_hot.png

.. image:: plots/delay_ff_hot.png

.. image:: plots/s21_ff_hot.png

The delay of each state relative to state 0 at ff_hot, less its nominal
5 ps a state, is shown below.

.. image:: plots/relative_ff_hot.png

The input and output match at tt are shown below.

.. image:: plots/s11_tt.png

.. image:: plots/s22_tt.png

The noise figure of every state at tt comes from .noise at that state's
operating point, with the 50 ohm source at the run's temperature and the
load taken as noiseless. It is shown below.

.. image:: plots/nf_tt.png

The envelopes of the 22 GHz bursts that the whole-circuit transient sends
through states 0 to 7 at tt, while the production test steps the macro,
are shown below on a common time axis about the source burst.

.. image:: plots/arrivals_tt.png

6. Production test
==================

With TEST low the sequencer is held clear and the selected tap follows
EN and DLY. When TEST rises, the sequencer starts on the next rising
edge of TCK and spends one TCK period in each of states 0 to 7 and then
in the all-off state. FLAG is latched on the rising edge that ends each
step into a 9-bit result, which then leaves on TDO over nine periods,
state 0 first. The macro then holds the all-off state until TEST falls,
so the tester can measure isolation. A healthy part returns 1 for
states 0 to 7 and 0 for all-off.

The sequence is shown below, counted in rising edges of TCK after TEST
rises.

::

    TCK   __/‾\__/‾\__/‾\__ .. __/‾\__/‾\__/‾\__ .. __/‾\__/‾\__/‾\__
    edge     1     2     3        9    10    11       18    19
    TEST  _/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\___
    state  idle | s0  | s1  | .. | off |        all-off, held        | DLY
    FLAG         latched at edges 2 to 10 (states 0 to 7, all-off)
    TDO   ____________________________| b0  | b1  | .. | b8  |__________

The timing of the test is given in the following table.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - TCK period
     - 100 ns at least
   * - Steps, states 0 to 7 and all-off
     - 9 periods
   * - Result on TDO, bits 0 (state 0) to 8 (all-off)
     - 9 periods, changing on the rising edge
   * - FLAG settling after a state change
     - 50 ns at most (window testbench)
   * - Whole test
     - 19 periods from the first edge

FLAG settles before the bias does. After EN rises from the all-off state
the tap current settles more slowly than FLAG, slowest at ss_hot, and no
settling time of the signal path is given.

The whole-circuit transient runs this test at every corner, with TCK at
100 ns and the real edges of a tester, on the extracted core. The words
it read back are given in the following table (run named in section 4).

.. list-table::
   :header-rows: 1

   * - Corner
     - TDO word, state 0 first
     - Wrong bits
   * - tt
     - 111111110
     - 0
   * - ss_cold
     - 111111110
     - 0
   * - ss_hot
     - 111111110
     - 0
   * - ff_hot
     - 111111110
     - 0

The logic alone has a self-checking testbench in Icarus, over every DLY
and EN code, whole sequences against a FLAG pattern with one failing
state, TEST dropped during the sequence and during the shift, and TCK at
10 MHz, and a reset test that counts unknown outputs after power-up with
TEST low. ttd_ctrl also goes through the stock OpenROAD flow on the IHP
platform at the slow and fast corners with a 5% derate. Its figures are
in the table of section 4.

7. Real-number model
====================

The timed real-number model of the macro (rtl/ttd_model.sv) passes
RF_IN to RF_OUT through the selected tap with that state's delay and
gain, passes the all-off leakage with every tap off, and drives FLAG with
its rise and fall times. FLAG stays low until the bias has started after
VDD rises, and RF_OUT carries nothing until VB has settled. Its equations,
pins and parameter file are given in the Yamuna-Delay timing model,
sections 1 to 3.

The model takes one parameter set for each corner, which the model
testbench writes from a transistor run of the extracted core and the
schematic bias at that corner. The delay of a state is its group delay
weighted by the spectrum of the 10-cycle 22 GHz burst, and its gain is
\|S21\| at 22 GHz. The parameters at tt are given in the following table.

.. list-table::
   :header-rows: 1

   * - State
     - Delay (ps)
     - Gain
     - FLAG
   * - 0
     - 9.698
     - 0.655
     - 1
   * - 1
     - 14.766
     - 0.651
     - 1
   * - 2
     - 19.719
     - 0.654
     - 1
   * - 3
     - 24.625
     - 0.651
     - 1
   * - 4
     - 29.406
     - 0.679
     - 1
   * - 5
     - 34.554
     - 0.674
     - 1
   * - 6
     - 39.852
     - 0.676
     - 1
   * - 7
     - 45.188
     - 0.674
     - 1
   * - all-off
     - 56.713
     - 0.003
     - 0

The testbench then times one burst through states 0 and 7 of the
transistors and of the model, and runs the logic's self-checking
testbench with ttd_ctrl around the model. The agreement is given in the
following table (run named in section 4).

.. list-table::
   :header-rows: 1

   * - Corner
     - State 7 relative to state 0, model against transistors (ps)
     - Logic testbench failures around the model
   * - tt
     - 0.15
     - 0
   * - ss_cold
     - 0.19
     - 0
   * - ss_hot
     - 0.18
     - 0
   * - ff_hot
     - 0.24
     - 0

The limits are 1.5 ps and no failure. A delay-code sweep through the model
at tt, every code after every other code with a Gaussian pulse train, is
recorded in the model delay-code sweep record (``make model-sweep``). Its
arrivals relative to state 0 lie within 0.57 ps of the S-parameter group
delays weighted by the pulse spectrum, with no failure.

8. Layout
=========

The drawn core holds the eight taps in a row at the line pitch, the line
shunts, a dummy off-tap load on IN9 and a dummy cascode drain under each
of OUT9 to OUT13, a row of ten stretch sections outside each rail, the two pads
and terminations and the two decaps of five 29 um plates each. It is drawn by ``make layout`` (layout/ttd_core.tcl, Magic
with the kit's device generators). It passes the kit's DRC with no error
and matches its schematic in LVS. The line inductors, the bias, the
window and the logic are not drawn.

The size of the drawn core is given in the following table, read from
the GDS of ``make layout`` and from the core's sign-off in the run named
in section 4 (area and wiring).

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - Width
     - 640.0 um
   * - Height
     - 94.5 um
   * - Area
     - 60,484 um2
   * - Extracted wiring capacitance, whole core
     - 1154 fF

.. image:: plots/ttd_core_layout.png

9. Unmet rows
=============

The rows of the specification that the design misses are given in the
following table, with the design's figures on the extracted core from
the run named in section 4. Each is listed in signoff/pending with its
reason.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figures
     - Reason
   * - Relative delay, states 1 to 7
     - 1.5 ps
     - 1.18 ps at tt and 1.47 ps at ss_cold (met), 1.53 ps at ss_hot,
       1.86 ps at ff_hot, 2.16 ps with fast passives at -40 C
     - Every line node carries the taps' mix of cmim and device
       capacitance, so the corners scale the line alike, and a lossy
       stretch returns the far-end echo about 26 dB further down. What
       is left is the stretch's entry, whose first nodes hold mostly
       fixed capacitance, and the line's own delay slope across the
       band, which grows with the state. Five attempts at the far ends,
       three with the stretch and three at the line and stretch are
       recorded in the design notes, sections 26 to 31, 52 to 55 and 61
       to 66. The best single figure at ss_hot was 1.28 ps, with
       ss_cold and ff_hot lost.

Outside the locked corners, at the six crossings of ``make crossings``
(2026-12-21, extracted core), every step lies within 4.61 to 5.41 ps and
the relative delay is 0.91 ps with ff transistors and wcs passives and
1.63 to 2.59 ps at the other five. The window's upper trip reads 1.653
against its own row of 1.35 to 1.65 with ff transistors and wcs
passives, because the tap current follows the HBT's base current while
the window references follow the V-to-I current (design notes, section
57). Under mismatch, with fast transistors at -40 C or with fast
transistors and slow passives, the upper trip can lie above the current
of two taps, so two taps on can read as healthy. The relative delay and
the upper trip stand in signoff/pending.
