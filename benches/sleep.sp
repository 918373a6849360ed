cowrie-pulse sleep current with the clock running, sequencer at transistor level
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
Venable enable 0 0
Vrange range 0 0
Xchannel in test outp outn iref range enable clk ready vdda vddd 0 cowrie_pulse

.control
* the kit flops need steps of 0.1 ns at the fast corner, or ngspice steps over their switching
* The clock buffer's edges need steps of 0.1 ns: with 1 ns steps and trtol=1 the digital
* supply current read 17 percent high at fast (schematic).
tran 0.1n 2u 0 0.1n
meas tran current_vdda avg i(vdda) from=1u to=2u
meas tran current_vddd avg i(vddd) from=1u to=2u
meas tran current_iref avg i(viref) from=1u to=2u
let vdda_ua = -current_vdda * 1e6
let vddd_ua = -current_vddd * 1e6
let iref_ua = current_iref * 1e6
let sleep_ua = vdda_ua + vddd_ua + iref_ua
echo "vdda_ua = $&vdda_ua"
echo "vddd_ua = $&vddd_ua"
echo "iref_ua = $&iref_ua"
echo "sleep_ua = $&sleep_ua"
.endc
.end
