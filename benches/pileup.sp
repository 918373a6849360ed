cowrie-pulse pile-up, two full-scale pulses 1 us apart from the detector, 120 fC range
.include spice/csa.spice
.include spice/pz.spice
.include spice/shaper.spice
.include spice/buffer.spice
.include spice/front_end.spice
.include benches/fixture.spice

.param range_select=0 t_inject=0.5u test_step=0 t_second=1.5u

Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Venable enable 0 {vddd}
Vreset reset 0 0
Vbypass bypass 0 0
Vrange range 0 {range_select * vddd}
Xchannel in test outp outn iref enable reset bypass range vdda vddd 0 front_end

* detector charge, 120 fC in 10 ns per pulse, drawn out of the pad for electrons
Idetector pad 0 pwl(0 0 {t_inject} 0 {t_inject + 1n} 12u {t_inject + 10n} 12u {t_inject + 11n} 0
+ {t_second} 0 {t_second + 1n} 12u {t_second + 10n} 12u {t_second + 11n} 0)

.control
set wr_singlescale
set wr_vecnames
tran 1n 4u 0 5n
let inject_time = 0.5e-6
let second_time = 1.5e-6
echo "inject_time = $&inject_time"
echo "second_time = $&second_time"
let vdiff = v(outp) - v(outn)
let csa_out = v(xchannel.csa_out)
wrdata pileup.txt vdiff csa_out
.endc
.end
