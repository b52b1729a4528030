Kayfold model fit: the aux bank's admittance at every code
.include {header}

* the aux bank of lna_core, copied from the netlist, on the bench's own gate and drain sources
{bank}
Vbank_gate bank_gate 0 dc 0 ac 0
Vbank_drain bank_drain 0 dc 0 ac 0

.control
set num_threads=1
option method=gear reltol={reltol} klu
set wr_singlescale
set wr_vecnames
{steps}
.endc
.end
