current_design lane_logic

# clocks
# both 250 MHz clocks come from the analog blocks, and the 125 MHz word rate is an enable
# on each of them, not a clock, so constraining both at 4 ns covers it
set clk_period 4.0
create_clock -name clk_tx -period $clk_period [get_ports clk_tx_i]
create_clock -name clk_rx -period $clk_period [get_ports clk_rx_i]
set_clock_uncertainty -setup 0.1 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]
set_clock_transition 0.15 [all_clocks]
set_input_transition 0.15 [get_ports {clk_tx_i clk_rx_i}]

if { [info exists ::clock_tree_built] && $::clock_tree_built } {
  set_propagated_clock [all_clocks]
}

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set data_inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $data_inputs
set_load 0.01 [all_outputs]

# port delays count from the clock at the port, because the analog blocks clock their own
# flops from the same net that enters here, not from this block's tree

# tx_serializer takes tx_d_o[3:0] on the falling edge and tx_d_o[7:4] on the next rising
# edge, and its flops are given 0.3 ns of setup and 0.1 ns of hold
set tx_low [get_ports {tx_d_o[0] tx_d_o[1] tx_d_o[2] tx_d_o[3]}]
set tx_high [get_ports {tx_d_o[4] tx_d_o[5] tx_d_o[6] tx_d_o[7]}]
set_output_delay -clock clk_tx -clock_fall -max 0.3 $tx_low
set_output_delay -clock clk_tx -clock_fall -min -0.1 $tx_low
set_output_delay -clock clk_tx -max 0.3 $tx_high
set_output_delay -clock clk_tx -min -0.1 $tx_high

# rx_demux opens its word latches after the falling edge of clk_rx, and in its schematic
# bench q changes 2.77 ns after the rising edge at slow and 2.64 ns at fast, about 0.7 ns
# after the falling edge, so 1.0 ns leaves room for the wire and the crossed corners
set_input_delay -clock clk_rx -clock_fall -max 1.0 [get_ports {rx_q_i[*]}]
set_input_delay -clock clk_rx -clock_fall -min 0.5 [get_ports {rx_q_i[*]}]

# core side: mission words and the register bus
set_input_delay -clock clk_tx -max 1.0 [get_ports {tx_word_i[*]}]
set_input_delay -clock clk_tx -min 0.1 [get_ports {tx_word_i[*]}]
set register_inputs [get_ports {reg_we_i reg_addr_i[*] reg_wdata_i[*]}]
set_input_delay -clock clk_rx -max 1.0 $register_inputs
set_input_delay -clock clk_rx -min 0.1 $register_inputs
set core_outputs [get_ports {reg_rdata_o[*] rx_word_o[*] rx_valid_o}]
set_output_delay -clock clk_rx -max 1.0 $core_outputs
set_output_delay -clock clk_rx -min -0.1 $core_outputs

# levels into the analog blocks
# trims, delay code, corrector code, termination and driver enable hold for many words and
# no analog block clocks them, so each is only held to settle within one period of its launch
set levels [get_ports {trim_even_o[*] trim_odd_o[*] dly_th_o[*] duty_o[*] rx_term_en_o tx_en_o}]
set_max_delay -to $levels $clk_period

# crossings
# the clocks are asynchronous, but -allow_paths keeps every crossing under the one-period
# bound below, because the gray-coded mode bits must reach their synchroniser within one
# cycle of each other
# the crossings end at the synchronisers' first flops and at status bit 6 (receive clock
# stopped), which is read from a transmit flop on reg_rdata_o
set_clock_groups -asynchronous -allow_paths -group clk_tx -group clk_rx
set_max_delay -ignore_clock_latency -from [get_clocks clk_tx] -to [get_clocks clk_rx] $clk_period
set_max_delay -ignore_clock_latency -from [get_clocks clk_rx] -to [get_clocks clk_tx] $clk_period
set_false_path -hold -from [get_clocks clk_tx] -to [get_clocks clk_rx]
set_false_path -hold -from [get_clocks clk_rx] -to [get_clocks clk_tx]

# resets
# each reset asserts at once and releases through its domain's two-flop synchroniser, so
# the port to the synchroniser is bounded like a crossing, and recovery and removal are
# timed from the synchronised reset to every other flop
set resets [get_ports {rst_tx_ni rst_rx_ni}]
set_input_delay -clock clk_tx 0.0 [get_ports rst_tx_ni]
set_input_delay -clock clk_rx 0.0 [get_ports rst_rx_ni]
set_max_delay -ignore_clock_latency -from $resets $clk_period
set_false_path -hold -from $resets
