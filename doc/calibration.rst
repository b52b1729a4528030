Calibration
===========

The aux device's best bias moves with process and temperature, so Kayfold
searches for it at every power-up. This note describes the search, the
calibration path, its mismatch, the law that its threshold follows over
process and temperature, and where that law misses.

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
rises on the 65th rising clock edge after en, which is 3.2 us plus the
enable phase and never more than 3.25 us (SAR note, Operation).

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

The calibration path
--------------------

The replica is 48 units of the aux bank's unit (10 um, two fingers,
L = 0.13 um, RF model), twice the bank, so that its own mismatch adds half of
the aux's variance to the trip, and it is to be interleaved with the bank in
the layout (R18). Its drain goes to vrep through an 80 um PMOS switch that
drops about 2.5 mV, with no cascode, so that it sits within about 20 mV of
x's DC level, where DIBL in weak inversion at 0.13 um would otherwise move
the replica current by several LSB (R17). R_rep, from vdd to vrep, and R_ref,
from vdd to vthr, both drop about 28 mV at the trip at tt, 10 mV more than
Ld.

The trip current is ithr times R_ref over R_rep. ithr is a PMOS copy of iref
(flat with it) in lna_bias, sunk from R_ref by a 1:1 NMOS mirror of 160 um2
a side at L = 4 um behind rep_en in aux_replica, so that an LSB of about 10%
of current is not lost in the mirror. R_ref is rsil and R_rep is rhigh, so
that their ratio carries the reference's temperature law (next sections).
The comparator has two preamplifier stages (NMOS pairs of 512 and 128 um2
a side, rppd loads and rppd tails) ahead of the StrongARM, because its inputs
sit a few tens of mV below vdd, where a StrongARM pair would leave its
latch's mismatch unamplified. Tails of the loads' type keep each load's drop
a fixed share of its pair's source level at every temperature, and a boost
pulls the latch's tail to vss once either side has passed a skewed
inverter's threshold, so that a decision lands within the half clock cycle
of the strobe at ss and at 125 C.
The trip is set half an LSB above the edge of the target code, so that the
SAR rounds to the nearest code.

The trip bench (``signoff sim benches/blocks/trip.toml trip --corner
tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0``, 2026-12-24) finds the trip
point from operating points at every code, and prints the drain levels at
the code the SAR parks on:

========= ========== ================= ============= ========== ==========
Corner    Trip point Replica drain (V) Aux drain, x  x - drain  ithr (uA)
========= ========== ================= ============= ========== ==========
tt        28.36      1.1692            1.1816        12.3 mV    114.6
ss_cold   18.44      1.0548            1.0659        11.1 mV    108.3
ss_hot    38.92      1.0534            1.0638        10.3 mV    109.6
ff_cold   22.10      1.2979            1.2991        1.2 mV     120.3
ff_hot    45.47      1.3017            1.2962        -5.5 mV    119.0
========= ========== ================= ============= ========== ==========

A trip point above 31.5 lies beyond the window's top (extrapolated from the
last two codes), and the SAR parks on code 31 there. The replica's drain is
within 12.3 mV of x at every corner. ithr is 114.6 uA at tt and 5% higher at
1.32 V, because the sink's drain sits one Vgs below vdd under its cascode,
above the diode's drain. That is worth +0.5 LSB at ff_cold, and it is the
larger part of the law's error there (next section). With the sink 10 um
wide the bias block's PMOS source ran out of headroom at 1.08 V and ithr
fell 11% at ss_hot; at 40 um the PMOS stays within 2% over the corners.

The DAC settles with the aux gate and the replica as its load: after a
full-scale step at ss_cold the aux gate is within 1.04 mV of its final value
at 450 ns, nine cycles, against half an LSB of 1.62 mV there, and within half
an LSB after 403 ns (``signoff sim benches/blocks/cal.toml cal_settle
--corner ss_cold``, 2026-12-24). The settling run was made before R_ref and R_rep
changed type and before the sink was widened; neither change touches the
DAC's load. The comparator decides every +-1 mV input correctly at 10 and
60 mV below vdd at all five corners, with at most 8.8 ns of delay (ss_hot)
and at most 310 nA with en low (ff_hot) (``signoff sim -j 2
benches/blocks/cal.toml cal_comp``, 2026-12-24).

