cowrie-pulse linearity, nine charges to full scale, 120 fC range
.include spice/csa.spice
.include spice/pz.spice
.include spice/shaper.spice
.include spice/buffer.spice
.include spice/front_end.spice
.include benches/fixture.spice

.param range_select=0 t_inject=0.5u test_step=100m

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

* full scale from the test capacitance of this run
ac lin 1 10k 10k
let test_capacitance = abs(imag(i(vtest))) / (2 * pi * 10k)
let full_scale_step = 120e-15 / test_capacitance
set full_scale_step = "$&full_scale_step"
let inject_time = 0.5e-6
echo "inject_time = $&inject_time"

foreach point 1 2 3 4 5 6 7 8 9
  let step = $point / 9 * $full_scale_step
  alterparam test_step = $&step
  reset
  tran 1n 2u 0 5n
  meas tran charge integ i(vtest) from=0.45u to=1.5u
  let charge_fc = charge * 1e15
  echo "charge_fc_$point = $&charge_fc"
  let vdiff = v(outp) - v(outn)
  let vref_in = v(xchannel.vref_in)
  set table = inl_{$point}.txt
  wrdata $table vdiff vref_in
end
.endc
.end
