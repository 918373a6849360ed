create_clock -name clk -period 40 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]
set_input_transition 0.2 [all_inputs]

# enable and range are asynchronous to clk and enter only through the two-flop
# synchronisers, so no input delay would describe them
set_false_path -from [get_ports {enable range}]

# power_good, and enable through the same gate, clear every flop at once. The
# release is asynchronous too: the synchronisers take it like data, and the
# counter flops see no clock edge near it, since their clock gate stays shut
# until enable has passed both synchroniser stages.
set_false_path -from [get_ports power_good]

# ready is sampled on clk by the front-end chip, and reset, bypass and range_applied
# drive the channel's switches; half a cycle is left to each of them outside the block
set_output_delay -max 20 -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]
set_load 0.02 [all_outputs]