Mismatch
--------

The trip bench at tt with eight fixed seeds (``signoff sim
benches/blocks/trip.toml trip --corner tt``, 2026-12-24) prints, at each
seed, what moves the parked code against the aux's own best code. A DAC tap
offset moves the aux and the replica together, and the model's fit at the
same seed with them, so it costs no code error and is left out. The
contributions are in LSB, positive where the parked code moves up:

================================= =========== ==================
Contribution                      Sigma (LSB) Range over 8 seeds
================================= =========== ==================
replica against aux               0.313       -0.631 to +0.316
reference mirror                  0.070       -0.090 to +0.107
R_ref against R_rep               0.063       -0.127 to +0.059
comparator (offset sigma 0.45 mV) 0.159       -0.289 to +0.082
total, summed at each seed        0.318       -0.650 to +0.339
================================= =========== ==================

The total, 0.318 LSB, is inside the plan's 0.4 LSB; the trip_mismatch row of
the bench holds it. The comparator's offset is at most 0.82 mV at any seed,
inside 1 mV. The replica against the aux is the largest part, and it is set
by the aux bank's own area (24 units, 31 um2), which the RF design fixes; a
larger replica would only remove the smaller part of it.

The best code under mismatch
----------------------------

Every figure in this section is from the schematic (no layout is drawn yet):
"model" marks the model fitted at the same corner and seed, and the rest
are transistor simulations.

This budget covers what moves the parked code. It leaves out what moves the
target. In the sign-off run of 2026-12-24 (CI on commit 577542e) the four
fixed seeds of the whole circuit moved the parked code by -2 to +2 codes at
every corner, as the budget expects. The model's best code, fitted at the
same seed, moved to 23 to 31 at tt and to 16 to 30 at ff_cold, so
cal_code_mismatch missed at 14 of 20 seeds (design review, C10).

The transistors agree that the target moves. ``make seed_check`` (the law
check's two-tone sweep, ``SWEEP_WORKERS=2 signoff sim -j 4 --corner tt
--samples 4 benches/law/law.toml sweep``) ran on 2026-12-24 with the
circuits of commit 3fe2c4d, which are those of 577542e. It gave the
transistors' best code at the sign-off run's four seeds:

==== =========== ========== ============ ============ =========== ===========
Seed Parked code Model best Transistors' Transistors' M1 current  I2 (mA)
                            best         IIP3 (dBm)   (mA)
==== =========== ========== ============ ============ =========== ===========
none 28          28         26           11.96        2.487       4.165
1    30          31         28           11.14        2.465       4.018
2    28          31         31 (rising)  8.96         2.308       3.967
3    26          23         21           11.45        2.556       4.276
4    29          31         31 (rising)  8.99         2.358       3.923
==== =========== ========== ============ ============ =========== ===========

The currents are from the model's operating point at code 28 at that seed.
The transistors' best code moves from 21 to beyond the window's top, and
the model follows it within two to three codes, about the offset of two
that it also shows without mismatch (design review, C6). The target moves
with the branch currents: where M1 and M2 carry 3% more, the null is 5
codes lower, about a third less aux current, and where they carry 5 to 7%
less, the null lies above code 31.

Where the spread comes from. ``make branch`` (``signoff sim -j 4 --corner tt
--samples 30 benches/mismatch/branch.toml branch``) takes the operating point
at code 28 at 30 fixed seeds, once with every device's mismatch and once for
each group of devices alone, the others' switched off with the kit's mm_ok.
Run on 2026-12-24, once on the bias of commit 3fe2c4d (in a worktree of
that commit, with the bench copied in) and once on the bias of this
issue's last commit. Sigma, in percent of the current:

