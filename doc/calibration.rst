Calibration
===========

The aux device's best bias moves with process and temperature, so Kayfold
searches for it at every power-up. This note describes the search, the
threshold that it compares against, and the study that decides how that
threshold must follow temperature.

Operation
---------

The clock runs before en rises. The SAR (rtl/sar.sv) synchronises en in two
cycles, waits 12 cycles for the bias, and then tries each bit from the MSB.
A trial code reaches the DAC through kit buffers, and the DAC tap drives the
aux gate through rhigh and the replica gate directly. After nine cycles of
settling the comparator is strobed once. It compares vrep, the replica current
through R_rep, with vthr, the bias block's ithr current through R_ref. While
vrep is above vthr the replica current is still below its target and the bit
is kept. After the fifth bit the code is parked, the comparator clock stops,
rep_en falls so that the replica and the reference draw nothing, and done
rises. That is 65 cycles, 3.25 us from the first clock edge after en.

.. list-table::
   :header-rows: 1

   * - Signal
     - Meaning
   * - en
     - enable and calibration start, asynchronous to clk
   * - code[4:0]
     - DAC code, MSB first, parked after done
   * - cmp_clk
     - comparator strobe, one clock cycle in the tenth cycle of each bit
   * - rep_en
     - replica, reference and comparator on, from the bias wait to the last strobe
   * - done
     - the code is parked

Trip point
----------

The replica is 24 aux units, the same count and unit as the aux bank, so
that at the trip point the replica carries the aux's current. The trip
current is ithr times R_ref over R_rep. Both resistors are rppd strips of one
width, so the ratio holds over the rppd corners, and the replica strip length
(lrep in aux_replica) moves the trip point. R_rep is two 45 um strips in
series.

At tt the trip is set on the transistors' best code. The trip bench
(``signoff sim benches/blocks/trip.toml trip --corner tt --schematic``,
2026-12-24) gives trip code 26 with ithr at 112 uA, the whole circuit parks
on code 26 (iip3 bench at tt), and a transistor two-tone sweep over all 32
codes puts the best IIP3 at code 26 as well (note on IM3 cancellation). The
trip is not yet half an LSB above the code edge, and it is tied to the best
code at tt only. The replica's drain sits at 0.59 V under its cascode while
the aux's drain is x at 1.18 V, and in weak inversion at 0.13 um that
difference alone makes the replica carry about 0.6 times the aux's current at
the same gate voltage (10.8 against 18.8 uA at code 16 in the same run).
Moving the replica's drain to x's level, the reference's temperature law and
the half-LSB offset are the next work on the calibration.

Tracking study
--------------

The study asks whether the threshold follows the aux's best bias. At each
condition below, the whole circuit first calibrates and parks its code. Then
kayfold_analog, with the code held by the bench, gets two tones of -30 dBm at
5.2 and 5.3 GHz at every one of the 32 codes, and the code with the best IIP3
(worse sideband) is the best code. The conditions are tt at 1.2 V and -40,
27 and 125 C, and ss and ff at 1.2 V and 27 C with the passives of their
locked corners. All figures are from the schematic of the first cut (four
aux units on y, default device model), made by ``make study``
(``signoff sim benches/study/study.toml study`` and
``python3 benches/study/table.py``) on 2026-12-23, with the circuits of commit
7465710.

========= ========= ================== =========== =========== ============= ====== =========== ============= =======
Condition Best code IIP3 at best (dBm) at best - 1 at best + 1 I3/I2 at best Maxima Parked code Parked - best I2 (mA)
========= ========= ================== =========== =========== ============= ====== =========== ============= =======
tt_cold   19        -1.321             -1.321      -1.323      0.1421        1      10          -9            2.5369 
tt_27     12        -0.623             -0.626      -0.623      0.1060        1      11          -1            2.7039 
tt_hot    0         -1.128             none        -1.160      0.0640        1      15          15            3.0416 
ss_27     22        -2.118             -2.119      -2.119      0.1608        1      9           -13           2.4092 
ff_27     0         -2.265             none        -2.289      0.0662        1      13          13            3.0016 
========= ========= ================== =========== =========== ============= ====== =========== ============= =======

IIP3 at the parked code was -1.40, -0.63, -1.96, -2.29 and -2.79 dBm in the
order of the table, so the code error cost 0.08, 0.00, 0.83, 0.17 and 0.53 dB
of IIP3. Over the whole window IIP3 moved by only 0.3 dB at -40 C and by
2.3 dB at 125 C.

What the study shows
--------------------

The best code falls as the temperature rises, from 19 at -40 C through 12 at
27 C to the bottom of the window at 125 C, and the aux current ratio at the
best code falls with it, from 0.142 to 0.064. The plan expected the opposite,
an optimum that grows as T^0.5 to T^1.5. The reason is that the four-unit aux
is far too weak to cancel the folded branch's IM3 (about a tenth of what
cancellation needs, see the design review). Its best bias is therefore the
zero crossing of its own g3, where it adds the least distortion, and that
crossing moves down in current as the temperature rises. The parked code
moves the other way, from 10 to 15, which means that at a fixed code the
replica current falls against ithr (mirrored from the flat iref) as the
temperature rises.

A reference with a designed slope could follow this zero crossing. It would
have to fall by about 2.2 times against I2 from -40 to 125 C. We leave the
law open, because the zero crossing is not the bias the technique is meant to
find. Once the aux drive is reworked so that its cubic term can cancel the
branch's, the best bias becomes a true cancellation point, with a different
temperature behaviour, and the study must be run again before the law is
chosen. Until then the threshold is the flat ithr mirror, and the cal_code
rows stay pending.

The aux has since been rebuilt as a weak-inversion bank on x (see the note on
IM3 cancellation), so the table above describes the first cut only. The study
is to be repeated on the new core, with the model's sweep, before the law is
chosen.
