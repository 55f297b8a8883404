current_design edesense_seq

# CLOCK
set clk_period 20.0
set clk_io_pct 0.2
create_clock -name clk -period $clk_period [get_ports clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
# RST_N and PD release every register while the gated clock is stopped; only the sync flop and
# the power flop see the release on the free-running clock, and they are the synchroniser.
set_false_path -from [get_ports {rst_n pd}]
# IOK is asynchronous to clk and enters through the iok_seen synchroniser flop; MR is taken on the
# edge where EN rises and held (a static pin, sampled once a read).
set_false_path -from [get_ports {iok mr[*]}]
set_input_delay [expr {$clk_period * $clk_io_pct}] -clock clk [get_ports {qr[*]}]
set_output_delay [expr {$clk_period * $clk_io_pct}] -clock clk [all_outputs]
