SAR through d_cosim with Icarus, kit output buffers and a stand-in analog

* Run from the folder that holds sar.vvp: ngspice looks for it there, and lowers
* the case of the path in sim_args.

.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.include ../../circuits/sar_io.spice

.param vdd=1.2

* Stand-in analog
* A resistor DAC, high-ohmic against the buffers' output resistance and
* filtered to the replica's pace, drives a chain of three kit inverters, so cmp
* is high while the DAC voltage is below the chain's trip point. The pull-down
* puts a vdd/2 trip between codes 21 and 22. A copy of the chain on a slow
* ramp measures the real trip point in the same run.
.subckt standin_analog d4 d3 d2 d1 d0 cmp_clk rep_en cmp vdd vss
rd4 d4 dac 100k
rd3 d3 dac 200k
rd2 d2 dac 400k
rd1 d1 dac 800k
rd0 d0 dac 1.6meg
rpull dac vss 133.33k
rfilter dac vrep 20k
cfilter vrep vss 0.5p
xchain vrep cmp vdd vss standin_chain
cload_d4 d4 vss 30f
cload_d3 d3 vss 30f
cload_d2 d2 vss 30f
cload_d1 d1 vss 30f
cload_d0 d0 vss 30f
cload_cmp_clk cmp_clk vss 60f
cload_rep_en rep_en vss 20f
.ends

.subckt standin_chain in out vdd vss
xmn1 n1 in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmp1 n1 in vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xmn2 n2 n1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmp2 n2 n1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xmn3 out n2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmp3 out n2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
.ends

* Logic, bridges and drivers as the top level places them
.subckt sar_block en clk cmp done code4 code3 code2 code1 code0 cmp_clk rep_en vdd vss
ain [clk en cmp] [clk_d en_d cmp_d] sar_in
asar [clk_d en_d cmp_d] [code4_d code3_d code2_d code1_d code0_d cmp_clk_d rep_en_d done_d] sar_logic
aout [code4_d code3_d code2_d code1_d code0_d cmp_clk_d rep_en_d done_d]
+ [sar_code4 sar_code3 sar_code2 sar_code1 sar_code0 sar_cmp_clk sar_rep_en sar_done] sar_out
xio sar_code4 sar_code3 sar_code2 sar_code1 sar_code0 sar_cmp_clk sar_rep_en sar_done
+ code4 code3 code2 code1 code0 cmp_clk rep_en done vdd vss sar_io
.model sar_in adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=50p fall_delay=50p)
.model sar_logic d_cosim(simulation="ivlng" sim_args=["sar.vvp"] delay=200p)
.model sar_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=150p t_fall=150p)
.ends

* Supply, clock and enable
vsupply vdd 0 {vdd}
vclk clk_source 0 pulse(0 {vdd} 10n 200p 200p 24.8n 50n)
rclk clk_source clk 200
cclk clk 0 50f
ven en_source 0 pwl(0 0 0.513u 0 0.5132u {vdd})
ren en_source en 1k
cen en 0 50f

xsar en clk cmp done code4 code3 code2 code1 code0 cmp_clk rep_en vdd 0 sar_block
xanalog code4 code3 code2 code1 code0 cmp_clk rep_en cmp vdd 0 standin_analog
cdone done 0 50f

* Trip point of the stand-in comparator
vramp ramp 0 pwl(0 0 4.5u {vdd})
xtrip ramp trip_out vdd 0 standin_chain

.control
set num_threads=1
option method=gear reltol=1e-4
save v(vdd) v(en) v(clk) v(done) v(code4) v(code3) v(code2) v(code1) v(code0) v(cmp_clk) v(rep_en) v(cmp) v(xanalog.vrep) v(ramp) v(trip_out) i(vsupply)
tran 1n 4.5u

let supply = v(vdd)[0]
let half = 0.5 * supply
let low = 0.1 * supply
let high = 0.9 * supply
meas tran en_rise when v(en)=$&half rise=1
meas tran done_rise when v(done)=$&half rise=1
meas tran rep_en_rise when v(rep_en)=$&half rise=1
meas tran rep_en_fall when v(rep_en)=$&half fall=1
meas tran strobe_first when v(cmp_clk)=$&half rise=1
meas tran strobe_last when v(cmp_clk)=$&half rise=5
meas tran cmp_clk_rise_time trig v(cmp_clk) val=$&low rise=1 targ v(cmp_clk) val=$&high rise=1
meas tran code4_v find v(code4) at=4.4u
meas tran code3_v find v(code3) at=4.4u
meas tran code2_v find v(code2) at=4.4u
meas tran code1_v find v(code1) at=4.4u
meas tran code0_v find v(code0) at=4.4u
meas tran trip_volts find v(ramp) when v(trip_out)=$&half fall=1

let cal_time_us = (done_rise - en_rise) * 1e6
let code = 16 * (code4_v gt half) + 8 * (code3_v gt half) + 4 * (code2_v gt half) + 2 * (code1_v gt half) + (code0_v gt half)
let code_expected = ceil(trip_volts * (31 + 12) / supply) - 1
let cmp_clk_rise_ps = cmp_clk_rise_time * 1e12
echo "cal_time_us = $&cal_time_us"
echo "code = $&code"
echo "code_expected = $&code_expected"
echo "trip_volts = $&trip_volts"
echo "cmp_clk_rise_ps = $&cmp_clk_rise_ps"
set wr_vecnames
set wr_singlescale
wrdata sar_cosim.txt v(vdd) v(en) v(done) v(code4) v(code3) v(code2) v(code1) v(code0) v(cmp_clk) v(rep_en) v(cmp) i(vsupply)
rusage
.endc
.end
