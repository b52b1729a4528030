* kayfold: analog blocks with the SAR through d_cosim and kit output buffers
.subckt kayfold rfin rfout iref en clk done code4 code3 code2 code1 code0 vdd vss
xanalog rfin rfout iref en code4 code3 code2 code1 code0 cmp_clk rep_en cmp vdd vss vdd vss kayfold_analog

* logic
* sar.vvp must sit in ngspice's working folder, under a lowercase name,
* because ngspice lowercases sim_args and only warns when the file is missing.
ain [clk en cmp] [clk_d en_d cmp_d] sar_in
asar [clk_d en_d cmp_d] [code4_d code3_d code2_d code1_d code0_d cmp_clk_d rep_en_d done_d] sar_logic
aout [code4_d code3_d code2_d code1_d code0_d cmp_clk_d rep_en_d done_d]
+ [sar_code4 sar_code3 sar_code2 sar_code1 sar_code0 sar_cmp_clk sar_rep_en sar_done] sar_out
xio sar_code4 sar_code3 sar_code2 sar_code1 sar_code0 sar_cmp_clk sar_rep_en sar_done
+ code4 code3 code2 code1 code0 cmp_clk rep_en done vdd vss sar_io

.model sar_in adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=50p fall_delay=50p)
.model sar_logic d_cosim(simulation="ivlng" sim_args=["sar.vvp"] delay=200p)
.model sar_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=150p t_fall=150p)
.ends kayfold