==================================== =============== ============= ============= =============
Devices with mismatch                M1, one diode   I2, one diode M1, four      I2, four
==================================== =============== ============= ============= =============
all                                  4.75            6.83          2.48          3.43
PMOS reference mirror (Mp0, Mp1)     0.70            0.70          0.57          0.57
vb1 diode (Mn1)                      5.35            5.35          2.51          2.51
vb2 path (Mn2, Rd, Mp2)              0.03            5.80          0.01          2.59
M1 (10 instances)                    1.10            0.06          1.10          0.06
M2 (10 instances)                    0.00            0.91          0.00          0.91
aux bank (24 instances)              0.00            0.01          0.00          0.01
==================================== =============== ============= ============= =============

The one-finger vb1 and vb2 diodes set most of it. The kit draws an
instance's length error (2 nm sigma) once, whatever its finger count. Four
fingers in one instance therefore leave most of that part: the same bench
on a working copy with four-finger diodes (not committed) gave 3.29% for M1
and 5.05% for I2, and the whole bench at tt on it gave code errors of 1 to
7 LSB at four seeds. The bias is
now four instances of each one-finger device (Mp1, Mn1, Mn2, Rd, Mp2), for
0.63 mW, which halves their part. The whole bench at tt over the four seeds
(``signoff sim -j 5 signoff/kayfold.toml whole --corner tt --samples 4``)
and ``make seed_check`` then gave, on 2026-12-24 with this issue's last
circuits (IIP3 in dBm; "not run" where the sweep skipped the parked code):

==== ====== ===== ===== ====== ====== =========== =========== ==============
Seed Parked Model Code  Model  Model  Transistors Transistors Transistors
     code   best  error IIP3   IIP3   best        IIP3 at     IIP3 parked
                        parked best               best
==== ====== ===== ===== ====== ====== =========== =========== ==============
none 28     28    0     13.43  13.43  26          11.96       10.95
1    28     26    2     11.04  12.94  25          11.81       not run
2    28     29    1     12.41  13.05  27          12.91       12.46
3    28     31    3     8.99   11.74  31          10.71       9.88
4    26     29    3     10.67  13.29  27          11.01       11.00
==== ====== ===== ===== ====== ====== =========== =========== ==============

The no-seed transistor figures are those of the 32-code sweep at tt (The
check on transistors); the bias change leaves the circuit without mismatch
as it was.

The seeds draw differently once the bias has more devices, so they are not
the same four circuits as in the first table. The transistors' best now
moves from 25 to 31, against 21 to beyond 31, and the model's from 26 to 31.
At seed 3 both lie at the window's top, the transistors' within 0.08 dB of
code 30. The worst transistor IIP3 at a best code rose from 8.96 to
10.71 dBm, and the worst parked IIP3 in the model from 6.46 to 8.99 dBm.
The code error is 1 to 3 LSB, where it was 1 to 3 at tt before, and
cal_code_mismatch still misses.

Why more area cannot close it. Seeds 1 and 3 of the first table leave the
null inside the window; solved for the two currents, they give about 1.6
codes down for each percent more of M1's current and 0.15 for each
percent of I2. M1's own ten instances alone give 1.1% (about 1.8 codes) and
M2's 0.9%, and neither depends on the bias. Holding the target to the 1 LSB
of cal_code_mismatch at four seeds would need M1's current within about
0.25% sigma, which would take about twenty times M1's area. The calibration senses the aux's current and not
the native IM3 that it cancels, so it cannot see this move. The remedy is
in the core, as at the ss corners: a native IM3 that is less sensitive to
the branch currents. cal_code_mismatch stays pending with its figures, and
the attempts are listed in signoff/pending.

The target and its law
----------------------

