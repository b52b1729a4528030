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
the drawn view (lna_core and aux_replica drawn and extracted with
capacitance only, the core's RF fingers regrouped into their drawn cells,
the other blocks as schematics with their estimated wire loads), the
schematic, or the behavioural model fitted on the drawn view.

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

Each row is the specification's, or the project's own where it says so.
Worst is the worst figure over the corners the row is judged at, and the
margin is its distance from the limit. Every figure in this table comes from
the sign-off run ``signoff run signoff/kayfold.toml`` in ``.ci/run`` on a
clean clone of commit bed7108, 2026-12-25, with lna_core as its drawn view.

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
     - 12.08 dB
     - ss_cold
     - 2.08 dB
     - drawn view
   * - Noise figure at 5.2 GHz
     - at most 5 dB
     - 2.90 dB
     - ss_hot
     - 2.10 dB
     - drawn view
   * - S11 from 5.15 to 5.35 GHz
     - at most -8 dB
     - -13.17 dB
     - ss_hot
     - 5.17 dB
     - drawn view
   * - Rollett K from 0.1 to 20 GHz
     - above 1
     - 3.36
     - ff_cold
     - 2.36
     - drawn view
   * - IIP3 after calibration, worse sideband, -30 dBm a tone
     - at least -7 dBm
     - -2.11 dBm
     - ss_cold (code 18)
     - 4.89 dB
     - drawn view
   * - Gain of a -40 dBm tone after calibration, whole circuit, tt
     - at least 10 dB
     - 13.41 dB
     - tt
     - 3.41 dB
     - drawn view
   * - The same at every corner
     - at least 10 dB
     - 12.03 dB
     - ss_hot
     - 2.03 dB
     - drawn view
   * - Enable to done
     - at most 4 us
     - 3.2475 us
     - ss_cold
     - 0.75 us
     - drawn view
   * - Enable to done, four mismatch seeds at each corner
     - at most 4 us
     - 3.2475 us
     - ss_hot seed 3
     - 0.75 us
     - drawn view
   * - Parked code from the model's best-IIP3 code
     - at most 1 LSB
     - 18 LSB
     - ss_cold
     - missed by 17 LSB
     - model and drawn view
   * - The same at four mismatch seeds at each corner
     - at most 1 LSB
     - 23 LSB
     - ss_hot seed 1
     - missed by 22 LSB
     - model and drawn view
   * - Power at tt after calibration, comparator off
     - at most 10 mW
     - 8.95 mW
     - tt
     - 1.05 mW
     - drawn view
   * - Model IIP3 against the transistors at tt, parked code
     - within 3 dB
     - 2.49 dB
     - tt
     - 0.51 dB
     - model and drawn view
   * - The same at the model's best code (own row)
     - within 3 dB
     - 3.46 dB
     - tt
     - missed by 0.46 dB
     - model and drawn view
   * - Depth at the parked code against the aux's gate at 0 V (own row)
     - at least 0 dB
     - -5.84 dB
     - ss_cold (code 18)
     - missed by 5.84 dB
     - drawn view
   * - Goal: the same at tt
     - at least 6 dB
     - 5.10 dB
     - tt (code 28)
     - missed by 0.90 dB
     - drawn view
   * - Stretch: IIP3 at tt
     - at least 0 dBm
     - 7.22 dBm
     - tt
     - 7.22 dB
     - drawn view
   * - Stretch: noise figure at tt
     - at most 3.5 dB
     - 2.23 dB
     - tt
     - 1.27 dB
     - drawn view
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
of the model's best code at tt (28 against 27) and ff_hot (31 against 31),
but not at ss_cold (18 against 0), ss_hot (31 against 18) or ff_cold (22
against 18), and 16 of the 20 mismatch seeds miss (tt 3 to 6 LSB, ff_cold 5
to 8, ss 14 to 23, ff_hot 0). At the slow corners the core's own IM3 is
compressive or in quadrature, so there is no null for the calibration to
find, and the aux at the parked code makes IM3 worse there (IM3
cancellation, Attempts on the drawn view). The IIP3 row holds at every
corner with 4.89 dB to spare.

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
     - 13.40
     - 12.08
     - 12.12
     - 14.07
     - 13.96
   * - Noise figure (dB)
     - 2.23
     - 1.99
     - 2.90
     - 1.81
     - 2.77
   * - S11 in band (dB)
     - -14.77
     - -13.97
     - -13.17
     - -16.16
     - -13.32
   * - Rollett K, least
     - 3.64
     - 3.78
     - 4.07
     - 3.36
     - 3.48
   * - Parked code
     - 28
     - 18
     - 31
     - 22
     - 31
   * - IIP3 at the parked code (dBm)
     - 7.22
     - -2.11
     - 2.70
     - 6.01
     - 8.68
   * - Depth at the parked code (dB)
     - +5.10
     - -5.84
     - -3.62
     - +3.70
     - +5.04
   * - Gain after calibration (dB)
     - 13.41
     - 12.71
     - 12.03
     - 14.33
     - 13.93
   * - Supply power (mW)
     - 8.95
     - 6.28
     - 7.14
     - 11.13
     - 12.58
   * - Enable to done (us)
     - 3.24745
     - 3.24755
     - 3.24751
     - 3.24739
     - 3.24740
   * - Model's best code
     - 27
     - 0
     - 18
     - 18
     - 31

