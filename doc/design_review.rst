Design review
=============

The plan was reviewed before design work by reviewers who saw only the
requirements and the plan. Each finding below is a failing case worked
through by hand, with the fix that the plan took and the run that covers it.
The second table holds cases found later, by reading the plan again (C1 and
C2) or in simulation (C3), with what was run for each.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - The threshold k I2 comes from a flat iref, while the best aux current
       rises 1.3x to 2.2x from -40 to 125 C, so a single k misses by 1 to 2.6
       LSB at the temperature ends.
     - serious
     - Tracking study (``make study``) measures the best code by two-tone
       sweep at tt over temperature and at ss and ff; the bias law is chosen
       from it (see the calibration note).
     - ``make study``, recorded in the calibration note. The best code fell
       from 19 to 0 between -40 and 125 C while the parked code rose from 10
       to 15, so the law stays open (see C3). cal_code rows pending until the
       model exists
   * - R2
     - A source-driven aux reaches y only through the fold node's share of
       the current (about 0.11), and the two IM3 sidebands see different
       tank detuning.
     - serious
     - The aux is gate-driven from x through Cc and sums its drain current
       into y with its source on vss. Both sidebands are measured.
     - iip3 bench (worse sideband), met at every corner in the sign-off run
       of 2026-12-23, worst -5.95 dBm at ff_hot
   * - R3
     - The fit deck swept the aux at its gate while the circuit drove its
       source, misjudging g33 by about n cubed.
     - serious
     - With the gate-driven aux, each device is swept at the terminal the
       signal drives, with its body as connected. vdd_rf and vss_rf are ports
       of kayfold_analog for that.
     - Model bench (not built yet, listed in signoff/pending)
   * - R4
     - A 0.6 V drop on R_rep leaves the replica cascode without headroom at
       ss_hot, 1.08 V, so DIBL moves the decision with supply.
     - serious
     - Drop of about 0.35 V at tt and at most 0.4 V at ss with wcs rppd,
       vrep at least 0.15 V above y.
     - Replica block bench (cal_replica in benches/blocks/cal.toml): 0.36 V
       at tt, 0.39 and 0.40 V at ss. The replica drain sits at 0.38 V at ss
       against about 0.45 V at y, still open
   * - R5
     - Replica mismatch alone gives 3 to 5 mV sigma and the SAR rounds down,
       so a 20-draw run fails often.
     - serious
     - The replica is larger than the aux (two aux units for each one), and
       k sits half an LSB above the code edge to round to nearest.
     - cal_code_mismatch, pending until the model exists. See C1 for the
       measured spread of the parked code
   * - R6
     - Where cancellation is resolution-limited, one code of error costs up
       to 4.8 dB of IIP3.
     - serious
     - LSB of at most 4 mV. IIP3 is held at the found code at every corner.
     - iip3 bench at the code found by the whole circuit
   * - R7
     - Code 31 draws more than I2 at ff_cold, y collapses and the sparam bench
       judges a broken bias.
     - serious
     - At most 4 mV a code, a 120 mV window, I3(31) below I2/2 at ff_cold.
     - sparam prints i3_ratio_code31 at every corner: 0.11 to 0.24 in the
       sign-off run of 2026-12-23, 0.157 at ff_cold
   * - R8
     - g33 has a peak, so two codes can both cancel at -40 C and the best
       code jumps by 16 to 25 codes with the seed.
     - serious
     - Aux size and window chosen so that every corner has one maximum.
     - Model bench count of maxima (not built yet)
   * - R9
     - Ld's 30 to 60 mV drop is invisible to the vb2 diode, so I2 falls and
       k I2 no longer tracks the branch.
     - serious
     - An rppd source resistor on the vb2 diode replicates the drop.
     - whole prints i2_ma from the coil currents: 1.92 mA at ss_cold to
       3.75 mA at ff_hot in the sign-off run of 2026-12-23. The spread comes
       from the mirror's drain voltage, not from Ld, and is still open
   * - R10
     - The calibration took 3.70 us plus the enable phase, not 3.45 us.
     - moderate
     - 2 + 12 + 5 x 10 + 1 = 65 cycles with the clock running before en.
     - cal_time and cal_time_mismatch
   * - R11
     - About 36 calibrating transients, with no measured run time behind the
       CI estimate.
     - moderate
     - The tone is off during the search. One whole run's CPU time and the CI
       time are recorded in the README.
     - README, run times
   * - R12
     - A halved replica moves the transistor code but no model figure.
     - moderate
     - The model-moving fault is a doubled aux length.
     - Fault entry on cal_code (not built yet, listed)
   * - R13
     - The aux gate's rhigh and coupling capacitor load vdac, so the replica
       sees a lagging tap.
     - moderate
     - DAC settling after a code step is simulated with the aux load at
       ss_cold and kept within the 9 settle cycles.
     - DAC settling bench (cal_settle): 444 ns at ss_cold against the 450 ns
       of nine cycles, with a 50 kohm and 1 pF load

Later cases
-----------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - C1
     - A 0.12 LSB random budget needs about 100 um2 of aux gate, which kills
       its fT at 5.2 GHz. A fast aux of a few um2 gives about 0.6 LSB sigma.
     - serious
     - Still open. The replica is four aux units, the same as the aux, from
       repeated instances. The four seeds moved the parked code by +4, +1, +2
       and -9 codes from the nominal one, alike at all five corners
       (whole bench, sign-off run of 2026-12-23). At the aux's gm/ID of about
       6, one LSB is only 2.3% of its current, so mirror and resistor
       mismatch weigh as much as the threshold voltages. The trip bench
       (``signoff sim benches/blocks/trip.toml trip --corner tt --schematic
       --samples 4``) found the trip codes 14, 12, 12 and 2, ithr from 103 to
       119 uA (sigma 6.5%, about 3 LSB) and the DAC tap at code 16 from 0.682
       to 0.712 V (sigma 13.5 mV, from the 0.8 um string diode). The ithr
       mirror (0.13 um devices) and the string diode need far more area, and
       the replica more units, before the budget can hold.
     - cal_code_mismatch, pending
   * - C2
     - The RF rows are required on the extracted core, but their benches run
       the schematic, so a layout that detunes y would pass.
     - serious
     - Not built yet. The core and replica get their layout and an
       analog-kind configuration when they are drawn. Until then signoff
       prints each RF row as met on the schematic, and the layouts stand in
       signoff/pending.
     - signoff/pending rows layout_lna_core and layout_aux_replica
   * - C3
     - Found in simulation: the four-unit aux is about ten times too weak to
       cancel. At tt its IM3 current is 0.12 uA against 1.6 uA from M1's
       drain, one unit's g3 is at most 0.0026 A/V^3 against the 0.03 A/V^3
       needed, and the branch's IM3 is about 40 degrees out of phase with its
       fundamental. The best code is then the aux's g3 zero crossing, and
       IIP3 moves by 0.3 to 2.3 dB over the whole window.
     - serious
     - Not fixed in this cut. It needs a change of the aux drive or size,
       which changes the architecture and gets its own review. IIP3 still
       meets -7 dBm at every corner without real cancellation.
     - core_iip3 block bench over vaux; ``make study``
