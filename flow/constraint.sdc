# timing constraints of the wake-up sequencer, read by the stock flow
# (flow/config.mk) and again by flow/report_timing.tcl on the routed block

current_design bindr_seq

# the 10 MHz clock from the core
set clk_period 100
set clk_io_pct 0.2
create_clock -name clk -period $clk_period [get_ports CLK]
# jitter and skew that the tree may not show: 0.2 ns against setup, 0.05 ns
# against hold, where the flow's own 0.1 ns margin comes on top
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# every input but the clock: EN, and any other that the RTL adds. EN clears
# every register at once and is asynchronous to CLK; its rise is passed on
# through a two-stage synchroniser, so the input delay only bounds the
# recovery and removal of the clear at 20 % of the period
set inputs [all_inputs -no_clocks]
set_input_delay [expr {$clk_period * $clk_io_pct}] -clock clk $inputs
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports CLK]

# EN_BIAS, EN_OTA, RELEASE and PG drive the level shifters to VIN
set_output_delay [expr {$clk_period * $clk_io_pct}] -clock clk [all_outputs]
set_load 0.01 [all_outputs]

# Liberty's fanout limit
set_max_fanout 8 [current_design]

# 5 % on every cell and net delay, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05