The target is the model's best code, where the worse sideband's IIP3 at
-30 dBm a tone is highest. ``make law`` fits the model at each condition of
benches/law/law.toml and reads the calibration path's trip point there. The
table below is from its three commands (``signoff sim benches/law/law.toml
law``, ``signoff sim benches/law/law.toml trip`` and ``python3
benches/law/table.py``), run on 2026-12-24 with the circuits of this
issue's commit. Best is the model's best code and Fine the maximum between
codes from a parabola through it and its neighbours. The drops are the IIP3
one and two codes away ("edge" at the window's end). Aux is the bank's
current at Fine, n Ut the aux's slope factor there. Error is the law's
systematic code error: where the SAR rounds to, trip point less 0.5 held
inside the window, less Fine.

========= ==== ===== ====== ========== ==== ==== ==== ==== ======== ============= ========= ====================== ======= ========== ===========
Condition Best Fine  Maxima IIP3 (dBm) -2   -1   +1   +2   Aux (uA) Aux/I2 (1e-3) n Ut (mV) Aux/(n Ut)^3 (nA/mV^3) LSB (%) Trip point Error (LSB)
========= ==== ===== ====== ========== ==== ==== ==== ==== ======== ============= ========= ====================== ======= ========== ===========
tt        28   27.84 1      13.37      2.00 0.78 1.49 2.67 57.8     13.88         36.6      1.18                   9.8     28.36      +0.02      
ss_cold   0    0.00  2      2.61       edge edge 0.03 0.06 2.9      0.95          25.9      0.17                   14.8    18.44      +17.94     
ss_hot    10   9.65  1      5.76       0.00 0.00 0.00 0.00 8.4      2.41          42.4      0.11                   9.1     38.92      +21.35     
ff_cold   21   21.19 2      9.45       0.58 0.18 0.08 0.38 44.7     8.95          30.9      1.52                   11.0    22.10      +0.41      
ff_hot    31   31.00 1      8.62       0.50 0.26 edge edge 59.7     10.48         47.5      0.56                   7.1     45.47      +0.00      
sf        21   20.93 1      11.88      1.34 0.60 0.81 1.84 32.1     7.63          34.5      0.78                   10.6    27.24      +5.81      
fs        28   27.89 1      13.27      2.01 0.96 1.47 2.65 57.0     13.84         37.1      1.12                   9.6     28.65      +0.25      
tt_m40    17   17.48 2      9.64       0.78 0.30 0.01 0.77 28.5     7.18          29.6      1.10                   12.2    20.70      +2.72      
tt_m25    20   19.81 2      10.76      0.97 0.34 0.75 1.92 34.2     8.52          31.2      1.13                   11.5    22.36      +2.05      
tt_m10    22   22.10 1      11.64      1.62 0.74 0.49 1.82 40.2     9.93          32.7      1.15                   11.0    24.06      +1.46      
tt_5      25   24.55 1      12.24      1.14 0.08 1.46 2.58 47.5     11.61         34.3      1.18                   10.4    25.78      +0.72      
tt_20     27   26.83 1      13.16      1.94 0.75 1.51 2.70 54.6     13.19         35.9      1.18                   10.0    27.53      +0.20      
tt_35     29   28.93 1      13.75      2.33 1.10 1.49 2.69 61.1     14.57         37.4      1.16                   9.6     29.32      -0.11      
tt_50     31   31.00 1      13.96      2.14 0.92 edge edge 67.8     15.96         39.0      1.14                   9.2     31.16      -0.34      
tt_65     31   31.00 1      12.44      1.90 1.03 edge edge 62.7     14.55         40.4      0.95                   8.9     33.26      +0.00      
tt_80     31   31.00 1      11.39      1.45 0.78 edge edge 58.4     13.36         41.8      0.80                   8.6     35.70      +0.00      
tt_95     31   31.00 1      10.83      1.16 0.61 edge edge 54.8     12.36         43.3      0.68                   8.3     38.47      +0.00      
tt_110    31   31.00 1      10.59      0.96 0.51 edge edge 52.0     11.55         44.8      0.58                   8.1     41.51      +0.00      
tt_125    31   31.00 1      10.62      0.82 0.42 edge edge 50.1     10.96         46.3      0.51                   7.8     44.65      +0.00      
========= ==== ===== ====== ========== ==== ==== ==== ==== ======== ============= ========= ====================== ======= ========== ===========

What the table shows:

- At tt the best aux current rises with temperature about as (n Ut)^3 (R16):
  Aux/(n Ut)^3 stays within 1.10 to 1.18 nA/mV^3 from -40 to 35 C while the current
  doubles. Above about 40 C the null needs more than the window's top, and
  the best code is 31: the DAC window does not reach the null at tt above
  40 C nor at ff_hot.
- Process moves the need more than the (n Ut)^3 law does: at -40 C, ff needs
  44.7 uA against 28.5 uA at tt, and at 27 C sf needs 32.1 uA against
  57.8 uA at tt, while fs needs 57.0 uA. Slow NMOS wants less aux, fast NMOS
  more.
- At ss_cold there is no null: the IIP3 falls from code 0 on (the native IM3
  there is compressive, and the weak-inversion aux adds to it), so the best
  code is the window's bottom. At ss_hot the maximum is flat: the upper
  sideband holds IIP3 within 0.04 dB from code 0 to 16, so a best code there
  is not a target that a reference can be held to.
- The maxima are sharp at tt (0.78 and 1.49 dB one code away), fs and sf
  (0.60 and 0.81 dB), flatter at ff_cold (0.18 and 0.08 dB) and at -40 C at
  tt (0.30 and 0.006 dB), and flat at ss_hot. Where the maximum is flat a
  code error costs little IIP3 but the best code itself is fragile.

The chosen law. The trip current is ithr (flat, from iref) times rsil over
rhigh. From the kit's coefficients (rsil +3100 ppm/K, rhigh -2300 ppm/K with
their second-order terms) the ratio is 0.68 at -40 C and 1.64 at 125 C
against 27 C, and at the resistor corners it moves by 0.86/0.75 (bcs) and
1.14/1.25 (wcs). This is the steepest temperature slope that two of the
kit's resistor types give, and it needs no new block. It lands on the
model's best code at tt (error +0.01), at ff_cold (+0.41, of which about
+0.5 is ithr's supply error), and at ff_hot and at tt from 50 C up, where
both the trip and the best code lie at or beyond the window's top (0). The
flat reference it replaces (attempt 2 below) was 2 codes low at tt and 2
codes low at ff_hot.

