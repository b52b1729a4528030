Crossings
=========

The locked corners pair slow devices with low supply and slow passives, and
fast devices with high supply and fast passives. A block can still fail where
those pairings cross, so each block's shortest bench was run once at six
crossings outside CI, with ``make crossings`` (benches/crossings/crossings.toml):

============ ======= ====== ====== ==========
Corner       Devices Supply Temp.  Passives
============ ======= ====== ====== ==========
sf           sf      1.2 V  27 C   typical
fs           fs      1.2 V  27 C   typical
ss_cold_typ  ss      1.08 V -40 C  typical
ff_hot_low   ff      1.08 V 125 C  typical
ss_hot_bcs   ss      1.08 V 125 C  bcs
ff_cold_wcs  ff      1.32 V -40 C  wcs
============ ======= ====== ====== ==========

The runs were made on 2026-12-24 with the circuits of this issue's commit,
split in three commands because the comparator was being mended at the time:
``signoff sim -j 3 --out build/crossings benches/crossings/crossings.toml
core_sp core_noise cal_dac cal_replica cal_settle sar_cosim`` and
``signoff sim -j 2 benches/crossings/crossings.toml cal_comp`` after the
comparator's mend, and ``signoff sim -j 1 --out build/crossings_trip
benches/crossings/crossings.toml trip``.

The core
--------

core_sp and core_noise run lna_core with its coils and bias block and the
aux's gate at 0 V. Every figure meets its row's limit (S21 at least 10 dB,
S11 at most -8 dB, K above 1, NF at most 5 dB):

============ ========= ========= ===== ======= =========
Corner       S21 (dB)  S11 (dB)  K     NF (dB) x (V)
============ ========= ========= ===== ======= =========
sf           11.99     -14.01    4.32  2.32    1.182
fs           11.92     -14.54    4.49  2.33    1.182
ss_cold_typ  11.42     -14.22    4.37  1.93    1.066
ff_hot_low   11.52     -13.25    4.43  2.98    1.060
ss_hot_bcs   11.15     -10.77    4.53  3.10    1.064
ff_cold_wcs  12.26     -17.32    4.48  1.84    1.299
============ ========= ========= ===== ======= =========

S11 is closest to its limit at ss_hot_bcs, where slow devices at 125 C meet
the fast passives, with 2.8 dB to spare. The first run of these two benches
used the coil values of the first cut (Ld 1.18 nH, Lt 2.30 nH), which the
block benches still carried, and gave S21 from 8.3 to 9.2 dB; the benches
now take the coil values of kayfold_analog.

The calibration blocks
----------------------

The block benches drive the DAC from an ideal 7 uA and the replica's
reference from an ideal 108 uA copied by a PMOS pair. In the whole circuit
the bias block gives the DAC about 8 uA (the trip bench reads an LSB of
9.8% of current at tt, 3.4 mV with n Ut at 36.6 mV), so the blocks' windows
sit lower than in place, and their trip codes are not the calibration's.

============ ========== ============ ============== =============== ============ ==========
Corner       DAC LSB    DAC          Replica trip   Replica drain   Replica off  Aux gate at
             (mV)       monotonic    code           (V)             (nA)         450 ns (mV)
============ ========== ============ ============== =============== ============ ==========
sf           2.99       yes          33.2           1.174           9.0          0.029
fs           2.99       yes          34.1           1.175           0.9          0.029
ss_cold_typ  2.98       yes          23.5           1.055           0.01         0.352
ff_hot_low   3.02       yes          54.5           1.063           841          0.013
ss_hot_bcs   2.74       yes          83.9           1.071           30           0.005
ff_cold_wcs  3.25       yes          21.2           1.290           1.3          0.181
============ ========== ============ ============== =============== ============ ==========

A trip code above 31 lies beyond the window's top (extrapolated), where the
SAR parks on 31. The DAC is monotonic with an even LSB at every crossing,
and a full-scale step settles on the aux gate to well inside half an LSB
(1.37 to 1.62 mV) within the nine cycles. With rep_en low the replica draws
841 nA at ff_hot_low, the leakage of 48 fast units at 125 C through the
off switch; that is current after calibration, far below the power row's
concern. The cal_replica bench first stopped at four crossings because it
treated a trip beyond the window's top as an error; with the rsil over
rhigh law such a trip is the intended state at high temperature, and the
bench now extrapolates it.

sar_cosim runs the SAR's netlist of kit cells against a stand-in analog
side, and parks on the expected code in 3.2475 us at every crossing.

The comparator
--------------

cal_comp strobes two copies of the comparator with +-1 mV inputs, one at
10 mV and one at 60 mV below vdd. At ff_hot_low the first run gave 7
decision errors: the copy at 10 mV below vdd answered a strobe late on every
decision (design failures, comparator too slow). After the mend it decides
every input correctly at every crossing:

============ ========= =========== ============ ==============
Corner       Errors    Delay (ns)  En low (nA)  Clocked (uA)
============ ========= =========== ============ ==============
sf           0         4.38        107          46.5
fs           0         4.41        107          48.4
ss_cold_typ  0         5.12        83           38.0
ff_hot_low   0         6.47        270          46.3
ss_hot_bcs   0         8.81        141          44.6
ff_cold_wcs  0         2.55        91           51.2
============ ========= =========== ============ ==============

The calibration path in place
-----------------------------

The trip bench runs the calibration path inside kayfold_analog, with the bias
block's own DAC current and reference, and finds the trip point from
operating points at every code:

============ ========== ============== ========== =================
Corner       Trip point x - replica    ithr (uA)  Comparator offset
                        drain (mV)                without mismatch
============ ========== ============== ========== =================
sf           27.24      12.2           113.8      0.00 mV
fs           28.65      12.0           115.3      0.00 mV
ss_cold_typ  20.82      7.8            108.3      0.00 mV
ff_hot_low   39.48      4.5            114.1      0.01 mV
ss_hot_bcs   62.44      -4.4           109.6      0.01 mV
ff_cold_wcs  16.70      4.6            120.3      0.00 mV
============ ========== ============== ========== =================

The replica's drain stays within 12.2 mV of x at every crossing, inside the
20 mV that R17 asks for. At the two hot crossings the trip lies beyond the
window's top, so the calibration parks on 31 there, as at ff_hot and
ss_hot. At sf the trip point, 27.24, is 5.8 codes above the model's best
(calibration note, the law), a miss listed there and in signoff/pending.
ff_cold_wcs trips lowest, at 16.70, because the wcs rsil and rhigh lower the
trip current and the cold lowers it again; the model was not fitted at the
crossings, so whether that is the best code there was not checked.
