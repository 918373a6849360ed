cowrie-pulse wake-up from sleep, sequencer in Icarus, against an awake reference channel
.include spice/csa.spice
.include spice/pz.spice
.include spice/shaper.spice
.include spice/buffer.spice
.include spice/front_end.spice
.include spice/cowrie_pulse.spice
.include spice/wake_sequencer_cosim.spice

* one waking channel with its detector, reference mirror, test step and loads
.subckt waking_channel outp outn clk enable vdda vddd t_pulse=1 step=60m
Xchannel in test outp outn iref range enable clk ready vdda vddd 0 cowrie_pulse
Vrange range 0 0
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
.ends waking_channel

* the same channel held awake from t = 0, reset and bypass low
.subckt awake_channel outp outn vdda vddd t_pulse=1 step=60m
Xchannel in test outp outn iref vddd 0 0 0 vdda vddd 0 front_end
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
.ends awake_channel

Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vclock clock_source 0 pulse(0 {vddd} 0 2n 2n 18n 40n)
Rclock clock_source clk 50
Venable enable_source 0 pwl(0 0 1n 0 6n {vddd})
Renable enable_source enable 50

Xbaseline baseline_p baseline_n clk enable vdda vddd waking_channel t_pulse=100u
Xtrial1 trial1_p trial1_n clk enable vdda vddd waking_channel t_pulse=1.6u
Xtrial2 trial2_p trial2_n clk enable vdda vddd waking_channel t_pulse=2.0u
Xtrial3 trial3_p trial3_n clk enable vdda vddd waking_channel t_pulse=2.5u
Xtrial4 trial4_p trial4_n clk enable vdda vddd waking_channel t_pulse=3.2u
Xtrial5 trial5_p trial5_n clk enable vdda vddd waking_channel t_pulse=4.4u
Xreference reference_p reference_n vdda vddd awake_channel t_pulse=7u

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
meas tran release_time when v(xbaseline.xchannel.reset)=0.9 fall=1
meas tran ready_time when v(xbaseline.ready)=0.9 rise=1
let baseline = v(baseline_p) - v(baseline_n)
let reference = v(reference_p) - v(reference_n)
let trial_1 = v(trial1_p) - v(trial1_n)
let trial_2 = v(trial2_p) - v(trial2_n)
let trial_3 = v(trial3_p) - v(trial3_n)
let trial_4 = v(trial4_p) - v(trial4_n)
let trial_5 = v(trial5_p) - v(trial5_n)
wrdata wake.txt baseline reference trial_1 trial_2 trial_3 trial_4 trial_5
let vgf = v(xbaseline.xchannel.xfront_end.vgf)
let vgf_reference = v(xreference.xchannel.vgf)
wrdata wake_vgf.txt vgf vgf_reference
.endc
.end
