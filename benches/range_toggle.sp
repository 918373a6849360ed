cowrie-pulse range change while awake, sequencer in Icarus, against awake reference channels
.include spice/csa.spice
.include spice/pz.spice
.include spice/shaper.spice
.include spice/buffer.spice
.include spice/front_end.spice
.include spice/wake_sequencer_cosim.spice

* one channel with its detector, reference mirror, loads and two 60 fC steps
.subckt bench_channel outp outn enable reset bypass range vdda vddd t_first=1 t_second=2 step=60m
Xchannel in test outp outn iref enable reset bypass range vdda vddd 0 front_end
Vbench_supply bench_supply 0 {vdd}
Ibench_reference bench_gate 0 10u
Xbench_diode bench_gate bench_gate bench_supply bench_supply sky130_fd_pr__pfet_01v8 W=10 L=2 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32
Xbench_mirror iref bench_gate bench_supply bench_supply sky130_fd_pr__pfet_01v8 W=10 L=2 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32
Cdetector pad 0 10p
Rspark pad in 10
Vtest test_source 0 pwl(0 1.2 {t_first} 1.2 {t_first + 5n} {1.2 - step} {t_second} {1.2 - step} {t_second + 5n} {1.2 - 2 * step})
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

* range to 1 pC once the channel is ready, and back to 120 fC
Vrange range_source 0 pwl(0 0 2.6u 0 2.605u {vddd} 7.0u {vddd} 7.005u 0)
Rrange range_source range 50

Xpower_on_reset vddd 0 power_good power_on_reset
Xsequencer clk enable range power_good reset bypass ready range_applied vddd 0 wake_sequencer

Xtoggle toggle_p toggle_n enable reset bypass range_applied vdda vddd bench_channel t_first=6.0u t_second=10.4u

* channels held awake from t = 0 in each range, reset and bypass low
Xreference_1p reference_1p_p reference_1p_n vddd 0 0 vddd vdda vddd bench_channel t_first=6.0u t_second=100u
Xreference_120f reference_120f_p reference_120f_n vddd 0 0 0 vdda vddd bench_channel t_first=10.4u t_second=100u

.control
set wr_singlescale
set wr_vecnames
tran 2n 11u 0 5n
echo "change_time_1 = 2.6e-06"
echo "change_time_2 = 7.0e-06"
echo "pulse_time_1 = 6.0e-06"
echo "pulse_time_2 = 10.4e-06"
let toggle = v(toggle_p) - v(toggle_n)
let reference_1 = v(reference_1p_p) - v(reference_1p_n)
let reference_2 = v(reference_120f_p) - v(reference_120f_n)
let vgf = v(xtoggle.xchannel.vgf)
let reset_line = v(reset)
let ready_line = v(ready)
wrdata range_toggle.txt toggle reference_1 reference_2 reset_line ready_line vgf
.endc
.end
