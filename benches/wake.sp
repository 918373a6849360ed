cowrie-pulse wake-up from sleep, sequencer in Icarus, against an awake reference channel
.include spice/csa.spice
.include spice/pz.spice
.include spice/shaper.spice
.include spice/buffer.spice
.include spice/front_end.spice
.include spice/wake_sequencer_cosim.spice

* one channel with its detector, reference mirror, test step and loads
.subckt bench_channel outp outn enable reset bypass range vdda vddd t_pulse=1 step=60m
Xchannel in test outp outn iref enable reset bypass range vdda vddd 0 front_end
Vbench_supply bench_supply 0 {vdd}
Ibench_reference bench_gate 0 10u
Xbench_diode bench_gate bench_gate bench_supply bench_supply sky130_fd_pr__pfet_01v8 W=10 L=2 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32
Xbench_mirror iref bench_gate bench_supply bench_supply sky130_fd_pr__pfet_01v8 W=10 L=2 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32
Cdetector pad 0 10p
Rspark pad in 10
Vtest test_source 0 pwl(0 1.2 {t_pulse} 1.2 {t_pulse + 5n} {1.2 - step})
Rtest test_source test 50
Cload_p outp 0 2p
Cload_n outn 0 2p
.ends bench_channel

Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vclock clock_source 0 pulse(0 {vddd} 0 2n 2n 18n 40n)
Rclock clock_source clk 50
Venable enable_source 0 pwl(0 0 1n 0 6n {vddd})
Renable enable_source enable 50
Vrange range 0 0

* Icarus runs one sequencer a process, so one power-on reset and sequencer wake
* every channel, as they would on a chip of several channels
Xpower_on_reset vddd 0 power_good power_on_reset
Xsequencer clk enable range power_good reset bypass ready range_applied vddd 0 wake_sequencer

Xbaseline baseline_p baseline_n enable reset bypass range_applied vdda vddd bench_channel t_pulse=100u
Xtrial1 trial1_p trial1_n enable reset bypass range_applied vdda vddd bench_channel t_pulse=1.6u
Xtrial2 trial2_p trial2_n enable reset bypass range_applied vdda vddd bench_channel t_pulse=2.0u
Xtrial3 trial3_p trial3_n enable reset bypass range_applied vdda vddd bench_channel t_pulse=2.5u
Xtrial4 trial4_p trial4_n enable reset bypass range_applied vdda vddd bench_channel t_pulse=3.2u
Xtrial5 trial5_p trial5_n enable reset bypass range_applied vdda vddd bench_channel t_pulse=4.4u

* the same channel held awake from t = 0, reset and bypass low
Xreference reference_p reference_n vddd 0 0 0 vdda vddd bench_channel t_pulse=7u

.control
set wr_singlescale
set wr_vecnames
tran 2n 10u 0 5n
echo "reference_inject_time = 7e-06"
echo "trial_time_1 = 1.6e-06"
echo "trial_time_2 = 2.0e-06"
echo "trial_time_3 = 2.5e-06"
echo "trial_time_4 = 3.2e-06"
echo "trial_time_5 = 4.4e-06"
meas tran release_time when v(reset)=0.9 fall=1
meas tran ready_time when v(ready)=0.9 rise=1
let baseline = v(baseline_p) - v(baseline_n)
let reference = v(reference_p) - v(reference_n)
let trial_1 = v(trial1_p) - v(trial1_n)
let trial_2 = v(trial2_p) - v(trial2_n)
let trial_3 = v(trial3_p) - v(trial3_n)
let trial_4 = v(trial4_p) - v(trial4_n)
let trial_5 = v(trial5_p) - v(trial5_n)
wrdata wake.txt baseline reference trial_1 trial_2 trial_3 trial_4 trial_5
let vgf = v(xbaseline.xchannel.vgf)
let vgf_reference = v(xreference.xchannel.vgf)
wrdata wake_vgf.txt vgf vgf_reference
.endc
.end
