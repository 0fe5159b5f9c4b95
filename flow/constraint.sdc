# ragexc_ctrl: 10 MHz clock, asynchronous pins, switch-gate loads

current_design ragexc_ctrl

set period 100.0
create_clock -name clk -period $period [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]

# derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drive and loads
# The outputs drive the gates of the test path's transmission gates (about 20 fF each
# at most), and the wiring to them is long, so every output carries 50 fF.
set inputs [get_ports {RST_N TEST_I TEST_O}]
set outputs [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [concat [get_ports CLK] $inputs]
set_load 0.05 $outputs
set_max_transition 1.5 [current_design]
set_max_fanout 10 [current_design]

# asynchronous test pins
# TEST_I and TEST_O only reach the first stage of their synchronisers. Their setup is held
# to a tenth of the period, so that the wire to the first flop stays short, and hold is
# not checked because the pins change at any time.
set_input_delay 0 -clock clk [get_ports {TEST_I TEST_O}]
set_max_delay 10 -ignore_clock_latency -from [get_ports {TEST_I TEST_O}]
set_false_path -hold -from [get_ports {TEST_I TEST_O}]

# reset
# RST_N clears every register at once, so its assertion needs no timing. Its release is
# timed for recovery and removal as if it came from outside between 10 and 60 ns after a
# rising clock edge (the benches release it 51 ns after one). A release at any other time
# can leave the registers split across two clocks, which the system must avoid.
set_input_delay -max 60 -clock clk [get_ports RST_N]
set_input_delay -min 10 -clock clk [get_ports RST_N]

# outputs
# The analog path needs its switch gates settled well within a clock, so outputs are given
# half a period after the clock edge.
set_output_delay -max [expr {$period / 2}] -clock clk $outputs
set_output_delay -min 0 -clock clk $outputs
