cowrie-pulse power-up with enable high, sequencer at transistor level
.include spice/csa.spice
.include spice/pz.spice
.include spice/shaper.spice
.include spice/buffer.spice
.include spice/front_end.spice
.include spice/cowrie_pulse.spice
.include build/synth/wake_sequencer.spice
.include benches/fixture.spice

.param t_inject=100u test_step=0 ramp=5u finished_state=0 t_force=4u

* both supplies ramp from zero, enable follows vddd
Vdda vdda 0 pwl(0 0 {ramp} {vdd})
Vddd vddd 0 pwl(0 0 {ramp} {vddd})
Vclock clock_source 0 pulse(0 {vddd} 0 2n 2n 18n 40n)
Rclock clock_source clock_gated 50
Xclock_buffer clock_gated 0 0 vddd vddd clk sky130_fd_sc_hd__buf_2
Xenable_tie 0 0 vddd vddd enable_high enable_low sky130_fd_sc_hd__conb_1
Renable enable_high enable 50
Vrange range 0 0
Xchannel in test outp outn iref range enable clk ready vdda vddd 0 cowrie_pulse

* With finished_state = 1 the sequencer's flops are held in the finished state
* (counter at 48, reset and bypass released, ready high) while the supplies ramp,
* and let go at t_force, before the power-on reset releases. The switches reach
* the slave latch of each kit flop by its flattened node name.
Vforce force_control 0 pwl(0 {finished_state} {t_force} {finished_state} {t_force + 1n} 0)
.model force_switch sw(vt=0.5 vh=0 ron=1k roff=1e12)
.subckt force_flop_high latch latch_b vddd vss control
Slatch latch vddd control 0 force_switch
Slatch_b latch_b vss control 0 force_switch
.ends force_flop_high
.subckt force_flop_low latch latch_b vddd vss control
Slatch latch vss control 0 force_switch
Slatch_b latch_b vddd control 0 force_switch
.ends force_flop_low
Xforce_count_0 xchannel.xsequencer.xflop_count_0.a_1108_47# xchannel.xsequencer.xflop_count_0.a_1283_21# vddd 0 force_control force_flop_low
Xforce_count_1 xchannel.xsequencer.xflop_count_1.a_1108_47# xchannel.xsequencer.xflop_count_1.a_1283_21# vddd 0 force_control force_flop_low
Xforce_count_2 xchannel.xsequencer.xflop_count_2.a_1108_47# xchannel.xsequencer.xflop_count_2.a_1283_21# vddd 0 force_control force_flop_low
Xforce_count_3 xchannel.xsequencer.xflop_count_3.a_1108_47# xchannel.xsequencer.xflop_count_3.a_1283_21# vddd 0 force_control force_flop_low
Xforce_count_4 xchannel.xsequencer.xflop_count_4.a_1108_47# xchannel.xsequencer.xflop_count_4.a_1283_21# vddd 0 force_control force_flop_high
Xforce_count_5 xchannel.xsequencer.xflop_count_5.a_1108_47# xchannel.xsequencer.xflop_count_5.a_1283_21# vddd 0 force_control force_flop_high
Xforce_range xchannel.xsequencer.xflop_range_applied_internal.a_1108_47# xchannel.xsequencer.xflop_range_applied_internal.a_1283_21# vddd 0 force_control force_flop_low
Xforce_release xchannel.xsequencer.xflop_release_q.a_1108_47# xchannel.xsequencer.xflop_release_q.a_1283_21# vddd 0 force_control force_flop_high
Xforce_bypass xchannel.xsequencer.xflop_bypass_open_q.a_1108_47# xchannel.xsequencer.xflop_bypass_open_q.a_1283_21# vddd 0 force_control force_flop_high
Xforce_ready xchannel.xsequencer.xflop_ready_internal.a_1108_47# xchannel.xsequencer.xflop_ready_internal.a_1283_21# vddd 0 force_control force_flop_high
Xforce_enable_0 xchannel.xsequencer.xflop_enable_sync_0.a_1108_47# xchannel.xsequencer.xflop_enable_sync_0.a_1283_21# vddd 0 force_control force_flop_high
Xforce_enable_1 xchannel.xsequencer.xflop_enable_sync_1.a_1108_47# xchannel.xsequencer.xflop_enable_sync_1.a_1283_21# vddd 0 force_control force_flop_high

* reference channel powered and awake from t = 0
Vreference_supply reference_vdda 0 {vdd}
Vreference_digital reference_vddd 0 {vddd}
Xreference reference_in reference_test reference_outp reference_outn iref_ref reference_vddd 0 0 0
+ reference_vdda reference_vddd 0 front_end
Xreference_diode reference_gate reference_gate bench_supply bench_supply sky130_fd_pr__pfet_01v8 W=10 L=2 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32
Xreference_mirror iref_ref reference_gate bench_supply bench_supply sky130_fd_pr__pfet_01v8 W=10 L=2 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32
Ireference_current reference_gate 0 10u
Creference_detector reference_pad 0 10p
Rreference_spark reference_pad reference_in 10
Rreference_test reference_test 0 50
Creference_p reference_outp 0 2p
Creference_n reference_outn 0 2p

.csparam finished_state={finished_state}

.control
set wr_singlescale
set wr_vecnames
* the sparse KLU solver takes a fifth off the run at fast
option klu
* the kit flops need steps of 0.1 ns at the fast corner, or ngspice steps over their switching
* the forced-state run stops once the hold has run, to stay within the time-out
* The plain run ends 6 us after the supply reaches 90 percent. A channel that has not
* settled by then fails the row, which is stricter than its 10 us limit and keeps the
* run within the time-out.
if finished_state > 0.5
  tran 0.1n 7.6u 0 0.1n
  echo "forced_state_run = 1"
else
  tran 0.1n 10.5u 0 0.1n
  echo "forced_state_run = 0"
end
meas tran supply_final find v(vdda) at=7u
let supply_90 = 0.9 * supply_final
meas tran supply_90_time when v(vdda)=$&supply_90 rise=1
echo "supply_90_time = $&supply_90_time"
meas tran release_time when v(xchannel.reset)=0.9 fall=1
meas tran ready_time when v(ready)=0.9 rise=1
meas tran power_good_time when v(xchannel.power_good)=0.9 rise=1
let hold_after_power_good_us = (release_time - power_good_time) * 1e6
echo "hold_after_power_good_us = $&hold_after_power_good_us"
if finished_state < 0.5
  let outp_error = v(outp) - v(reference_outp)
  let outn_error = v(outn) - v(reference_outn)
  wrdata startup.txt outp_error outn_error
end
.endc
.end
