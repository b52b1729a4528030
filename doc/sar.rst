SAR
===

The SAR (rtl/sar.sv) finds the aux bias code at power-up. It runs on the
20 MHz clock, which is already running when en rises, and makes a
five-bit binary search against the comparator. Once the code is found it is
parked, and the comparator, the replica and the reference are switched off.

Operation
---------

en is asynchronous to clk, so it passes two flip-flops (en_meta and run)
before the search sees it. The search itself has three states. In BIAS we
raise rep_en and wait 12 cycles for the bias, the replica and the reference
to come up. In SEARCH each bit takes 10 cycles, starting from the MSB. The
trial code is put on code[4:0], the DAC and the replica get 9 cycles to
settle, and cmp_clk is high for the tenth. On the clock edge that ends that
cycle the bit is kept if cmp is high (the replica voltage is still above
the reference, so the replica current is below its target), and the next
bit is tried. After the LSB the SAR moves to PARK, where the code holds,
cmp_clk stays low, rep_en is low and done rises one edge later.

Counting rising clock edges from the rise of en:

.. list-table::
   :header-rows: 1

   * - Edges
     - Step
     - Outputs after the edge
   * - 1 to 2
     - en synchronised
     - all low
   * - 3 to 14
     - bias wait (12 cycles)
     - rep_en high, code 0 until edge 14 sets 10000
   * - 23, 33, 43, 53, 63
     - strobe of bit 4 down to bit 0
     - cmp_clk high for one cycle
   * - 24, 34, 44, 54
     - decision of bit 4 to bit 1
     - code holds the decided bits and the next trial bit
   * - 64
     - decision of bit 0
     - code parked, cmp_clk and rep_en low
   * - 65
     - park
     - done high

So done rises on the 65th rising edge after en. The first of those
edges comes up to one period after en, so en to done takes 3.2 us plus the
enable phase, and never more than 3.25 us.

Taking en low clears both synchroniser stages at once, and run falling
clears the search asynchronously, so code, cmp_clk, rep_en and done all go
low without waiting for a clock edge. en rising again starts a new search
from the beginning. With en held low from power-up the registers start
unknown in simulation, and the first clock edge clears them through run.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Meaning
   * - clk
     - input
     - 20 MHz clock, running before en rises
   * - en
     - input
     - enable and calibration start, asynchronous to clk
   * - cmp
     - input
     - comparator output, high while the replica voltage is above the reference
   * - code[4:0]
     - output
     - DAC code, MSB first, parked once done is high
   * - cmp_clk
     - output
     - comparator strobe, one cycle in the tenth cycle of each bit
   * - rep_en
     - output
     - replica, reference and comparator on, from the bias wait to the last strobe
   * - done
     - output
     - the code is parked

Bench
-----

The bench is a command bench of signoff (sar_bench, in
signoff/kayfold.toml). Its runner, benches/sar/sar_bench.py, compiles two
testbenches against rtl/sar.sv with ``iverilog -g2012`` and runs each with
``vvp -n``. The RTL is the same at every corner, so the bench runs once at
tt. It gives two figures:

.. list-table::
   :header-rows: 1

   * - Figure
     - Row
     - Meaning
   * - sar_bench.failures
     - sar_bench, at most 0
     - failed checks of both testbenches, with an unknown output counted only below
   * - sar_bench.unknown_outputs
     - sar_reset, at most 0
     - output checks of the reset test that saw an X or Z bit

The runner exits with an error when a testbench does not compile, when vvp
crashes or stops on ``$fatal``, and when a count line is missing, printed
twice or not a whole number. A failed check is not an error, since signoff
judges the rows from the figures. Every line that a testbench prints, its
failure messages included, goes to stderr with the testbench's name in
front, and the logs are kept in the run folder ($SIGNOFF_DIR, or
build/sar_bench when the runner is started by hand).

The analog side
~~~~~~~~~~~~~~~

benches/sar/tb_sar.sv puts a behavioural replica and comparator around the
SAR. The replica draws 4 uA times 1.1 to the power of the code through
5 kohm from 1.2 V, so its voltage falls from 1.18 V at code 0 to 0.816 V at
code 31, in steps of 2 mV at the bottom to 35 mV at the top. The bench sets
the reference voltage for each search.

