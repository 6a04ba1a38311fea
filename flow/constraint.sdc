current_design pilqa_ctrl

# clocks
set ref_period [expr {1000.0 / 102.5}]

# the fastest oscillator point measured is 3.598 GHz (row tuning_high at ff, code 0 at VCTRL 0.40 V), so fb is
# timed as 4.0 GHz divided by 32, 11% above it
set fb_period 8.0

create_clock -name ref_clk -period $ref_period [get_ports ref_clk]
create_clock -name fb_clk -period $fb_period [get_ports fb_clk]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__clkinv_4 -pin Y [get_ports {ref_clk fb_clk}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs -no_clocks]
set_load 0.02 [all_outputs]

# the host drives the bus from its own ref registers and samples bus_rdata and the flags on the next ref edge,
# so each side of the boundary gets 40% of the period
set bus_inputs [get_ports {bus_addr[*] bus_wdata[*] bus_write bus_read}]
set_input_delay -max [expr {0.4 * $ref_period}] -clock ref_clk $bus_inputs
set_input_delay -min 0 -clock ref_clk $bus_inputs

# band, cp_en, hold and bias_en are static levels to the analog blocks and get the same budget as the bus
set_output_delay -max [expr {0.4 * $ref_period}] -clock ref_clk [all_outputs]
set_output_delay -min 0 -clock ref_clk [all_outputs]

# rst_n is released through a two-register synchroniser in each domain, so only its wire is bounded
set_input_delay 0 -clock ref_clk [get_ports rst_n]
set_max_delay -ignore_clock_latency -from [get_ports rst_n] $ref_period
set_false_path -hold -from [get_ports rst_n]

# crossings
# the gray count is read correctly only if its bits land within one fb period of each other, so every fb to
# ref path (the count, ref_lost into its synchroniser and ref_lost gating the outputs) is held to one fb period
set_max_delay -ignore_clock_latency -from [get_clocks fb_clk] -to [get_clocks ref_clk] $fb_period
set_false_path -hold -from [get_clocks fb_clk] -to [get_clocks ref_clk]

# the watchdog's ref count bit into its fb synchroniser
set_max_delay -ignore_clock_latency -from [get_clocks ref_clk] -to [get_clocks fb_clk] $ref_period
set_false_path -hold -from [get_clocks ref_clk] -to [get_clocks fb_clk]
