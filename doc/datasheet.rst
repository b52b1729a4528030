Kayfold datasheet
=================

Kayfold is a 5.2 GHz low-noise amplifier for the 5 GHz receiver of a
wireless medical telemetry chip, on IHP SG13G2 with sg13_lv devices at
1.2 V. It is a folded cascode: an NMOS common-source input with inductive
degeneration drives a PMOS common-gate stage through the fold node x, and an
L-C network matches the output to 50 ohm. A bank of weak-inversion auxiliary
NMOS devices on x adds a third-order term of the opposite sign to the core's
own, so as to cancel part of its IM3. The aux bias that does this drifts with
process and temperature, so Kayfold finds it at every power-up. A 5-bit
resistor-string DAC sets the aux gate, a scaled replica of the aux is
compared with a reference current by a StrongARM comparator, and a SAR in
SystemVerilog runs the search on a 20 MHz clock, parks the code and switches
the calibration path off.

The product works from 1.08 to 1.32 V and from -40 to 125 C. Every figure
below is from a simulation, and the Source column says which view made it:
the extracted layout (lna_core and aux_replica drawn and extracted with
capacitance only, the other blocks as schematics with their estimated wire
loads), the schematic, or the behavioural model fitted on the extracted
view.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - rfin
     - input
     - RF input, 50 ohm, AC coupled inside
   * - rfout
     - output
     - RF output, 50 ohm, AC coupled inside
   * - iref
     - input
     - reference current, 50 uA sunk from the pin by the chip's bias
   * - en
     - input
     - enable; its rise starts the calibration, asynchronous to clk
   * - clk
     - input
     - 20 MHz clock, running before en rises
   * - done
     - output
     - calibration finished, code parked
   * - code4 to code0
     - output
     - the parked DAC code, for test
   * - vdd, vss
     - supply
     - 1.2 V supply and ground

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Minimum
     - Typical
     - Maximum
   * - Supply vdd
     - 1.08 V
     - 1.2 V
     - 1.32 V
   * - Temperature
     - -40 C
     - 27 C
     - 125 C
   * - Reference current iref
     -
     - 50 uA
     -
   * - Clock
     -
     - 20 MHz
     -
   * - Source and load impedance
     -
     - 50 ohm
     -
   * - Band
     - 5.15 GHz
     - 5.2 GHz
     - 5.35 GHz

The corners are tt (1.2 V, 27 C), ss_cold and ss_hot (1.08 V, -40 and
125 C, slow passives) and ff_cold and ff_hot (1.32 V, -40 and 125 C, fast
passives). The calibration rows add four fixed mismatch seeds at each corner.

Electrical characteristics
--------------------------

Each row is the specification's. Worst is the worst figure over the corners
the row is judged at, and the margin is its distance from the limit. Every
figure in this table comes from the sign-off run ``signoff run
signoff/kayfold.toml`` in ``.ci/run`` on a clean clone of commit d13b28f,
2026-12-25. The same run on a clean clone of 95df279, the same day, gave
every figure of the table again. Its analog figures are the same as those
of the run on 56de20e, before the SAR's rows were added.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - At
     - Margin
     - Source
   * - S21 at 5.2 GHz, worst of codes 0, 16 and 31
     - at least 10 dB
     - 10.89 dB
     - ss_cold
     - 0.89 dB
     - extracted layout
   * - Noise figure at 5.2 GHz
     - at most 5 dB
     - 2.90 dB
     - ss_hot
     - 2.10 dB
     - extracted layout
   * - S11 from 5.15 to 5.35 GHz
     - at most -8 dB
     - -10.00 dB
     - ff_hot
     - 2.00 dB
     - extracted layout
   * - Rollett K from 0.1 to 20 GHz
     - above 1
     - 2.07
     - ff_hot
     - 1.07
     - extracted layout
   * - IIP3 after calibration, worse sideband, -30 dBm a tone
     - at least -7 dBm
     - -1.68 dBm
     - ss_cold (code 18)
     - 5.32 dB
     - extracted layout
   * - Gain of a -40 dBm tone after calibration, whole circuit, tt
     - at least 10 dB
     - 12.36 dB
     - tt
     - 2.36 dB
     - extracted layout
   * - The same at every corner
     - at least 10 dB
     - 10.97 dB
     - ss_hot
     - 0.97 dB
     - extracted layout
   * - Enable to done
     - at most 4 us
     - 3.2475 us
     - ss_hot
     - 0.75 us
     - extracted layout
   * - Enable to done, four mismatch seeds at each corner
     - at most 4 us
     - 3.2475 us
     - ss_cold seed 2
     - 0.75 us
     - extracted layout
   * - Parked code from the model's best-IIP3 code
     - at most 1 LSB
     - 31 LSB
     - ss_hot
     - missed by 30 LSB
     - model and extracted layout
   * - The same at four mismatch seeds at each corner
     - at most 1 LSB
     - 31 LSB
     - ss_hot seed 1
     - missed by 30 LSB
     - model and extracted layout
   * - Power at tt after calibration, comparator off
     - at most 10 mW
     - 8.95 mW
     - tt
     - 1.05 mW
     - extracted layout
   * - Model IIP3 against the transistors at tt
     - within 3 dB
     - 0.70 dB
     - tt
     - 2.30 dB
     - model and extracted layout
   * - Stretch: IIP3 at tt
     - at least 0 dBm
     - 2.82 dBm
     - tt
     - 2.82 dB
     - extracted layout
   * - Stretch: noise figure at tt
     - at most 3.5 dB
     - 2.19 dB
     - tt
     - 1.31 dB
     - extracted layout
   * - SAR testbench, failed checks
     - 0
     - 0
     -
     -
     - RTL in Icarus
   * - SAR reset test, unknown outputs
     - 0
     - 0
     -
     -
     - RTL in Icarus
   * - SAR routed in the stock OpenROAD flow, violations
     - 0
     - 0
     -
     -
     - routed SAR
   * - SAR setup slack, 5% derate
     - at least 0 ns
     - 28.94 ns
     - slow
     - 28.94 ns
     - routed SAR
   * - SAR hold slack, 5% derate
     - at least 0 ns
     - 0.116 ns
     - fast
     - 0.116 ns
     - routed SAR

