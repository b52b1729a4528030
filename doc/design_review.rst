Design review
=============

The plan was reviewed before design work by reviewers who saw only the
requirements and the plan. Each finding below is a failing case worked
through by hand, with the fix that the plan took and the run that covers it.
After the first whole-circuit cut the plan was revised and read again (R14 to
R24, second table). The third table holds cases found later, by reading the
plan again or in simulation, with what was run for each. The fourth holds
the findings of a third reading on the drawn core (R25 to R31), and the last
the cases met while the logic, the model sweep and the datasheet were built
(R32 to R39).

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
     - The aux is gate-driven from x through Cc with its source on vss. Its
       drain first summed into y and now sums into x (R14). Both sidebands
       are measured.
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
     - sparam prints i3_ratio_code31 at every corner: 0.010 to 0.058 with
       the weak-inversion bank (``signoff sim signoff/kayfold.toml sparam``,
       2026-12-24), 0.024 at ff_cold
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
     - DAC settling bench (cal_settle): 401 ns at ss_cold against the 450 ns
       of nine cycles, with the present aux gate network (12 squares of
       rhigh, Rs, 0.87 pF and 24 units) as the load

Findings on the revised plan
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R14
     - The first cut's aux cannot cancel. Its native IM3 is compressive, so an aux of 4 to 48 units on y or x only trades gain, never more than 0.1 dB of OIP3.
     - serious
     - 2f trap on x, lower-ratio output match and a weak-inversion bank of 24 units on x, with a series rppd (Rs) that sets the phase of the aux's IM3.
     - ``make decompose`` and the depth in the iip3 bench (aux_depth row and goal at tt), both in the note on IM3 cancellation
   * - R15
     - A 2.5 ps two-tone step errs by up to 2.4 dB where IM3 terms cancel.
     - serious
     - The two-tone step is 1 ps (TWOTONE_STEP in kayfold/wholecircuit.py).
     - Step check at the parked code, 1 ps against 0.5 ps, in the note on IM3 cancellation
   * - R16
     - A target between the aux's two nulls is the worst point, and the window would hold two IIP3 maxima.
     - serious
     - The window holds the weak-inversion null only. At tt its top is at 0.31 V (about 70 uA), where the bank's IM3 still grows with bias. The reference's temperature law is left to the calibration work.
     - The model bench prints iip3_maxima, and the transistor sweep over 32 codes at tt is in the note on IM3 cancellation. The other corners come with cal_code, pending
   * - R17
     - The replica's drain sits far below the aux's, worth several LSB through DIBL.
     - serious
     - Not fixed yet. The replica's drain is at 0.59 V against x at 1.18 V at tt, and it carries about 0.6 times the aux's current at the same gate voltage. Planned with the calibration's closure over corners and mismatch.
     - Trip bench (``signoff sim benches/blocks/trip.toml trip --corner tt --schematic``) prints both drains. cal_code and cal_code_mismatch, pending
   * - R18
     - An aux of 1.5 to 3.4 um2 alone uses the whole code budget in mismatch.
     - serious
     - The bank is 24 units of 10 um at 0.13 um, 31 um2, and the replica is the same 24 units. Their interleaving is for the layout.
     - cal_code_mismatch, pending, and the trip bench at 8 seeds planned with the calibration's closure
   * - R19
     - A third-order model misses the aux's exponential at -30 dBm by 2 to 3 codes.
     - serious
     - The model evaluates the aux on its measured I(vg) law over the whole test-level swing, and prints the Bessel-product form beside it. The exponential overstated the IM3 by about 2x at the top of the window.
     - model_agreement (model bench at tt) and tests/test_model.py
   * - R20
     - The 2f trap detunes by 10% of Ct at the wcs and bcs corners, and the 2f term returns as quadrature.
     - serious
     - A trap of lower characteristic impedance (0.8 nH, 0.28 pF, 53 ohm) at 10.6 GHz with a 7 ohm rppd. Its phase at 10.5 GHz is -8, +18 and -39 degrees at typical, wcs and bcs (hand calculation), so bcs misses the plan's 33 degrees. The depth falls at the passive corners (see the note on IM3 cancellation).
     - ``make decompose`` at tt, tt_wcs and tt_bcs. The 3 dB corner budget stays with the calibration's closure
   * - R21
     - The kit's default MOS model hides the aux's transit delay at 5.2 GHz.
     - serious
     - M1, M2 and the aux use rfmode = 1 in the schematic and in the model's fits. An aux unit showed only -2.3 degrees of gm phase at 5.2 GHz on the RF model, so the quadrature comes from the network, not the aux's delay. What extraction does to rfmode is for the layout.
     - Every bench runs the RF model. The decomposition runs with M1 or M2 on rfmode = 0 are in the note on IM3 cancellation
   * - R22
     - The DAC step grows to 4.4 mV, 18% of aux current, at ss and -40 C.
     - moderate
     - idac is 7 uA into a 1600 um aux-type diode and 3.03 um rppd segments. The LSB is 2.99 mV at tt and 2.70 to 3.30 mV at the other corners, at most about 11% of aux current a code (ss_cold, n Ut about 29 mV). It is below the plan's 3.6 mV at tt because a wider window (3.41 mV) put S21 at code 31 at ss_cold below the limit (C4).
     - cal_dac in benches/blocks/cal.toml at the five corners, and cal_settle (401 ns at ss_cold against 450 ns)
   * - R23
     - A low y needs a ybias generator that is huge, drifting or a feedback amplifier.
     - moderate
     - y stays on the M4 diode at about 0.5 V. The match ratio, not y's level, sets the output side's IM3.
     - ``make decompose`` (output side alone) and attempts 6 to 8 in the note on IM3 cancellation
   * - R24
     - The first cut's RF devices use the low-frequency model. On the RF model with one instance per device, S21 falls below the limit.
     - serious
     - M1, M2 and the aux are repeated RF-model instances, one for each gate feed (10, 10 and 24), and the core was retuned on that model.
     - sparam, noise, iip3 and whole at the five corners on the RF model. The layout's instance count against the schematic's in LVS is for the layout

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
       the replica more units, before the budget can hold. With the weak-
       inversion bank of 24 units, a replica of the same 24 units and a
       1600 um string diode, the four seeds move the parked code by -2 to +2
       codes at every corner (sign-off run of 2026-12-24), since one LSB is
       now about 8% of the aux's current. The ithr mirror is unchanged.
     - cal_code_mismatch, pending
   * - C2
     - The RF rows are required on the extracted core, but their benches run
       the schematic, so a layout that detunes y would pass.
     - serious
     - Fixed: the core and the replica are drawn (layout/lna_core.py,
       layout/aux_replica.py) and each passes DRC and LVS in an analog
       configuration of its own. signoff/kayfold.toml gives both their
       layout, so every bench simulates them extracted, and the sparam and
       noise posts fail on a run whose lna_core lacks the post-layout model
       (kayfold/drawn.py).
     - ``signoff run`` on signoff/lna_core.toml and signoff/aux_replica.toml
       (SIGNOFF PASS, 2026-12-24); sparam and noise in the sign-off run;
       tests/test_drawn.py
   * - C3
     - Found in simulation: the four-unit aux is about ten times too weak to
       cancel. At tt its IM3 current is 0.12 uA against 1.6 uA from M1's
       drain, one unit's g3 is at most 0.0026 A/V^3 against the 0.03 A/V^3
       needed, and the branch's IM3 is about 40 degrees out of phase with its
       fundamental. The best code is then the aux's g3 zero crossing, and
       IIP3 moves by 0.3 to 2.3 dB over the whole window.
     - serious
     - Closed by the revised plan (R14 to R24). The aux is now a bank of 24
       weak-inversion units on x with a series rppd on its gate, behind a 2f
       trap and a lower-ratio match, on the RF device model. At tt the whole
       circuit parks on code 26, where the worse sideband's OIP3 is
       23.68 dBm against 15.96 dBm with the aux's gate at 0 V (7.72 dB of
       depth) for 0.22 dB of gain, and IIP3 is +11.96 dBm.
     - iip3 bench at tt (``signoff sim signoff/kayfold.toml iip3 --corner
       tt``, 2026-12-24), the aux_depth row and goal, ``make decompose`` and
       the transistor sweep in the note on IM3 cancellation
   * - C4
     - The trap and the lower-ratio match that the cancellation needs cost
       about 1.5 dB of gain against a core tuned for gain alone. On the
       schematic S21 keeps 0.16 dB of margin at ss_cold (code 31, where the
       bank draws 5.8% of I2) and 0.22 dB at ss_hot (code 31), against the
       plan's 11.5 dB, and extraction will take more.
     - serious
     - Not fixed yet. A higher output ratio (Co 14 um) gave 0.6 dB but cut
       the depth to 1.8 dB, and 20% more I1 turned the native IM3
       compressive. Left for the layout work, where the gain must be won back
       without raising y's swing, for example with a bias that rises with
       temperature for ss_hot and a DAC step that follows n Ut for ss_cold.
     - sparam at the five corners (S21 at codes 0, 16 and 31), listed in
       the note on IM3 cancellation
   * - C5
     - Found in the law study: at ss_cold the native IM3 is compressive and
       the weak-inversion aux only adds to it (the model's best code is 0,
       0.03 dB above code 1), and at ss_hot the maximum is flat within
       0.04 dB over codes 0 to 16. No reference law lands there while it
       holds tt and ff, so cal_code misses at both ss corners.
     - serious
     - Not fixed. Three calibration paths are recorded in the calibration
       note (Attempts at the ss corners). The remedy is in the core: a native
       IM3 that stays expansive at 1.08 V and slow devices, or an aux that is
       switched off where there is no null.
     - ``make law`` table; cal_code and cal_code_mismatch, pending
   * - C6
     - The model's best code is two codes above the transistors' at tt (28
       against 26) and 2.5 above at -40 C (17.5 against 15), and one below
       at ff_cold (21 against 22). Aiming at the model's best, as cal_code
       defines the target, costs 1.0 dB of transistor IIP3 at tt.
     - moderate
     - Recorded, not fixed: the model's residual quadrature offset is not
       explained by the terms tried (note on IM3 cancellation).
     - ``make law_check`` sweeps and the 32-code sweep at tt, calibration
       note (The check on transistors)
   * - C7
     - R17 confirmed: the flat-reference replica of 24 units under a cascode
       held its drain at 0.59 V against x at 1.18 V and carried 0.6 times
       the aux's current at the same gate voltage.
     - serious
     - Fixed: 48 units with the drain at vrep through an 80 um switch, no
       cascode, R_rep's drop about 28 mV; the drain is within 12.3 mV of x
       at the five corners.
     - trip bench (benches/blocks/trip.toml) at the five corners, its
       drain_gap row
   * - C8
     - The law study confirms R16 at tt from -40 to 35 C (the best current
       over (n Ut)^3 holds within 1.10 to 1.18 nA/mV^3 while the current
       doubles), but process moves the need more: at -40 C ff needs 1.57
       times tt's current, and at 27 C sf needs 0.56 times. A law of
       temperature alone misses one or the other.
     - serious
     - R_ref in rsil and R_rep in rhigh: the trip lands within 0.02 LSB at
       tt, 0.41 at ff_cold and on the top code at ff_hot; the misses of the
       0.25 LSB (tt below 5 C by up to 2.7 LSB, sf by 5.8, fs by 0.002,
       ff_cold) are listed in the calibration note and in signoff/pending.
     - ``make law`` and ``make law_check``; pending row law_error
   * - C9
     - The DAC window's top lies below the null at tt from about 40 C up and
       at ff_hot (the model's best is code 31 there), against R16's window
       that holds the null at every corner. The calibration parks on 31,
       which is the model's best, but the depth there is not the null's.
     - moderate
     - Not fixed: the window would need to grow with temperature (a DAC
       current that rises with T keeps the LSB ratio and raises the top).
     - ``make law`` table; pending row dac_window_hot
   * - C10
     - Found in the sign-off run: at the four mismatch seeds the parked code
       moves by -2 to +2 codes, but the model's best code, fitted at the same
       seed, moves to 23 to 31 at tt and 16 to 30 at ff_cold, so
       cal_code_mismatch misses at 14 of 20 seeds. A transistor two-tone
       sweep at the four tt seeds confirms the move (best 21 to beyond 31,
       the model within two to three codes). The target follows the branch
       currents, about 1.6 codes for each percent of M1's current, which
       the replica cannot sense; the plan's mismatch budget (R5, R18) has no
       term for it.
     - serious
     - Reduced, not fixed: the bias diodes that set most of the spread are
       now four instances (C11); the worst parked IIP3 in the model at the
       tt seeds rose from 6.46 to 8.99 dBm, and the code error is 1 to
       3 LSB. M1's and M2's own mismatch (1.1% and 0.9%) alone exceed what
       1 LSB allows; the remedy is a native IM3 less sensitive to the branch
       currents, in the core.
     - ``make seed_check`` and ``make branch``, calibration note (The best
       code under mismatch); cal_code_mismatch, pending
   * - C11
     - The vb1 and vb2 diodes were one instance of one finger each, and set
       5.35% and 5.80% sigma of M1's current and of I2. The kit draws an
       instance's length error once, whatever its finger count, so four
       fingers in one instance left 3.29% and 5.05%.
     - serious
     - Fixed: four instances of each one-finger bias device (Mp1, Mn1, Mn2,
       Rd, Mp2), for 0.63 mW; 2.48% and 3.43% with every device's mismatch,
       over 30 seeds at tt.
     - ``make branch``, calibration note (The best code under mismatch)
   * - C12
     - Found on the drawn core, checking R21: signoff's extraction gives
       every finger a device of its own and carries rfmode = 1 onto the 118
       RF fingers and pre_layout = 0 onto all 238, so the RF model and the
       post-layout fringe terms are kept, but the model's one gate
       resistance an instance now goes to every finger. M1 gets 30 where the
       layout draws 10 feeds, M2 40 for 10, the aux 48 for 24. On one M1
       cell at 5.2 GHz the gate's real part falls from 53.8 to 32.9 ohm
       (ngspice, one 15 um cell against its three fingers).
     - moderate
     - Fixed with R25: the drawn view puts the schematic's RF instances back,
       one gate resistance a drawn feed, and signoff signs off on it through
       its ``extracted`` key. The feeds bench, its four rows and the tool row
       rf_gate_feeds are gone.
     - the RF rows in the sign-off run of 3df75cb (2026-12-25);
       tests/test_drawn.py
   * - C13
     - Found on the drawn core: K's minimum moved to 20 GHz and fell from
       above 4 to 1.49 at ff_hot (drawn_core bench) and 1.62 at tt (sparam),
       as S22 rose to 0.98 in magnitude there. Removing one pair of extracted
       capacitors at a time showed the cause, the 24.8 fF between x and y
       across M2; without it K's minimum is 4.97 at tt.
     - serious
     - Reduced: M2's sources leave below its fingers and its drains above,
       so that no bar crosses the other net's strips. x to y is 21.4 fF and
       K's minimum 2.06 at ff_hot and 2.51 at tt in the drawn_core bench.
       The remaining 20.5 fF are the PCell's own source and drain strips,
       set by M2's 200 um of width.
     - ``signoff run signoff/lna_core.toml``; the k row in the sign-off run
   * - C14
     - Rt was rppd 20 um by 0.3 um, which the kit's PCell cannot draw (no
       body shorter than 0.5 um), so LVS failed on its length.
     - moderate
     - Fixed: 27 um by 0.5 um, the same 7.4 ohm from the kit's 260 ohm a
       square and 35 ohm um at each end.
     - ``signoff run signoff/lna_core.toml``; iip3 and aux_depth in the
       sign-off run
   * - C15
     - The sign-off extraction is capacitance only, so the replica's row
       sees only device and connection errors. One extraction with
       resistance, outside CI, moved the first drawn replica's trip by 1.7
       to 5.3 LSB, because its wiring put 25 to 60 ohm in series with R_ref
       (250 ohm) and much less with R_rep.
     - moderate
     - Fixed in the layout: wide straps and via arrays on every resistor
       terminal, vrep, vthr and vdd taken at the resistors, and a doubled
       vss rail; the shift with resistance is +0.18 to +0.43 LSB over the
       five corners.
     - a scratch copy of signoff/aux_replica.toml with parasitics = "rc",
       2026-12-24, outside CI; replica_trip_shift in signoff/aux_replica.toml
   * - C16
     - Found on the drawn core: the depth at tt fell from 7.03 dB on the
       schematic to 0.59 dB extracted. The native IM3 turns by about 45
       degrees on both sidebands; removing the wiring capacitance makes it
       worse, restoring the gate feeds or retuning Ld barely helps, and the
       kit's pre-layout terms halve it, so the extracted devices carry it.
     - serious
     - Fixed at tt with R25 and R26: M1's fingers carry the turn, the drawn
       view regroups them, and Lt at 0.4 nH turns the native IM3 back to
       nearly real, for 9.83 dB at the best code (24). At the parked code
       (28) the depth is 5.10 dB, short of the 6 dB goal (pending).
     - iip3 and aux_depth in the sign-off run of 3df75cb (2026-12-25);
       cancellation note (The drawn view, Attempts on the drawn view)

