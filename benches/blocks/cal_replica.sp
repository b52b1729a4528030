aux_replica outputs over the DAC codes
Vsup vdd 0 {vdd}
Idac vdd idac 7u

* bias block's ithr source as a PMOS mirror, so that the switched-off check sees no forced current
Imirror mirror 0 108u
Xmirror_in mirror mirror vdd vdd sg13_lv_pmos w=11.2u l=0.5u ng=2
Xmirror_out ithr mirror vdd vdd sg13_lv_pmos w=11.2u l=0.5u ng=2

* code inputs, each a fraction of the supply set by alter
Eb4 b4 0 vdd 0 0
Eb3 b3 0 vdd 0 0
Eb2 b2 0 vdd 0 0
Eb1 b1 0 vdd 0 0
Eb0 b0 0 vdd 0 0
Rb4 b4 d4 100
Rb3 b3 d3 100
Rb2 b2 d2 100
Rb1 b1 d1 100
Rb0 b0 d0 100
Een en 0 vdd 0 1
Ren en rep_en 100

Xdac d4 d3 d2 d1 d0 idac vdac vdd 0 aux_dac
Vrepsup vddrep vdd 0
Xrep vdac ithr rep_en vrep vthr vddrep 0 aux_replica
Xwires 0 0 0 0 0 vrep vthr 0 wire_loads

.control
set num_threads=1
let difference = vector(32)
let reps = vector(32)
let thrs = vector(32)
let drains = vector(32)
let supplies = vector(32)
let pins = vector(32)
let code = 0
while code < 32
  let rest = code
  let bit4 = floor(rest/16)
  let rest = rest - 16*bit4
  let bit3 = floor(rest/8)
  let rest = rest - 8*bit3
  let bit2 = floor(rest/4)
  let rest = rest - 4*bit2
  let bit1 = floor(rest/2)
  let bit0 = rest - 2*bit1
  alter eb4 gain = $&bit4
  alter eb3 gain = $&bit3
  alter eb2 gain = $&bit2
  alter eb1 gain = $&bit1
  alter eb0 gain = $&bit0
  op
  let index = code
  echo "vrep_code$&index = $&v(vrep)"
  echo "vthr_code$&index = $&v(vthr)"
  let difference[code] = v(vthr) - v(vrep)
  let reps[code] = v(vrep)
  let thrs[code] = v(vthr)
  let drains[code] = v(xrep.nrd)
  let supplies[code] = v(vdd)
  let pins[code] = v(ithr)
  let code = code + 1
end

* trip: first code where vrep falls below vthr, interpolated
setplot const
let trip = -1
let code = 1
while code < 32
  if trip < 0
    if difference[code] > 0
      let before = difference[code-1]
      let after = difference[code]
      let trip = code - 1 - before/(after - before)
      let step_mv = 1000*(after - before)
      let drop_v = supplies[code] - reps[code]
      let drain_v = drains[code]
      let switch_mv = 1000*(reps[code] - drains[code])
      let vthr_v = thrs[code]
      let pin_v = pins[code]
    end
  end
  let code = code + 1
end
* a trip beyond the window's top, where the SAR parks on code 31, is extrapolated from the
* last two codes and its levels are those at code 31
if trip < 0
  let before = difference[30]
  let after = difference[31]
  if after <= before
    echo "error: vrep does not approach vthr at the window's top"
    quit 1
  end
  let trip = 30 - before/(after - before)
  let step_mv = 1000*(after - before)
  let drop_v = supplies[31] - reps[31]
  let drain_v = drains[31]
  let switch_mv = 1000*(reps[31] - drains[31])
  let vthr_v = thrs[31]
  let pin_v = pins[31]
end
echo "trip_code = $&trip"
echo "trip_drop_v = $&drop_v"
echo "trip_step_mv_per_lsb = $&step_mv"
echo "trip_drain_v = $&drain_v"
echo "trip_switch_mv = $&switch_mv"
echo "vthr_v = $&vthr_v"
echo "ithr_pin_v = $&pin_v"

* switched off
alter een gain = 0
op
let i_off_na = -1e9*i(vrepsup)
echo "off_vrep_v = $&v(vrep)"
echo "off_ithr_pin_v = $&v(ithr)"
let i_ref_off_na = 1e9*abs(@n.xmirror_out.nsg13_lv_pmos[ids])
echo "off_supply_na = $&i_off_na"
echo "off_reference_na = $&i_ref_off_na"
.endc
.end