The code rows are missed, and stay open. The calibration parks within 1 LSB
of the model's best code at ff_cold (1 LSB) and ff_hot (0), but not at tt
(6), ss_cold (18) or ss_hot (31), and 15 of the 20 mismatch seeds miss (tt 1
to 8 LSB, ff_cold 3 to 10, ss 17 to 31, ff_hot 0). On the drawn core the
aux's null is gone at tt, and at the ss corners the core's own IM3 is
compressive, so there is no null for the calibration to find (IM3
cancellation, The drawn core; Calibration, Attempts at the ss corners). The
IIP3 row holds at every corner without it.

Figures by corner, same run:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - S21 (dB), worst code
     - 12.34
     - 10.89
     - 11.04
     - 12.97
     - 13.00
   * - Noise figure (dB)
     - 2.19
     - 2.04
     - 2.90
     - 1.77
     - 2.67
   * - S11 in band (dB)
     - -11.46
     - -12.96
     - -10.22
     - -12.75
     - -10.00
   * - Rollett K, least
     - 2.50
     - 3.18
     - 3.23
     - 2.12
     - 2.07
   * - Parked code
     - 28
     - 18
     - 31
     - 22
     - 31
   * - IIP3 at the parked code (dBm)
     - 2.82
     - -1.68
     - 1.02
     - 3.38
     - 4.30
   * - Gain after calibration (dB)
     - 12.36
     - 11.54
     - 10.97
     - 13.26
     - 12.97
   * - Supply power (mW)
     - 8.95
     - 6.28
     - 7.14
     - 11.13
     - 12.58
   * - Enable to done (us)
     - 3.2474
     - 3.2475
     - 3.2475
     - 3.2474
     - 3.2474
   * - Model's best code
     - 22
     - 0
     - 0
     - 21
     - 31

The power limit applies at tt only. At 1.32 V the branch currents rise with
the supply, and the ff corners draw 11.1 and 12.6 mW.

The RF device model gives each extracted finger of M1, M2 and the aux its
own gate resistance, where the layout draws one feed for several fingers.
The bench feeds puts back one gate resistance for each drawn feed, and gives
S21 of 10.70 dB (ss_cold), NF 3.04 dB (ss_hot), S11 -10.30 dB and K 2.43
(ff_hot) in the same run.

Calibration
-----------

The clock runs before en rises. The SAR synchronises en in two cycles, waits
12 cycles for the bias and the replica to settle, and then tries each bit
from the MSB. Each trial gets nine cycles for the DAC and the replica and
one comparator strobe. A bit is kept while the replica's voltage is still
above the reference, that is while the replica current is below its target.
After the fifth bit the code is parked, the comparator clock stops, the
replica and the reference are switched off and done rises.

.. list-table::
   :header-rows: 1

   * - Step
     - Clock edges after en
     - Time at 20 MHz
   * - en synchronised
     - 1 to 2
     - 0.1 us
   * - bias wait
     - 3 to 14
     - 0.6 us
   * - bit 4 to bit 0, strobe on edges 23, 33, 43, 53 and 63
     - 15 to 64
     - 2.5 us
   * - done
     - 65
     - 3.2 us plus the enable phase

