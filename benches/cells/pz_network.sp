cowrie-pulse pole-zero network alone, Cpz against C2
.param drive_input=1

* the virtual ground held at VREF_IN, Cpz driven from the CSA output and then C2
* from the PZ output, at 1 MHz where Mpz and R2 carry little
Vdda vdda 0 {vdd}
Vcsa_out csa_out 0 dc 0.83 ac {drive_input}
Vvg vg 0 dc 0.83
Vout out 0 dc 1.35 ac {1 - drive_input}
Vvgf vgf 0 dc 1.4
Vbypass bypass 0 0
Vbypass_b bypass_b 0 {vdd}
Vrange range 0 0
Vrange_b range_b 0 {vdd}
Vvref_in vref_in 0 dc 0.83
Ven_b en_b 0 0
Isink_diode 0 sink_diode 7.5u
Vsink_gate sink_gate 0 dc 0.75
Xcell 0 csa_out vg out vgf vdda bypass bypass_b range range_b vref_in en_b sink_diode sink_gate pz_network

.control
ac lin 1 1meg 1meg
let cpz = abs(imag(i(vvg))) / (2 * pi * 1meg)
alterparam drive_input = 0
reset
ac lin 1 1meg 1meg
let c2 = abs(imag(i(vvg))) / (2 * pi * 1meg)
let cpz_pf = ac1.cpz * 1e12
let c2_pf = c2 * 1e12
let pz_ratio = ac1.cpz / c2
echo "cpz_pf = $&cpz_pf"
echo "c2_pf = $&c2_pf"
echo "pz_ratio = $&pz_ratio"
.endc
.end