The power limit applies at tt only. At 1.32 V the branch currents rise with
the supply, and the ff corners draw 11.1 and 12.6 mW.

lna_core is judged as drawn: signoff's extraction with the RF fingers
regrouped into the drawn cells, so that each carries the gate charge and the
gate resistance of its drawn feed (IM3 cancellation, The drawn view).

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
at most 3.25 us after en itself. The whole-circuit runs measured 3.24739 to
3.24755 us at every corner and seed (sign-off run of bed7108). Taking en low clears the SAR at once,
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
     - 20.58 dBm
     - 15.49 dBm
     - 5.10 dB
     - 7.20 and 4.42 dB
     - iip3 bench at tt, sign-off run of bed7108
   * - -40 dBm
     - 28
     - 24.75 dBm
     - 14.73 dBm
     - 10.02 dB
     - 13.73 and 9.58 dB
     - ``make contribution`` (``signoff sim --corner tt --samples 0 benches/datasheet/contribution.toml contribution``), 2026-12-25, circuits of bed7108

The two-tone runs at -30 dBm use a 1 ps step, and those at -40 dBm a 0.5 ps
step and reltol 1e-6, since their IM3 lies near the simulator's floor. Both
are on the drawn view at tt, extracted replica, parked code 28. The aux's
gain cost is 0.29 dB at -30 dBm and 0.28 dB at -40 dBm.

The calibration parks four codes above the aux's null at tt, which lies at
code 24 on transistors, where the depth at -30 dBm is 9.83 dB (IM3
cancellation, Sensitivity on the drawn view). The goal of 6 dB at the parked
code is therefore missed by 0.90 dB. At the slow corners the core's own IM3
is compressive or in quadrature and the aux at the parked code makes IM3
worse (-5.84 dB at ss_cold, -3.62 dB at ss_hot), while ff_cold and ff_hot
keep 3.70 and 5.04 dB (Electrical characteristics, figures by corner).

Main curves
-----------

The curves come from the commands of ``make sweep`` and ``make plots``, run
on 2026-12-25 on the circuits of bed7108, except the transistor two-tone
sweep, which ran on 3df75cb's, the same circuits, with every code
(``SWEEP_STEP=1``). benches/datasheet/plots.py makes them from the run
folders, and its docstring lists the commands.

.. image:: datasheet_sparam.png
   :width: 600

S21 and S11 at code 31 on the drawn view, at the five corners, from the
sparam bench. The band is shaded, and the limits are drawn dashed. S21 peaks
near 5.2 GHz at 13.4 dB at tt and 12.1 dB at the slow corners, and S11 stays
below -13 dB across the band at every corner.

.. image:: datasheet_noise.png
   :width: 600

Noise figure at code 31 against frequency, from the noise bench, with a
290 K source at every corner. It is flat across the band, 2.2 dB at tt and
2.9 dB at ss_hot.

.. image:: datasheet_iip3_code.png
   :width: 600

IIP3 against the aux code at tt, -30 dBm a tone: the model on both
sidebands and transistor two-tone runs of kayfold_analog at every code. The
transistors' best code is 24 (11.82 dBm) and the model's 27 (11.60 dBm on
the worse sideband), and both curves have one maximum. The calibration
parks on 28, where the transistors give 7.22 dBm.

.. image:: datasheet_temperature.png
   :width: 600

The model over temperature at tt and 1.2 V, in 15 C steps from -40 to
125 C (Model sweep over corners and temperature). The best code rises from
15 at -40 C to 31 at 65 C and above, where the null leaves the window. The
code that the calibration path predicts lies 1 LSB above it from 20 to 50 C
and 2 to 5 LSB above it below 20 C.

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