Findings on the drawn core
--------------------------

A third reading, after the core and the replica were drawn, found R25 to
R31. R25 to R30 concern the cancellation on the drawn core and its
calibration. R25 and R26 are fixed on the drawn view, R27 and R30 are
checked and stand in signoff/pending, and R28 and R29 name the next work on
the calibration's tracking; R31 is the sign-off run's time.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R25
     - tt, code 28, extracted core: depth 0.59 dB. signoff's extraction
       writes each RF finger as its own device, and the kit's RF card gives
       every device of fewer than three fingers a 40 nm longer gate-charge
       length, so each extracted M1 finger carries about 30% more gate
       charge than a finger of the drawn three-finger cell.
     - serious
     - Fixed: ``make drawn`` writes the drawn view (signoff's extraction with
       the RF fingers regrouped into the drawn cells, every capacitor kept),
       and signoff signs off on it through its ``extracted`` key; the feeds
       bench and rf_gate_feeds are gone. The input match was re-centred on it
       (Lg 4.8 nH).
     - The RF rows (s21, nf, s11, k) at every corner in the sign-off run of
       3df75cb (2026-12-25); lna_core's own sign-off (drawn_core); tests/test_drawn.py
   * - R26
     - The schematic's 7.03 dB at tt rested on 20 fF of estimated wire load
       on g, x and y; the native IM3 turned by 30 to 60 degrees with them
       while the aux's term kept its phase.
     - serious
     - Fixed at tt: the decomposition on the drawn view showed the 2f
       interaction as the part that follows the passives, and Lt 0.4 nH
       turns it until the native IM3 is nearly real (depth 9.83 dB at the
       best code, 24, and 5.10 dB at the parked code, 28). The sensitivity record gives
       the depth with 20 fF on g, x and y, x's extracted capacitance at 0.8
       and 1.2, and Ct, Cc and Rs at +-10%.
     - ``make decompose``, ``make sensitivity`` (cancellation note,
       Decomposition of the drawn core, Attempts on the drawn view and
       Sensitivity on the drawn view); aux_depth at tt in the sign-off run
       of 3df75cb (2026-12-25)
   * - R27
     - Depth at the parked code -4.76 dB at ss_cold and -2.88 dB at ss_hot
       on the extracted core: the native IM3 is compressive at 1.08 V on
       slow devices.
     - serious
     - Not fixed after three attempts (cancellation note, Attempts on the
       drawn view): the compression follows M2's headroom at 1.08 V (the
       same devices at 1.2 V are nearly free of it), a twice-wider M4 takes
       40% of it away, and neither I2 nor the 2f termination helps. The next
       work is an output bias that holds y lower at ss_cold. Pending as
       aux_depth_parked and aux_depth_corners.
     - aux_depth_parked at every corner in the sign-off run of 3df75cb (2026-12-25)
   * - R28
     - The replica's reference is a copy of iref, not a fraction of the main
       branch current, so the trip does not follow the supply or the bias.
     - serious
     - Open. The next work, on the calibration's tracking: a reference taken
       as a set fraction of the main branch current at its operating point,
       with tt at 1.08 and 1.32 V added to the crossings.
     - cal_code and cal_code_mismatch (pending)
   * - R29
     - The DAC window runs out at the hot end, and ff_hot's cal_code passed
       with both codes on the rail.
     - moderate
     - Open. The next work, with R28: a window that holds the null at every
       corner and from -40 to 125 C with two codes to spare, and a
       whole-bench figure that says when the parked or the model's best code
       sits on 0 or 31. On the drawn view with Lt 0.4 nH the null at tt lies
       near code 25 and the model's best at 27.
     - dac_window_hot (pending), ``make sweep``
   * - R30
     - The model's best code on the drawn core was never checked on
       transistors.
     - moderate
     - Checked, not closed: the model bench runs the transistor two-tone at
       the model's best code as well as at the parked code and prints both
       errors (row model_agreement_best), and the 32-code transistor sweep at
       tt on the drawn view stands against the model's curve. The model's
       best (27) lies three codes above the transistors' (24), 3.46 dB
       apart at 27; pending as model_agreement_best.
     - model_agreement and model_agreement_best in the sign-off run of
       3df75cb (2026-12-25); the cancellation note (The model on the drawn view)
   * - R31
     - The last clean-clone CI took 108 min wall and 532 CPU-min on 8
       cores. One whole run at tt took 862 s of CPU, 505 s of it in the
       model's fit, which solved 489 operating points by gmin stepping; the
       iip3 and model benches ran their calibration through the whole
       bench's tone, and the planted aux fault reran whole at five corners
       on two cores for about 43 min at the end.
     - serious
     - Fixed: the fit solves the network at three codes and carries it to
       the rest from both sides through the aux bank's admittance, with one
       AC sweep a drive and a nodeset (480 s of CPU before, 56 s after, at
       tt); every
       calibration transient ends at its last figure, the whole bench ends
       at the parked code at a mismatch seed and runs its fit beside its
       transient, the iip3 bench's two-tone runs go side by side, the IM3
       slope runs at tt only, and the drawn blocks' sign-off runs go beside
       the whole design's.
     - ``time bash .ci/run`` in a clean clone with an empty HOME,
       2026-12-25, on 56de20e: 37 min 32 s wall, 200 CPU-min, of which the
       planted faults' reruns took 12 min 32 s (README, Run times)


