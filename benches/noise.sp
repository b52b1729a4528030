Kayfold noise figure at 5.2 GHz at codes 0, 16 and 31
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

* source at 290 K and a noiseless load
* The resistor's temp= instance parameter did not give 290 K at 125 C, so
* the control section sets dtemp from the corner temperature read back here.
Vsrc src 0 dc 0 ac 1
Rs src rfin 50
Rl rfout 0 50 noisy=0
Bcelsius celsius 0 v=temper
Rcelsius celsius 0 1meg

Xdut rfin rfout iref en d4 d3 d2 d1 d0 cmp_clk rep_en cmp vdd 0 vdd 0 kayfold_analog

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let corner_celsius = v(celsius)
alter rs dtemp = 16.85 - corner_celsius
destroy all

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
  noise v(rfout) Vsrc lin 31 5.05g 5.35g
  setplot noise1
  wrdata noise_{$code}.txt inoise_spectrum onoise_spectrum
  destroy all
end
.endc
.end
