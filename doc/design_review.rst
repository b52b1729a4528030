Design review
=============

The plan was reviewed before design work by reviewers who saw only the
requirements and the plan. Each finding below is a failing case worked
through by hand, with the fix that the plan took and the run that covers it.
The second table holds cases found later by reading the plan again, each with
the shortest simulation that was run for it.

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
     - ``make study`` table in the calibration note; cal_code rows (pending
       until the model exists)
   * - R2
     - A source-driven aux reaches y only through the fold node's share of
       the current (about 0.11), and the two IM3 sidebands see different
       tank detuning.
     - serious
     - The aux is gate-driven from x through Cc and sums its drain current
       into y with its source on vss. Both sidebands are measured.
     - iip3 bench (worse sideband)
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
     - Replica block bench at ss with wcs rppd (benches/blocks)
   * - R5
     - Replica mismatch alone gives 3 to 5 mV sigma and the SAR rounds down,
       so a 20-draw run fails often.
     - serious
     - The replica is larger than the aux (two aux units for each one), and
       k sits half an LSB above the code edge to round to nearest.
     - cal_code_mismatch (pending until the model exists); cal_time_mismatch
       prints the parked code of every seed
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
     - sparam prints i3_ratio at code 31 at every corner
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
     - whole prints i2_ma from the coil currents at every corner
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
     - DAC block bench; cal_code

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
     - The replica is twice the aux, from repeated units, and the aux length
       is set by 5.2 GHz cancellation. The mismatch seeds run in CI
       (cal_time_mismatch prints their codes).
     - cal_code_mismatch, still open and listed
   * - C2
     - The RF rows are required on the extracted core, but their benches run
       the schematic, so a layout that detunes y would pass.
     - serious
     - The core and replica get their layout and an analog-kind
       configuration when they are drawn. Until then signoff marks each such
       row as a schematic result, and the extracted rows stay pending.
     - signoff/pending rows for the layouts
