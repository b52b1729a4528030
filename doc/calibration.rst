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

The replica is four aux units, the same count as the aux itself, so at the
trip point the replica carries the aux's best current. The trip current is
ithr times R_ref over R_rep. Both resistors are rppd strips of one width, so
the ratio holds over the rppd corners, and the replica strip length (lrep in
aux_replica) moves the trip point. It is set so that the trip falls half an
LSB above the best code's current at tt, which makes the SAR round to the
nearest code.

Tracking study
--------------

STUDY
