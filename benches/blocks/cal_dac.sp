aux_dac static transfer over the 32 codes
Vsup vdd 0 {vdd}
Idac vdd idac 7u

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

Xdac d4 d3 d2 d1 d0 idac vdac vdd 0 aux_dac

* replica gate as the load
Xrep vdac ithr rep_en vrep vthr vdd 0 aux_replica
Xwires 0 0 0 0 0 vrep vthr 0 wire_loads
Vrepen rep_en 0 {vdd}
Ithr vdd ithr 108u

.control
set num_threads=1
let taps = vector(32)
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
  let taps[code] = v(vdac)
  let index = code
  echo "vdac_code$&index = $&v(vdac)"
  if code = 31
    let top = v(vdd) - v(idac)
  end
  let code = code + 1
end

let steps = taps[1,31] - taps[0,30]
let lsb_mean_mv = 1000*(taps[31] - taps[0])/31
let lsb_max_mv = 1000*maximum(steps)
let lsb_min_mv = 1000*minimum(steps)
let dnl = steps/(lsb_mean_mv/1000) - 1
let dnl_max_lsb = maximum(abs(dnl))
let window_mv = 1000*(taps[31] - taps[0])
let monotonic = 0
if lsb_min_mv > 0
  let monotonic = 1
end
let vdac_min = taps[0]
let vdac_max = taps[31]
echo "vdac_min = $&vdac_min"
echo "vdac_max = $&vdac_max"
echo "window_mv = $&window_mv"
echo "lsb_mean_mv = $&lsb_mean_mv"
echo "lsb_max_mv = $&lsb_max_mv"
echo "lsb_min_mv = $&lsb_min_mv"
echo "dnl_max_lsb = $&dnl_max_lsb"
echo "monotonic = $&monotonic"
echo "idac_headroom_v = $&top"
.endc
.end
