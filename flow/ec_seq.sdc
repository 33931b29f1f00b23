current_design ec_seq

# CLOCKS
# clk is the bench clock at 40 MHz.
set clk_period 25.0
create_clock -name clk -period $clk_period [get_ports clk]

# osc is the comparator's own test-mode oscillation. Its fastest half-period is 3.85 ns, from the
# tloop bench at the fast corner on the schematic (commit c7a2faa), a period of 7.7 ns. The extracted
# core and the tt and slow corners are slower, so 5 ns leaves a third in hand.
set osc_period 5.0
create_clock -name osc -period $osc_period [get_ports osc]

set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# DERATES
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# DRIVERS AND LOADS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# PORTS
set data_inputs [get_ports {start cal_start win_len[*] win_lo[*] win_hi[*]}]
set_input_delay -max [expr {0.25 * $clk_period}] -clock clk $data_inputs
set_input_delay -min 0.0 -clock clk $data_inputs
set_output_delay -max [expr {0.25 * $clk_period}] -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]

# The reset is asynchronous. Each domain releases it through a two-flop synchroniser, clk
# through its own and osc through the counter's clear. The path is bound to one osc period and
# has no hold check.
set_input_delay 0.0 -clock clk [get_ports rst_n]
set_max_delay $osc_period -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# CLOCK CROSSINGS
# clk and osc are asynchronous. Rather than clock groups, which would also cut the count bus,
# every crossing keeps a bound on its data path and loses its hold check.
# Into osc: the enable into its two-flop synchroniser, and the clear into the reset synchroniser.
set_max_delay $osc_period -ignore_clock_latency -from [get_clocks clk] -to [get_clocks osc]
set_false_path -hold -from [get_clocks clk] -to [get_clocks osc]

# Into clk: the returning enable into its synchroniser, and the count bus. The count stops on
# the osc edge that drops the enable, and the clk side compares it only two clk edges after the
# synchronised enable has come back low, so one clk period bounds the bus.
set_max_delay $clk_period -ignore_clock_latency -from [get_clocks osc] -to [get_clocks clk]
set_false_path -hold -from [get_clocks osc] -to [get_clocks clk]