Findings on the logic, the model sweep and the datasheet
--------------------------------------------------------

R32 to R39 were found while the SAR's testbench and flow, the model's
sweep on the drawn view and the datasheet were built, in the runs named
beside each.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R32
     - The plan gives the calibration as 65 cycles, 3.25 us plus up to
       50 ns of enable phase. done rises on the 65th rising edge after en,
       and the first of those comes within one period of en, so en to done
       is 3.2 us plus the phase, at most 3.25 us.
     - minor
     - Fixed in the calibration note and the SAR note. The whole bench's
       3.2474 to 3.2475 us is 3.2 us plus 47 ns of phase.
     - sar_bench, which checks every output after every edge up to 20
       past done, at eight enable phases; cal_time
   * - R33
     - A port name in the SAR's SDC that matches nothing gives only a
       warning, and the flow finishes with that port unconstrained, so its
       slack would read as met.
     - moderate
     - Fixed: the flow script's timing sessions fail on any warning or
       error. A misspelt cmp in a scratch copy failed the bench.
     - sar_flow; tests/test_sar_flow.py
   * - R34
     - The flow repairs hold with the slow and fast Liberty in one
       session, while sign-off times one corner at a time, so a hold fix
       can be missed at the fast corner.
     - minor
     - HOLD_SLACK_MARGIN of 0.1 ns in the flow. The fast corner's hold
       slack is 0.116 ns, set by code[4] against its minimum output delay
       of 0.
     - sar_hold_fast
   * - R35
     - The calibration path's trip deck reads replica device currents by
       schematic instance names, which the extraction renames, so on the
       drawn replica it failed.
     - moderate
     - Fixed for the sweep: benches/sweep/trip.sp reads node voltages
       and coil currents only.
     - make sweep's trip runs (Model sweep over corners and temperature)
   * - R36
     - On the drawn view the calibration path predicts a code 5 to 7 LSB
       above the model's best at every temperature at tt, and from 50 C
       the trip point lies past the top of the window.
     - serious
     - Not fixed: the reference law and the window were set on the
       schematic, where the null lay elsewhere. They follow once the
       cancellation holds on the drawn core.
     - cal_code (pending); Model sweep over corners and temperature
   * - R37
     - On the drawn view the model finds two IIP3 maxima at ss_cold,
       ff_cold and at tt from -40 to -25 C, and its best code is 0 at both
       ss corners, where the native IM3 is not expansive.
     - moderate
     - Not fixed: this is the cancellation on the drawn core, which is
       open (IM3 cancellation, The drawn core).
     - Model sweep over corners and temperature; pending
       aux_depth_corners
   * - R38
     - IIP3 alone overstates the aux. At -40 dBm a tone and tt the aux
       raises IIP3 by 1.40 dB, while its OIP3 gain over the aux's gate at
       0 V is 1.11 dB, since it also costs 0.29 dB of gain.
     - minor
     - The datasheet gives OIP3 against the aux's gate at 0 V on both
       sidebands at -30 and -40 dBm.
     - iip3's depth_db; benches/datasheet/contribution.py at tt
   * - R39
     - At tt on the drawn view the model's IIP3 peak reads 0.77 dB above
       the transistors' (3.99 against 3.22 dBm), and its NF 0.2 dB below
       the noise bench's at code 31 (2.00 against 2.19 dB).
     - minor
     - Not fixed: within the model's 3 dB agreement, and the best codes
       agree (22 and 21, equal to three decimals at 22).
     - model_agreement; datasheet, IIP3 against code
