Replica trip point, drain levels and mismatch contributions of the calibration path
.include $ROOT/circuits/kayfold_analog.spice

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

* a second comparator of the same cell for the offset search, inputs at the trip level behind
* the replica's resistance and filter
Vprobe_n probe_n 0 1
Vprobe_p probe_p 0 1
Rprobe_n probe_n probe_inn 250
Rprobe_p probe_p probe_inp 250
Xprobe_fn probe_inn vdd cap_cmim w=14u l=14u
Xprobe_fp probe_inp vdd cap_cmim w=14u l=14u
Vprobe_clk probe_clk_source 0 pulse(0 {vdd} 10n 100p 100p 24.9n 50n)
Rprobe_clk probe_clk_source probe_clk 100
Xprobe probe_inp probe_inn probe_clk en probe_out vdd 0 comparator
Cprobe probe_out 0 10f

.control
set num_threads=1
option method=gear reltol=1e-4

* target code, and the designed ithr and R_ref/R_rep the mismatch is taken against
let target = 28
let ithr_design = 114.6e-6
let ratio_design = 1.0475

let irep = vector(32)
let iaux = vector(32)
let difference = vector(32)
let drain = vector(32)
let fold = vector(32)
let ithr = vector(32)
let vthr = vector(32)
let supply = vector(32)

* operating point at each code
let code = 0
while code < 32
  alter ed4 gain = floor(code / 16) % 2
  alter ed3 gain = floor(code / 8) % 2
  alter ed2 gain = floor(code / 4) % 2
  alter ed1 gain = floor(code / 2) % 2
  alter ed0 gain = code % 2
  op
  let irep[code] = abs(@n.xdut.xreplica.xsw.nsg13_lv_pmos[ids])
  let iaux[code] = i(l.xdut.xld.l1) - i(l.xdut.xls.l1) - i(l.xdut.xlo.l1)
  let difference[code] = v(xdut.vrep) - v(xdut.vthr)
  let drain[code] = v(xdut.xreplica.nrd)
  let fold[code] = v(xdut.x)
  let ithr[code] = @n.xdut.xreplica.xthr_out.nsg13_lv_nmos[ids]
  let vthr[code] = v(xdut.vthr)
  let supply[code] = v(vdd)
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

* levels at the code the SAR parks on
let n = trip_code
if n > 30
  let n = 30
end
let step = ln(iaux[n + 1]/iaux[n])
let lsb_pct = 100*(exp(step) - 1)
let units = 2
let drop_mv = 1000*(supply[n] - vthr[n])
let rrep = (supply[n] - vthr[n] - difference[n])/irep[n]
let rref = (supply[n] - vthr[n])/ithr[n]
let compare_mv_per_lsb = 1000*rrep*(irep[n + 1] - irep[n])
let replica_drain_v = drain[n]
let aux_drain_v = fold[n]
let drain_gap_mv = 1000*(fold[n] - drain[n])
let ithr_ua = 1e6*ithr[n]
let irep_ua = 1e6*irep[n]
let iaux_ua = 1e6*iaux[n]
let threshold_ua = 1e6*ithr[n]*rref/rrep

* contributions, in LSB, positive where the parked code moves up
let replica_lsb = -0.5*(ln(irep[n]/(units*iaux[n])) + ln(irep[n + 1]/(units*iaux[n + 1])))/step
let reference_lsb = ln(ithr[n]/$&ithr_design)/step
let resistor_lsb = ln(rref/rrep/$&ratio_design)/step

* comparator offset: bisection on the probe's differential input at vthr's level
let common = vthr[n]
alter vprobe_n dc = $&common
let low = -0.005
let high = 0.005
let round = 0
while round < 11
  let middle = (low + high)/2
  let level = common + middle
  alter vprobe_p dc = $&level
  tran 100p 34n 0 100p
  let last = length(v(probe_out)) - 1
  let split = v(xprobe.out_p)[last] - v(xprobe.out_n)[last]
  if split > 0
    let high = middle
  else
    let low = middle
  end
  destroy all
  let round = round + 1
end
setplot const
let offset_mv = 500*(low + high)
if abs(offset_mv) > 4.9
  echo "error: comparator offset outside the search range"
  quit 1
end
let comparator_lsb = -offset_mv/compare_mv_per_lsb
let total_lsb = replica_lsb + reference_lsb + resistor_lsb + comparator_lsb

echo "trip_code = $&trip_code"
echo "trip_point = $&trip_point"
let trip_error_lsb = trip_point - target - 0.5
echo "target_code = $&target"
echo "trip_error_lsb = $&trip_error_lsb"
echo "lsb_pct = $&lsb_pct"
echo "drop_mv = $&drop_mv"
echo "compare_mv_per_lsb = $&compare_mv_per_lsb"
echo "replica_drain_v = $&replica_drain_v"
echo "aux_drain_v = $&aux_drain_v"
echo "drain_gap_mv = $&drain_gap_mv"
echo "ithr_ua = $&ithr_ua"
echo "irep_ua = $&irep_ua"
echo "iaux_ua = $&iaux_ua"
echo "threshold_ua = $&threshold_ua"
echo "replica_lsb = $&replica_lsb"
echo "reference_lsb = $&reference_lsb"
echo "resistor_lsb = $&resistor_lsb"
echo "comparator_offset_mv = $&offset_mv"
echo "comparator_lsb = $&comparator_lsb"
echo "total_lsb = $&total_lsb"
.endc
.end
