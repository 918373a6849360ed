cowrie-pulse awake power, sequencer as its synthesised netlist at transistor level
.include spice/csa.spice
.include spice/pz.spice
.include spice/shaper.spice
.include spice/buffer.spice
.include spice/front_end.spice
.include spice/cowrie_pulse.spice
.include build/synth/wake_sequencer.spice
.include benches/fixture.spice

.param t_inject=100u test_step=0

Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vclock clock_source 0 pulse(0 {vddd} 0 2n 2n 18n 40n)
Rclock clock_source clk 50
Venable enable_source 0 pwl(0 0 100n 0 105n {vddd})
Renable enable_source enable 50
Vrange range 0 0
Xchannel in test outp outn iref range enable clk ready vdda vddd 0 cowrie_pulse

.control
* the kit flops need steps of 0.1 ns at the fast corner, or ngspice steps over their switching
* With trtol=1 ngspice bounds its steps by the truncation error of the kit flops' edges,
* so a 1 ns step keeps awake_mw within 0.05 percent of a 0.1 ns run at fast (extracted core).
option trtol=1
tran 1n 4u 0 1n
meas tran ready_time when v(ready)=0.9 rise=1
meas tran current_vdda avg i(vdda) from=3u to=4u
meas tran current_vddd avg i(vddd) from=3u to=4u
meas tran current_iref avg i(viref) from=3u to=4u
meas tran voltage_vdda avg v(vdda) from=3u to=4u
meas tran voltage_vddd avg v(vddd) from=3u to=4u
meas tran voltage_bench avg v(bench_supply) from=3u to=4u
let vdda_ma = -current_vdda * 1e3
let vddd_ma = -current_vddd * 1e3
let iref_ua = current_iref * 1e6
let awake_mw = 1e3 * (-current_vdda * voltage_vdda - current_vddd * voltage_vddd + current_iref * voltage_bench)
echo "vdda_ma = $&vdda_ma"
echo "vddd_ma = $&vddd_ma"
echo "iref_ua = $&iref_ua"
echo "awake_mw = $&awake_mw"
.endc
.end
