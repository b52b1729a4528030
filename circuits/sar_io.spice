* SAR output drivers, kit standard cells at transistor level
.subckt sar_io sar_code4 sar_code3 sar_code2 sar_code1 sar_code0 sar_cmp_clk sar_rep_en sar_done
+ code4 code3 code2 code1 code0 cmp_clk rep_en done vdd vss

* Code to the DAC switch tree and the top pins
* buf_2 keeps the code edges near 100 ps into the tree's inverters and the
* pin wire, so a trial code is on every switch within 1 ns of the clock edge.
xcode4 code4 sar_code4 vdd vss sg13g2_buf_2
xcode3 code3 sar_code3 vdd vss sg13g2_buf_2
xcode2 code2 sar_code2 vdd vss sg13g2_buf_2
xcode1 code1 sar_code1 vdd vss sg13g2_buf_2
xcode0 code0 sar_code0 vdd vss sg13g2_buf_2

* Comparator strobe
* buf_4 because the StrongARM's clock load is the largest and its edge
* sets the comparator's reset and regeneration start.
xcmp_clk cmp_clk sar_cmp_clk vdd vss sg13g2_buf_4

* Replica enable and done
xrep_en rep_en sar_rep_en vdd vss sg13g2_buf_1
xdone done sar_done vdd vss sg13g2_buf_2
.ends
