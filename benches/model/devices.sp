Kayfold model fit: the aux bank's admittance at every code, and one M1 unit's gate charge
.include {header}

* the aux bank of lna_core, copied from the netlist, on the bench's own gate and drain sources
{bank}
Vbank_gate bank_gate 0 dc 0 ac 0
Vbank_drain bank_drain 0 dc 0 ac 0

* one M1 unit at M1's operating point at the sweep code, source and body grounded
Vunit_bias unit_bias 0 dc {unit_gate}
Vunit_offset unit_gate unit_bias dc 0 ac 0
Vunit_drain unit_drain 0 dc {unit_drain}
Xunit unit_drain unit_gate 0 0 {unit}

.control
set num_threads=1
option method=gear reltol={reltol} klu
set wr_singlescale
set wr_vecnames
{steps}
.endc
.end