done therefore rises 3.2 us after the first clock edge that follows en, and
at most 3.25 us after en itself. The whole-circuit runs measured 3.2474 to
3.2475 us at every corner and seed. Taking en low clears the SAR at once,
and its next rise starts a new search.

.. image:: datasheet_calibration.png
   :width: 600

The search at tt on the drawn view: en, done and the five code bits at the
SAR's output, and the code they make. The MSB is tried at 1.2 us, and the
code parks on 28. The run is ``signoff sim signoff/kayfold.toml whole
--corner tt --samples 0`` of 2026-12-25, one of the commands of ``make
plots``, which gave the
same calibration time, code, gain and power as the sign-off run. The
comparator's inputs are not saved by that bench, so they are not shown.

The aux's contribution
----------------------

The aux is judged by its OIP3 at the parked code against the same circuit
with the aux's gate at 0 V, on the worse IM3 sideband. A gain cut alone
would raise IIP3 without any cancellation, so IIP3 is not used for this.

.. list-table::
   :header-rows: 1

   * - Level a tone
     - Code
     - OIP3, aux at the code
     - OIP3, aux gate at 0 V
     - Contribution, worse sideband
     - Lower and upper sideband
     - Run
   * - -30 dBm
     - 28
     - 15.24 dBm
     - 14.65 dBm
     - 0.59 dB
     - 0.59 and 0.59 dB
     - iip3 bench at tt, sign-off run of d13b28f
   * - -40 dBm
     - 28
     - 15.48 dBm
     - 14.38 dBm
     - 1.11 dB
     - 1.11 and 1.40 dB
     - ``signoff sim --corner tt --samples 0 benches/datasheet/contribution.toml contribution``, 2026-12-25

The two-tone runs at -30 dBm use a 1 ps step, and those at -40 dBm a 0.5 ps
step and reltol 1e-6, since their IM3 lies near the simulator's floor. Both
are on the extracted core at tt, extracted replica, parked code 28.

On the schematic of the same circuit the aux gave 7.03 dB at -30 dBm. Once
the core is drawn and extracted, its own IM3 turns by about 45 degrees on
both sidebands, and the aux can only reach the part of it that is in phase
with its own term. The goal of 6 dB at tt is therefore missed, and the
remedy is a core whose native IM3 the aux can reach (IM3 cancellation, The
drawn core).

Main curves
-----------

The curves come from the commands of ``make sweep`` and ``make plots``, run
one by one on 2026-12-25 on commit 1182bc5 with this datasheet's benches
added but no circuit changed.
benches/datasheet/plots.py makes them from the run folders, and its
docstring lists the commands.

.. image:: datasheet_sparam.png
   :width: 600

S21 and S11 at code 31 on the extracted core, at the five corners, from the
sparam bench. The band is shaded, and the limits are drawn dashed. S21 peaks
near 5.2 GHz at 12.3 dB at tt, and S11 stays below -10 dB across the band at
every corner.

.. image:: datasheet_noise.png
   :width: 600

Noise figure at code 31 against frequency, from the noise bench, with a
290 K source at every corner. It is flat across the band, 2.2 dB at tt and
2.9 dB at ss_hot.

.. image:: datasheet_iip3_code.png
   :width: 600

IIP3 against the aux code at tt, -30 dBm a tone: the model on both
sidebands and transistor two-tone runs of kayfold_analog at a fixed code.
The model's best code is 22 (3.99 dBm on the worse sideband) and the
transistors' is 21 (3.221 dBm, and 22 gives the same to three decimals), so the
model reads 0.77 dB high at the peak. The calibration parks on 28, where
the transistors give 2.82 dBm in the sign-off run. The whole window moves
IIP3 by only 1 dB on the drawn core, which is the aux's small contribution
seen from the input.

.. image:: datasheet_temperature.png
   :width: 600

The model over temperature at tt and 1.2 V, in 15 C steps from -40 to
125 C (Model sweep over corners and temperature). The best code rises from
13 at -40 C to 25 at 65 C and more. The code that the calibration path
predicts, from the trip point of the drawn replica, lies 5 to 7 LSB above
it at every temperature, and reaches the top of the window at 50 C. The
IIP3 at the predicted code is 0.2 to 0.5 dB below the best from 5 C up,
and 0.7 to 1.1 dB below it from -10 C down.

Layout
------

.. image:: lna_core_layout.png
   :width: 500

The LNA core, 25024 um2. M1, the aux bank and M2 sit in one column, with
the fold node x as a Metal2 bar in every row.

.. image:: aux_replica_layout.png
   :width: 500

The replica, 5947 um2: 48 aux units in a row with a dummy at each end, and
the reference and replica resistors interleaved.

.. image:: sar_layout.png
   :width: 300

The SAR after the stock OpenROAD flow, 128 cells in a 100 um core.