Where the law misses the 0.25 LSB of the plan, and why:

- ss_cold (+17.94) and ss_hot (+21.35): no null, or a flat maximum (see
  Attempts at the ss corners).
- sf (+5.81): slow NMOS with fast PMOS needs 0.56 times tt's current at the
  same temperature, and the law has no process term (its resistors are
  typical at sf).
- tt at -40, -25, -10 and 5 C (+2.72, +2.05, +1.46, +0.72): over that span
  the need rises about as T^2.8 and the rsil over rhigh ratio about as
  T^1.7.
- ff_cold (+0.41): ithr is 5% high at 1.32 V, which is +0.5 LSB; the
  resistor ratio itself lands within about 0.1 LSB.
- fs (+0.252), by 0.002 LSB.
- tt at 50 C (-0.34): the best code is the window's top and the trip point,
  31.16, is above the top code's edge, so the SAR parks on 31 all the same;
  the figure is the clamp of the table's definition, not a code error.

Other laws, estimated from the table and the kit's coefficients and not
simulated: a PTAT ithr (a weak-inversion delta-Vgs over rppd) times the
same resistor ratio would follow the tt column within about 0.5 LSB from
-40 to 35 C, but it would move ff_cold by about -2.4 LSB at its -40 C,
because ff needs 1.57 times tt's current at the same temperature. A law that
holds both needs a term that follows NMOS speed, which none of these
candidates has. No smooth law reaches ss_cold, whose best code is the
window's bottom, without losing tt and ff.

