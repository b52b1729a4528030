# SAR calibration logic, 20 MHz
current_design sar

set clk_period 50.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5% on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
# Every output drives one kit buffer in sar_io (2 to 3.5 fF) over a short wire.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Port budgets
# Before the tree this is plain -clock clk. Once it is built, the budgets count from the
# registers' mean clock arrival, so the tree's latency is not charged to the ports.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# cmp is read one cycle after our own cmp_clk edge. We leave the comparator 40% of the
# period from that edge to resolve a small input, and it can change right after the edge.
set_input_delay {*}$outside -max [expr {0.4 * $clk_period}] [get_ports cmp]
set_input_delay {*}$outside -min 0.0 [get_ports cmp]

set analog_outputs [get_ports {code[*] cmp_clk rep_en done}]
set_output_delay {*}$outside -max [expr {0.2 * $clk_period}] $analog_outputs
set_output_delay {*}$outside -min 0.0 $analog_outputs

# en reaches only the synchroniser's clears, asynchronously to clk. We bound it to one
# period rather than cut it, and leave hold unchecked because its release is resynchronised.
set_max_delay -ignore_clock_latency $clk_period -from [get_ports en]
set_false_path -hold -from [get_ports en]
