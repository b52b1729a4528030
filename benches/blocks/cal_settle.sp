aux_dac settling after full-scale code steps, with the aux gate and replica as load
Vsup vdd 0 {vdd}
Idac vdd idac 7u
Ithr vdd ithr 108u

* code 0 to 31 at 100 ns and back at 1100 ns
Vcode code_src 0 pwl(0 0 100n 0 100.1n {vdd} 1100n {vdd} 1100.1n 0)
Rb4 code_src d4 100
Rb3 code_src d3 100
Rb2 code_src d2 100
Rb1 code_src d1 100
Rb0 code_src d0 100
Ven en 0 {vdd}
Ren en rep_en 100

Xdac d4 d3 d2 d1 d0 idac vdac vdd 0 aux_dac
Xrep vdac ithr rep_en vrep vthr vdd 0 aux_replica
Xwires 0 0 0 0 0 vrep vthr 0 wire_loads

* aux gate as in lna_core: rhigh, Rs and Cc to the fold node (at vdd here), 24 aux units with their drains at x
Xraux vdac gaux 0 rhigh w=0.5u l=6u
Xrs ccg gaux 0 rppd w=2u l=0.7u
Xcc ccg vdd cap_cmim w=24u l=24u
Vx x 0 {vdd - 0.03}
Xaux1 x gaux 0 0 sg13_lv_nmos w=10u l=0.13u ng=2
Xaux2 x gaux 0 0 sg13_lv_nmos w=10u l=0.13u ng=2
Xaux3 x gaux 0 0 sg13_lv_nmos w=10u l=0.13u ng=2
Xaux4 x gaux 0 0 sg13_lv_nmos w=10u l=0.13u ng=2
Xaux5 x gaux 0 0 sg13_lv_nmos w=10u l=0.13u ng=2
Xaux6 x gaux 0 0 sg13_lv_nmos w=10u l=0.13u ng=2
Xaux7 x gaux 0 0 sg13_lv_nmos w=10u l=0.13u ng=2
Xaux8 x gaux 0 0 sg13_lv_nmos w=10u l=0.13u ng=2
Xaux9 x gaux 0 0 sg13_lv_nmos w=10u l=0.13u ng=2
Xaux10 x gaux 0 0 sg13_lv_nmos w=10u l=0.13u ng=2
Xaux11 x gaux 0 0 sg13_lv_nmos w=10u l=0.13u ng=2
Xaux12 x gaux 0 0 sg13_lv_nmos w=10u l=0.13u ng=2
Xaux13 x gaux 0 0 sg13_lv_nmos w=10u l=0.13u ng=2
Xaux14 x gaux 0 0 sg13_lv_nmos w=10u l=0.13u ng=2
Xaux15 x gaux 0 0 sg13_lv_nmos w=10u l=0.13u ng=2
Xaux16 x gaux 0 0 sg13_lv_nmos w=10u l=0.13u ng=2
Xaux17 x gaux 0 0 sg13_lv_nmos w=10u l=0.13u ng=2
Xaux18 x gaux 0 0 sg13_lv_nmos w=10u l=0.13u ng=2
Xaux19 x gaux 0 0 sg13_lv_nmos w=10u l=0.13u ng=2
Xaux20 x gaux 0 0 sg13_lv_nmos w=10u l=0.13u ng=2
Xaux21 x gaux 0 0 sg13_lv_nmos w=10u l=0.13u ng=2
Xaux22 x gaux 0 0 sg13_lv_nmos w=10u l=0.13u ng=2
Xaux23 x gaux 0 0 sg13_lv_nmos w=10u l=0.13u ng=2
Xaux24 x gaux 0 0 sg13_lv_nmos w=10u l=0.13u ng=2

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(vdac) v(gaux)
tran 0.1n 2100n 0 1n
meas tran low_final find v(vdac) at=2090n
meas tran high_final find v(vdac) at=1090n
meas tran gate_low_final find v(gaux) at=2090n
meas tran gate_high_final find v(gaux) at=1090n
let half_lsb = (high_final - low_final)/31/2

meas tran up_450 find v(vdac) at=550n
meas tran down_450 find v(vdac) at=1550n
meas tran gate_up_450 find v(gaux) at=550n
meas tran gate_down_450 find v(gaux) at=1550n
let error_mv = 1000*abs(up_450 - high_final)
if 1000*abs(down_450 - low_final) > error_mv
  let error_mv = 1000*abs(down_450 - low_final)
end
let gate_error_mv = 1000*abs(gate_up_450 - gate_high_final)
if 1000*abs(gate_down_450 - gate_low_final) > gate_error_mv
  let gate_error_mv = 1000*abs(gate_down_450 - gate_low_final)
end

* settling time to half an LSB, the later of the two steps
let up_error = abs(v(vdac) - high_final)
let down_error = abs(v(vdac) - low_final)
let gate_up_error = abs(v(gaux) - gate_high_final)
let gate_down_error = abs(v(gaux) - gate_low_final)
meas tran up_done when up_error=$&half_lsb fall=last from=100n to=1090n
meas tran down_done when down_error=$&half_lsb fall=last from=1100n to=2090n
meas tran gate_up_done when gate_up_error=$&half_lsb fall=last from=100n to=1090n
meas tran gate_down_done when gate_down_error=$&half_lsb fall=last from=1100n to=2090n
let settle_ns = 1e9*(up_done - 100n)
if 1e9*(down_done - 1100n) > settle_ns
  let settle_ns = 1e9*(down_done - 1100n)
end
let gate_settle_ns = 1e9*(gate_up_done - 100n)
if 1e9*(gate_down_done - 1100n) > gate_settle_ns
  let gate_settle_ns = 1e9*(gate_down_done - 1100n)
end
let half_lsb_mv = 1000*half_lsb
echo "half_lsb_mv = $&half_lsb_mv"
echo "vdac_error_450ns_mv = $&error_mv"
echo "aux_gate_error_450ns_mv = $&gate_error_mv"
echo "vdac_settle_ns = $&settle_ns"
echo "aux_gate_settle_ns = $&gate_settle_ns"
.endc
.end