The check on transistors
------------------------

A two-tone sweep of the whole analog circuit at -30 dBm a tone (every third
code, then every code around the best; ``make law_check``, whose runs are
``SWEEP_WORKERS=2 signoff sim -j 1 benches/law/law.toml sweep --corner C``)
gives the transistors' best code at three points:

========= ========== =========== ========== ======================= ======================
Point     Model best Transistors Law parks  Transistors at their    Transistors at the
                     best                   best (dBm)              law's code (dBm)
========= ========== =========== ========== ======================= ======================
tt_m40    17         15          20         10.09                   not run (8.20 at 18,
                                                                    6.13 at 21)
tt_125    31         31          31         11.11                   11.11
ff_cold   21         22          22         7.98                    7.98
tt        28         26          28         11.96                   10.95
========= ========== =========== ========== ======================= ======================

The tt row is the 32-code sweep of the note on IM3 cancellation. The
sweeps at tt_m40 and tt_125 ran on 2026-12-24 with the circuits of this
issue; their bench stopped at its end because it counted maxima over codes
that were not consecutive, so the IIP3 of each code was read from its
two-tone record with the same function (kayfold.wholecircuit.twotone_figures)
after the run, and the bench has since been fixed to count maxima along the
codes it ran. The ff_cold sweep ran with the fixed bench.

The law holds at the hot point and the process point: at 125 C the
transistors' best is the top code, where the law parks, and at ff_cold the
law parks on the transistors' best, one above the model's. At -40 C it parks
five codes above the transistors' best, 1.9 to 4 dB of IIP3 lower, and the
model is 2.5 codes high there too. The model is high by 2 to 2.5 codes at tt
and -40 C and low by one at ff_cold, so a law fitted to the transistors
would differ from one fitted to the model mostly at tt and below.

Attempts at the ss corners
--------------------------

cal_code needs the parked code within 1 LSB of the model's best at every
locked corner. Three calibration paths were tried:

1. Flat reference (ithr mirrored from iref, both resistors rppd), replica of
   24 units under a cascode at 0.59 V: the sign-off run of 2026-12-24 (issue
   6 circuits) parked 19 at ss_cold and 28 at ss_hot, against the model's 0
   and 10 now.
2. Flat reference, replica of 48 units with its drain at x's level, trip on
   the transistors' best code at tt: the trip bench (``signoff sim
   benches/blocks/trip.toml trip --samples 0`` at the five corners,
   2026-12-24, on that version of aux_replica) gave trip points 26.49 (tt),
   20.78 (ss_cold), 28.76 (ss_hot), 22.90 (ff_cold) and 29.02 (ff_hot): 2
   codes from the model's best at tt and ff_hot as well.
3. The rsil over rhigh law above: 18.44 (ss_cold) and 38.92 (ss_hot, parks
   31), and on the model's best at tt, ff_cold and ff_hot.

The ss corners are out of reach for a reference law, because their best
code is not a null: at ss_cold the aux only adds to a compressive native
IM3 (the best is code 0, with 0.03 dB to code 1), and at ss_hot IIP3 is flat
within 0.04 dB over codes 0 to 16. A law that parked on code 0 at ss_cold
would need 3.5 uA there against 28.5 uA at tt at the same temperature.
What it costs: at the parked codes the model's IIP3 is 0.24 dBm at code 18 against 2.61 dBm at code 0 (ss_cold) and 4.59 dBm at code 31 against 5.76 dBm at code 10 (ss_hot). The
remedy is in the core, not the calibration: a native IM3 that stays
expansive at 1.08 V and the slow corner, or an aux that is switched off
where there is no null. cal_code stays pending at ss_cold and ss_hot with
these figures.

The first cut's tracking study
------------------------------

This study was made on the first cut, before the aux was rebuilt. It asks whether the threshold follows the aux's best bias. At each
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

What the first cut's study showed
---------------------------------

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