The comparator decides on the rising edge of cmp_clk whether the replica
voltage plus its input offset (0.28 mV of either sign) is above the
reference. Its output goes unknown at the strobe and takes the decision
20 ns later, then holds it until the next strobe. A SAR that sampled cmp
too early would therefore park on an unknown code. A strobe while rep_en is
low is a failed check and gives no decision, as the real comparator's clock
is gated by its enable.

The bench records each answer that it gives, so it knows the code a correct
SAR must reach from those answers, whatever they were.

Searches
~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Group
     - Reference
     - Searches
     - Code expected
   * - midpoints
     - halfway between code k and k + 1, k from -1 to 31
     - 33
     - k, and 0 for k = -1
   * - edges
     - 0.6 mV above and below the replica voltage of each code k
     - 64
     - k - 1 above (0 for k = 0), k below
   * - flipped answers
     - 0.14 mV above (offset +0.28 mV) and below (offset -0.28 mV) each code k
     - 64
     - k above, k - 1 below (0 for k = 0)
   * - forced answers
     - none, the comparator gives each of the 32 answer sequences in turn
     - 32
     - the sequence itself
   * - restarts
     - en falls during a search, then a whole search follows
     - 13 pairs
     - the second search's midpoint code

In the flipped group the reference lies inside the offset of code k's
replica voltage, so the answer at code k goes the other way from what an
ideal comparator would say. For example, with the reference 0.14 mV above
code 9's voltage an ideal comparator would lead to 8, while this one
answers high at code 9 and the SAR must park on 9. The bench checks its own
model too, by comparing the answers that it gave with the code in the
table.

en rises at eight phases against the clock, from 0.1 ns to 49.9 ns after a
rising edge, taken in turn. The restarts take en low after edges 1, 2, 5,
14, 23 (twice), 24, 30, 40, 63, 64, 65 and 70, for 0.5 ns to 1 us. That
covers the synchroniser, the bias wait, a strobe with the comparator's
output still unknown, the last decision, the cycle before done and the
parked state.

Checks
~~~~~~

After every rising edge from en's rise to 20 edges past done (sampled 1 ns
after the edge), the bench compares every output with the timing table
above. code must hold the bits decided so far from the bench's own answers
and the trial bit, cmp_clk must be high only after the five strobe edges,
rep_en only after edges 3 to 63, and done from edge 65 on. A done still low
at edge 65 is reported as a timeout, and every wait in the bench is a count
of clock edges, so the run always ends.

Besides, the bench checks that:

- the parked code at edge 65 equals the answers given,
- there were exactly five strobes and none with rep_en low,
- the answers match the code expected for the group,
- outputs change only on a rising clock edge or on en falling,
- every output is low 0.2 ns after en falls, and with en low from power-up.

Each check counts at most once for each search, so failures is the number of
checks that failed over all searches. The last line of the testbench is
``failures = N``.

The reset test
~~~~~~~~~~~~~~

benches/sar/tb_sar_reset.sv starts from power-up, where Icarus leaves every
register unknown, with the clock running and three SAR instances. Two have
en unknown until it is driven low at 3 ns, one with cmp unknown and one with
cmp toggling. The third has en tied low from time zero, so that only the
first clock edge can clear it. From 1 ns after the first rising clock edge,
every 5 ns for 40 cycles, each output of each instance is checked. An
unknown bit counts in ``unknown_outputs = N``, and a known value other than
the reset value (all low) counts in ``failures = N``.

Running
~~~~~~~

::

    python3 benches/sar/sar_bench.py
    signoff sim signoff/kayfold.toml sar_bench --corner tt
    python3 -m pytest -q tests/test_sar_bench.py

The pytest tests check the count parser on logs in tests/cases/ and run the
runner on a copy of the RTL, clean and with the planted fault
tests/faults/sar_polarity.patch, which keeps a bit while cmp is low.

Results of ``signoff sim signoff/kayfold.toml sar_bench --corner tt`` on
2026-12-25, on the RTL of commit 1182bc5, and of the runner on a copy with
the planted fault applied by ``patch -p1``, the same day:

