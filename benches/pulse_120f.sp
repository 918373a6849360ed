cowrie-pulse full-scale pulse, 120 fC range
.include spice/csa.spice
.include spice/pz.spice
.include spice/shaper.spice
.include spice/buffer.spice
.include spice/front_end.spice
.include benches/fixture.spice

.param range_select=0 t_inject=0.5u test_step=100m full_scale_share=1
.csparam full_scale_share = {full_scale_share}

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

* the charge from the test capacitance of this run, full scale unless a row sets a share
ac lin 1 10k 10k
let test_capacitance = abs(imag(i(vtest))) / (2 * pi * 10k)
let step = full_scale_share * 120e-15 / test_capacitance
alterparam test_step = $&step
reset

tran 1n 11u 0 5n
meas tran charge integ i(vtest) from=0.45u to=1.5u
let charge_fc = charge * 1e15
let inject_time = 0.5e-6
echo "inject_time = $&inject_time"
echo "charge_fc = $&charge_fc"
let vdiff = v(outp) - v(outn)
let vref_in = v(xchannel.vref_in)
let csa_out = v(xchannel.csa_out)
let pz_out = v(xchannel.pz_out)
let sk_out = v(xchannel.sk_out)
let vgf = v(xchannel.vgf)
wrdata pulse.txt vdiff vref_in csa_out pz_out sk_out vgf
.endc
.end
