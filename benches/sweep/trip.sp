Replica trip point of the calibration path from node voltages only, for the drawn replica
.include $ROOT/circuits/kayfold_analog.spice

* The extraction renames the replica's devices, so this deck reads no device currents
* (benches/blocks/trip.sp reads @n.xdut.xreplica.xsw and xthr_out, which fail on the drawn view).

Vdd vdd 0 {vdd}
Iref iref 0 50u
Ven en_source 0 {vdd}
Ren en_source en 1k

* code bits follow vdd with a gain of 0 or 1
Ed4 d4_source 0 vdd 0 0
Ed3 d3_source 0 vdd 0 0
Ed2 d2_source 0 vdd 0 0
Ed1 d1_source 0 vdd 0 0
Ed0 d0_source 0 vdd 0 0
Rd4 d4_source d4 1k
Rd3 d3_source d3 1k
Rd2 d2_source d2 1k
Rd1 d1_source d1 1k
Rd0 d0_source d0 1k

* replica and reference on, comparator idle
Erep rep_source 0 vdd 0 1
Rrep_en rep_source rep_en 1k
Vclk clk_low 0 0
Rcmp_clk clk_low cmp_clk 1k
Ccmp cmp 0 5f

Xdut rfin rfout iref en d4 d3 d2 d1 d0 cmp_clk rep_en cmp vdd 0 vdd 0 kayfold_analog
Rrfin rfin 0 50
Rrfout rfout 0 50

.control
set num_threads=1
option method=gear reltol=1e-4

let iaux = vector(32)
let difference = vector(32)
let drain = vector(32)
let fold = vector(32)

* operating point at each code
let code = 0
while code < 32
  alter ed4 gain = floor(code / 16) % 2
  alter ed3 gain = floor(code / 8) % 2
  alter ed2 gain = floor(code / 4) % 2
  alter ed1 gain = floor(code / 2) % 2
  alter ed0 gain = code % 2
  op
  let iaux[code] = i(l.xdut.xld.l1) - i(l.xdut.xls.l1) - i(l.xdut.xlo.l1)
  let difference[code] = v(xdut.vrep) - v(xdut.vthr)
  let drain[code] = v(xdut.xreplica.nrd)
  let fold[code] = v(xdut.x)
  destroy all
  let code = code + 1
end
setplot const

* trip: the SAR keeps a bit while vrep is above vthr
let trip_code = -1
let trip_point = -1
let code = 0
while code < 31
  if difference[code] > 0
    let trip_code = code
    if difference[code + 1] <= 0
      let trip_point = code + difference[code]/(difference[code] - difference[code + 1])
    end
  end
  let code = code + 1
end

* a trip beyond either end of the window is extrapolated from the two end codes
let found = 0
if trip_point >= 0
  let found = 1
end
if difference[31] > 0
  let trip_code = 31
  let trip_point = 31 + difference[31]/(difference[30] - difference[31])
  let found = 1
end
if difference[0] <= 0
  let trip_code = 0
  let trip_point = difference[0]/(difference[0] - difference[1])
  let found = 1
end
if found = 0
  echo "error: vrep crosses vthr at no code edge"
  quit 1
end

* levels at the parked code
let n = trip_code
if n > 30
  let n = 30
end
let lsb_pct = 100*(iaux[n + 1]/iaux[n] - 1)
let iaux_ua = 1e6*iaux[trip_code]
let drain_gap_mv = 1000*(fold[trip_code] - drain[trip_code])
let compare_mv_per_lsb = 1000*(difference[n] - difference[n + 1])

echo "trip_code = $&trip_code"
echo "trip_point = $&trip_point"
echo "iaux_ua = $&iaux_ua"
echo "lsb_pct = $&lsb_pct"
echo "drain_gap_mv = $&drain_gap_mv"
echo "compare_mv_per_lsb = $&compare_mv_per_lsb"
.endc
.end
