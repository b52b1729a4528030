Kayfold model fit: {part}
.include {header}
.include {netlist}

* lna_core from the netlist and kayfold_analog from circuits/kayfold_analog.spice, copied
* at run time with probe sources added; neither adds a drawing instance
{core}
{analog}

* supplies and reference
* vdd_rf has a source of its own so that M2's sweep moves x and not vb2.
Vdd vdd 0 {vdd}
Vrf vdd_rf 0 {vdd}
Iref iref 0 50u
Ven en_source 0 {vdd}
Ren en_source en 1k

* code bits from the level of vcode, so that one dc sweep steps through the codes
Vcode code 0 dc 0
{bits}
Rd4 d4_source d4 1k
Rd3 d3_source d3 1k
Rd2 d2_source d2 1k
Rd1 d1_source d1 1k
Rd0 d0_source d0 1k

* calibration idle
Vidle idle 0 0
Rcmp_clk idle cmp_clk 1k
Rrep_en idle rep_en 1k
Ccmp cmp 0 5f

* rf ports
Vsource source 0 dc 0 ac 0
Rsource source rfin {source_ohm}
Rload rfout 0 {source_ohm}

* probe drives, zero at DC
{drives}
Vshift_y shift_y 0 dc 0
Vshift_s1 shift_s1 0 dc 0
Vshift_aux shift_aux 0 dc 0

Xdut rfin rfout iref en d4 d3 d2 d1 d0 cmp_clk rep_en cmp vdd_rf 0 vdd 0 {probe_ports} kayfold_analog
{nodesets}

* one M1 unit at M1's operating point, for its gate charge
* It comes after Xdut so that every mismatch draw of kayfold_analog stays as in the other decks.
Eunit_gate unit_bias 0 m1_gate s1 1
Vunit_offset unit_gate unit_bias dc 0 ac 0
Eunit_drain unit_drain 0 x s1 1
Xunit unit_drain unit_gate 0 0 {unit}

.control
set num_threads=1
* KLU, because every analysis starts from an operating point that the extracted core reaches
* only by gmin stepping, three times faster than with the default solver
option method=gear reltol={reltol} klu
set wr_singlescale
set wr_vecnames
{steps}
.endc
.end
