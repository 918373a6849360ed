.subckt wake_sequencer clk enable range power_good reset bypass ready range_applied vddd vss
* bridges with set edges; the digital side runs in Icarus
Ainputs [clk enable range power_good] [clk_d enable_d range_d power_good_d] sequencer_adc
Alogic [clk_d enable_d range_d power_good_d] [reset_d bypass_d ready_d range_d_out] sequencer_logic
Aoutputs [reset_d bypass_d ready_d range_d_out] [reset_a bypass_a ready_a range_a] sequencer_dac
.model sequencer_adc adc_bridge(in_low={vddd/2} in_high={vddd/2} rise_delay=100p fall_delay=100p)
.model sequencer_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/wake_sequencer.vvp"] delay=0
.model sequencer_dac dac_bridge(out_low=0 out_high={vddd} out_undef=0.9 t_rise=500p t_fall=500p)
* kit buffers drive the outputs, as the synthesised netlist's port buffers do
Xbuffer_reset reset_a vss vss vddd vddd reset sky130_fd_sc_hd__buf_2
Xbuffer_bypass bypass_a vss vss vddd vddd bypass sky130_fd_sc_hd__buf_2
Xbuffer_ready ready_a vss vss vddd vddd ready sky130_fd_sc_hd__buf_2
Xbuffer_range range_a vss vss vddd vddd range_applied sky130_fd_sc_hd__buf_2
.ends wake_sequencer
