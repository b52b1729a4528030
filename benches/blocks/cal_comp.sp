comparator decisions with 1 mV inputs at both ends of the common-mode range, 10 and 60 mV below vdd
Vsup vdd 0 {vdd}
Vcomp_lo vdd_lo 0 {vdd}
Vcomp_hi vdd_hi 0 {vdd}

* 20 MHz clock and enable with real edges
Vclk clk_src 0 pulse(0 {vdd} 50n 100p 100p 24.9n 50n)
Rclk_lo clk_src clk_lo 100
Rclk_hi clk_src clk_hi 100
Ven en_src 0 pwl(0 {vdd} 430n {vdd} 430.1n 0)
Ren_lo en_src en_lo 100
Ren_hi en_src en_hi 100

* inputs, +1 mV and -1 mV on alternate strobes, behind the replica's resistance and filter
Vinp_lo inp_lo_src inn_lo_src pwl(0.0n 0.0010 75.0n 0.0010 75.1n -0.0010 125.0n -0.0010 125.1n 0.0010 175.0n 0.0010 175.1n -0.0010 225.0n -0.0010 225.1n 0.0010 275.0n 0.0010 275.1n -0.0010 325.0n -0.0010 325.1n 0.0010 375.0n 0.0010 375.1n -0.0010)
Vinn_lo inn_lo_src 0 {vdd - 0.06}
Vinp_hi inp_hi_src inn_hi_src pwl(0.0n 0.0010 75.0n 0.0010 75.1n -0.0010 125.0n -0.0010 125.1n 0.0010 175.0n 0.0010 175.1n -0.0010 225.0n -0.0010 225.1n 0.0010 275.0n 0.0010 275.1n -0.0010 325.0n -0.0010 325.1n 0.0010 375.0n 0.0010 375.1n -0.0010)
Vinn_hi inn_hi_src 0 {vdd - 0.01}
Rinp_lo inp_lo_src inp_lo 250
Rinn_lo inn_lo_src inn_lo 250
Rinp_hi inp_hi_src inp_hi 250
Rinn_hi inn_hi_src inn_hi 250
Xcinp_lo inp_lo vdd cap_cmim w=14u l=14u
Xcinn_lo inn_lo vdd cap_cmim w=14u l=14u
Xcinp_hi inp_hi vdd cap_cmim w=14u l=14u
Xcinn_hi inn_hi vdd cap_cmim w=14u l=14u

Xlo inp_lo inn_lo clk_lo en_lo out_lo vdd_lo 0 comparator
Xhi inp_hi inn_hi clk_hi en_hi out_hi vdd_hi 0 comparator

* SAR input as the load
Xload_lo out_lo 0 cparasitic c=10f
Xload_hi out_hi 0 cparasitic c=10f

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(vdd) v(clk_lo) v(out_lo) v(out_hi) i(vcomp_lo) i(vcomp_hi) v(inp_lo) v(inn_lo)
tran 20p 600n 0 50p
let half = v(vdd)[0]/2

* decisions half a period after each strobe: 1, 0, 1, 0 ...
let errors = 0
let delay_max = 0
let k = 0
while k < 8
  let edge = 50n + 50n*k
  let sample = edge + 25n
  let expected = 1 - (k - 2*floor(k/2))
  meas tran lo_level find v(out_lo) at=$&sample
  meas tran hi_level find v(out_hi) at=$&sample
  let lo_bit = 0
  if lo_level > half
    let lo_bit = 1
  end
  let hi_bit = 0
  if hi_level > half
    let hi_bit = 1
  end
  if lo_bit <> expected
    let errors = errors + 1
  end
  if hi_bit <> expected
    let errors = errors + 1
  end
  if k > 0
    meas tran clock_cross when v(clk_lo)=$&half td=$&edge rise=1
    meas tran lo_cross when v(out_lo)=$&half td=$&edge cross=1
    meas tran hi_cross when v(out_hi)=$&half td=$&edge cross=1
    let lo_delay = lo_cross - clock_cross
    let hi_delay = hi_cross - clock_cross
    if lo_delay > delay_max
      let delay_max = lo_delay
    end
    if hi_delay > delay_max
      let delay_max = hi_delay
    end
  end
  let k = k + 1
end

* held with en low while the clock keeps running
meas tran lo_parked find v(out_lo) at=595n
meas tran hi_parked find v(out_hi) at=595n
if lo_parked > half
  let errors = errors + 1
end
if hi_parked > half
  let errors = errors + 1
end
meas tran idd_lo avg i(vcomp_lo) from=480n to=600n
meas tran idd_hi avg i(vcomp_hi) from=480n to=600n
meas tran idd_on avg i(vcomp_lo) from=100n to=400n
let delay_ns = 1e9*delay_max
let off_na = -1e9*idd_lo
if -1e9*idd_hi > off_na
  let off_na = -1e9*idd_hi
end
let on_ua = -1e6*idd_on
echo "decision_errors = $&errors"
echo "delay_max_ns = $&delay_ns"
echo "idd_en_low_na = $&off_na"
echo "idd_clocked_ua = $&on_ua"
.endc
.end
