cowrie-pulse channel, 60 fC in the 120 fC range, awake from t = 0
.include spice/csa.spice
.include spice/pz.spice
.include spice/shaper.spice
.include spice/buffer.spice
.include spice/front_end.spice
.include benches/fixture.spice

.param range_select=0 t_inject=0.5u test_step=60m

Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Venable enable 0 {vddd}
Vreset reset 0 0
Vbypass bypass 0 0
Vrange range 0 {range_select * vddd}
Xchannel in test outp outn iref enable reset bypass range vdda vddd 0 front_end

.control
set wr_singlescale
set wr_vecnames

* test capacitance at 10 kHz, where the input is a virtual ground
ac lin 1 10k 10k
let test_capacitance = abs(imag(i(vtest))) / (2 * pi * 10k)
let step = 60e-15 / test_capacitance
alterparam test_step = $&step
reset

tran 1n 2.5u 0 5n
meas tran charge integ i(vtest) from=0.45u to=1.5u

* current through the iref pin, awake, before the injection
meas tran iref_current avg i(viref) from=0.25u to=0.45u
let iref_ua = iref_current * 1e6
echo "iref_ua = $&iref_ua"
* output common mode, awake and idle
let common_mode = (v(outp) + v(outn)) / 2
meas tran output_common_mode avg common_mode from=0.25u to=0.45u
echo "output_common_mode_v = $&output_common_mode"
let charge_fc = charge * 1e15
let inject_time = 0.5e-6
echo "inject_time = $&inject_time"
echo "charge_fc = $&charge_fc"
let vdiff = v(outp) - v(outn)
wrdata channel.txt vdiff
.endc
.end