.. list-table::
   :header-rows: 1

   * - RTL
     - Searches
     - failures
     - unknown_outputs
   * - rtl/sar.sv
     - 219
     - 0
     - 0
   * - with sar_polarity.patch
     - 219
     - 582
     - 0

The reset test passes with the planted fault too, since the fault changes
only the search.

Flow
----

The SAR is taken through the stock OpenROAD flow (OpenROAD-flow-scripts in
$FLOW_HOME, platform ihp-sg13g2) by one script, benches/sar/sar_flow.py,
which signoff runs as the command bench sar_flow. The flow's configuration
is flow/sar/config.mk with its SDC, flow/sar/constraint.sdc. The script runs
the flow to its final stage in the run folder (WORK_HOME), so nothing is
written in the repository or in $FLOW_HOME, and then times the routed design
once for each corner, with only that corner's Liberty loaded, the flow's own
extraction (6_final.spef, OpenRCX with the platform's nominal rules) and the
committed SDC.

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
   * - Clock
     - clk, 50 ns, 0.2 ns setup and 0.05 ns hold uncertainty
   * - Derate
     - 5%, ``set_timing_derate -early 0.95 -late 1.05``, in the SDC, so the flow repairs against it too
   * - Corners
     - slow (sg13g2_stdcell_slow_1p08V_125C) and fast (sg13g2_stdcell_fast_1p32V_m40C)
   * - cmp
     - input delay 20 ns maximum, 0 minimum, from the registers' mean clock arrival
   * - code[4:0], cmp_clk, rep_en, done
     - output delay 10 ns maximum, 0 minimum, 10 fF load
   * - en
     - asynchronous: at most one period to the synchroniser, hold not checked
   * - Die and core
     - 140 um by 140 um, core 100 um by 100 um

cmp is read one cycle after the SAR's own cmp_clk edge, and we leave the
comparator 40% of the period to resolve a small input. The outputs drive one
kit buffer each in sar_io over a short wire. en has no input delay on
purpose, so the timing script leaves the unconstrained-input part of
check_setup out and runs the others. Note that a port name in the SDC that
matches nothing only gives a warning in the flow, which then finishes with
the constraint dropped. For that reason the timing script fails on any
warning or error of its own sessions.

The settings that the kit needs are in the configuration. Liberty's fanout
limit of 8 binds the clock tree as well, so CTS_CLUSTER_SIZE is 8 and
CTS_BUF_DISTANCE 100 um. The tracks are set to pitches of 0.48 um in x and
0.42 um in y on Metal1 to Metal5, with a layer adjustment of 0.3 for the
global router. Only plain filler cells are placed, because the decap cells
break rule M1.b. The flow repairs hold with both corners loaded at once,
while the bench times each corner alone, so HOLD_SLACK_MARGIN is 0.1 ns. The
SDC is read again after the clock tree (SKIP_CTS_REPAIR_TIMING and
flow/sar/post_cts.tcl), so that the port budgets count from the built tree.

The flow's own ``make lvs`` fails as installed and is not used.

The bench prints five figures. Route violations come from the detailed
router's metrics (detailedroute__route__drc_errors), and each slack is the
worst over the path groups clk, asynchronous (recovery and removal on the
synchroniser's clear) and path delay (en). Results of ``signoff sim
signoff/kayfold.toml sar_flow --corner tt --samples 0 -j 2`` on 2026-12-25,
on the RTL of commit 1182bc5:

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - route_violations
     - 0
   * - setup_slack_slow_ns
     - 28.939
   * - hold_slack_slow_ns
     - 0.349
   * - setup_slack_fast_ns
     - 29.450
   * - hold_slack_fast_ns
     - 0.116

The design has 128 standard cells (21 flip-flops) in 1980 um2, 21% of the
core, and the run takes about 70 s on two cores. The worst hold path at the
fast corner is the output hold of code[4], against its minimum output delay
of 0. The flow's own figures, with both corners in one session, agreed with
these within 11 ps.

.. image:: sar_layout.png
   :width: 400

The picture is the flow's own (final_all in its reports), copied into doc/
by ``make sar_flow``.
