cowrie-pulse noise, 120 fC range, 10 pF detector behind 10 ohm
.include spice/csa.spice
.include spice/pz.spice
.include spice/shaper.spice
.include spice/buffer.spice
.include spice/front_end.spice
.include benches/fixture.spice

.param range_select=0 t_inject=0.5u test_step=60m

* the noise analysis's own operating point fails to converge at the slow corner with
* the default 1e-12 S across junctions; 1e-11 S is still 10^4 times below Mf
.options gmin=1e-11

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

* output noise spectrum with each device's share
noise v(outp, outn) vtest dec 20 100 1g 1
setplot noise1
wrdata spectrum.txt onoise_spectrum
setplot noise2
print all > noise_contributions.txt

ac lin 1 10k 10k
let test_capacitance = abs(imag(i(vtest))) / (2 * pi * 10k)

* gain from a 60 fC pulse of measured charge
let step = 60e-15 / test_capacitance
alterparam test_step = $&step
reset
tran 1n 2.5u 0 5n
meas tran charge integ i(vtest) from=0.45u to=1.5u
let charge_fc = charge * 1e15
let inject_time = 0.5e-6
echo "inject_time = $&inject_time"
echo "charge_fc = $&charge_fc"
let vdiff = v(outp) - v(outn)
wrdata pulse.txt vdiff
.endc
.end
