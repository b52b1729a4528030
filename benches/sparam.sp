Kayfold S-parameters and branch currents at codes 0, 16 and 31
.include $ROOT/circuits/kayfold_analog.spice

* supply and reference
Vdd vdd 0 {vdd}
Iref iref 0 50u
Ven en_source 0 {vdd}
Ren en_source en 1k

* code bits follow vdd with a gain of 0 or 1, set in the control loop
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

* calibration parked
Vidle idle 0 0
Rcmp_clk idle cmp_clk 1k
Rrep_en idle rep_en 1k
Ccmp cmp 0 5f

* 50 ohm ports
V1 rfin 0 dc 0 ac 1 portnum 1 z0 50
V2 rfout 0 dc 0 ac 0 portnum 2 z0 50

Xdut rfin rfout iref en d4 d3 d2 d1 d0 cmp_clk rep_en cmp vdd 0 vdd 0 kayfold_analog

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

foreach code 0 16 31
  if $code = 16
    alter ed4 gain = 1
  end
  if $code = 31
    alter ed3 gain = 1
    alter ed2 gain = 1
    alter ed1 gain = 1
    alter ed0 gain = 1
  end

  * branch currents from the coils: Ld carries I1 + I2 + I3, Ls I1, Lo I2
  op
  let i2 = i(l.xdut.xlo.l1)
  let i3 = i(l.xdut.xld.l1) - i(l.xdut.xls.l1) - i2
  let i3_ratio = i3 / i2
  let i2_ma = 1000 * i2
  echo "i2_ma_code{$code} = $&i2_ma"
  echo "i3_ratio_code{$code} = $&i3_ratio"
  destroy all

  sp lin 41 5.1g 5.4g
  wrdata sp_band_{$code}.txt S_1_1 S_2_1 S_1_2 S_2_2
  destroy all
  sp dec 40 100meg 25g
  wrdata sp_wide_{$code}.txt S_1_1 S_2_1 S_1_2 S_2_2
  destroy all
end
.endc
.end
