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
Vdda vdda 0 dc {vdd} pwl(0 0 {ramp} {vdd})
Vddd vddd 0 dc {vddd} pwl(0 0 {ramp} {vddd})
* The clock's corners every 0.2 ns from 0.6 ns to 4 ns after the start of each
* edge are breakpoints, which hold the step short while the kit flops switch.
Vclock clock_source 0 pwl(
+ 0 0 0.6n {0.3*vddd} 0.8n {0.4*vddd} 1n {0.5*vddd} 1.2n {0.6*vddd} 1.4n {0.7*vddd} 1.6n {0.8*vddd} 1.8n {0.9*vddd} 2n {vddd} 2.2n {vddd}
+ 2.4n {vddd} 2.6n {vddd} 2.8n {vddd} 3n {vddd} 3.2n {vddd} 3.4n {vddd} 3.6n {vddd} 3.8n {vddd} 4n {vddd} 20n {vddd}
+ 20.6n {0.7*vddd} 20.8n {0.6*vddd} 21n {0.5*vddd} 21.2n {0.4*vddd} 21.4n {0.3*vddd} 21.6n {0.2*vddd} 21.8n {0.1*vddd} 22n 0 22.2n 0 22.4n 0
+ 22.6n 0 22.8n 0 23n 0 23.2n 0 23.4n 0 23.6n 0 23.8n 0 24n 0 40n 0
+ ) r=0
Rclock clock_source clock_gated 50
Xclock_buffer clock_gated 0 0 vddd vddd clk sky130_fd_sc_hd__buf_2
Xenable_tie 0 0 vddd vddd enable_high enable_low sky130_fd_sc_hd__conb_1
Renable enable_high enable 50
Vrange range 0 0
Xchannel in test outp outn iref range enable clk ready vdda vddd 0 cowrie_pulse

* With finished_state = 1 the sequencer's flops are held in the finished state
* (counter at 60, reset and bypass released, ready high) while the supplies ramp,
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
Xforce_count_2 xchannel.xsequencer.xflop_count_2.a_1108_47# xchannel.xsequencer.xflop_count_2.a_1283_21# vddd 0 force_control force_flop_high
Xforce_count_3 xchannel.xsequencer.xflop_count_3.a_1108_47# xchannel.xsequencer.xflop_count_3.a_1283_21# vddd 0 force_control force_flop_high
Xforce_count_4 xchannel.xsequencer.xflop_count_4.a_1108_47# xchannel.xsequencer.xflop_count_4.a_1283_21# vddd 0 force_control force_flop_high
Xforce_count_5 xchannel.xsequencer.xflop_count_5.a_1108_47# xchannel.xsequencer.xflop_count_5.a_1283_21# vddd 0 force_control force_flop_high
Xforce_range xchannel.xsequencer.xflop_range_applied_internal.a_1108_47# xchannel.xsequencer.xflop_range_applied_internal.a_1283_21# vddd 0 force_control force_flop_low
Xforce_release xchannel.xsequencer.xflop_release_q.a_1108_47# xchannel.xsequencer.xflop_release_q.a_1283_21# vddd 0 force_control force_flop_high
Xforce_bypass xchannel.xsequencer.xflop_bypass_open_q.a_1108_47# xchannel.xsequencer.xflop_bypass_open_q.a_1283_21# vddd 0 force_control force_flop_high
Xforce_ready xchannel.xsequencer.xflop_ready_internal.a_1108_47# xchannel.xsequencer.xflop_ready_internal.a_1283_21# vddd 0 force_control force_flop_high
Xforce_enable_0 xchannel.xsequencer.xflop_enable_sync_0.a_1108_47# xchannel.xsequencer.xflop_enable_sync_0.a_1283_21# vddd 0 force_control force_flop_high
Xforce_enable_1 xchannel.xsequencer.xflop_enable_sync_1.a_1108_47# xchannel.xsequencer.xflop_enable_sync_1.a_1283_21# vddd 0 force_control force_flop_high

* The awake levels come from an operating point at full supply with the reset,
* bypass and range lines tied low, whatever state the sequencer's flops take.
* Only that operating point sees the dc values, and the switches are open in the
* transient.
Vawake awake_control 0 dc 1 pwl(0 0 1 0)
.model awake_switch sw(vt=0.5 vh=0 ron=1 roff=1e12)
Sawake_reset xchannel.reset 0 awake_control 0 awake_switch
Sawake_bypass xchannel.bypass 0 awake_control 0 awake_switch
Sawake_range xchannel.range_applied 0 awake_control 0 awake_switch

.csparam finished_state={finished_state}

.control
set wr_singlescale
set wr_vecnames
save vdda outp outn ready xchannel.reset xchannel.power_good
* the sparse KLU solver takes a fifth off the run at fast
option klu
* awake levels
op
let awake_outp_v = v(outp)
let awake_outn_v = v(outn)
echo "awake_outp_v = $&awake_outp_v"
echo "awake_outn_v = $&awake_outn_v"
* The clock's breakpoints give the kit flops the steps of 0.1 ns they need at
* the fast corner. A maximum step of 1 ns put the power-on reset release 1.3 ns
* early at slow, ahead of a clock edge that it follows at 0.1 ns, and 0.5 ns
* keeps it within 0.3 ns. The record ends 5.5 us after the ramp. A channel that
* has not settled by then fails the row, which is stricter than its 10 us limit.
if finished_state > 0.5
  * the forced-state run ends at the CSA reset release after the power-on reset
  stop when v(xchannel.reset) lt 0.9 when v(xchannel.power_good) gt 0.9
  tran 0.1n 10.5u 0 0.5n
  echo "forced_state_run = 1"
else
  tran 0.1n 10.5u 0 0.5n
  echo "forced_state_run = 0"
  meas tran supply_final find v(vdda) at=7u
  let supply_90 = 0.9 * supply_final
  meas tran supply_90_time when v(vdda)=$&supply_90 rise=1
  echo "supply_90_time = $&supply_90_time"
  meas tran ready_time when v(ready)=0.9 rise=1
  wrdata startup.txt outp outn
end
meas tran release_time when v(xchannel.reset)=0.9 fall=1
meas tran power_good_time when v(xchannel.power_good)=0.9 rise=1
let hold_after_power_good_us = (release_time - power_good_time) * 1e6
echo "hold_after_power_good_us = $&hold_after_power_good_us"
.endc
.end
