cowrie-pulse feedback network alone, feedback capacitance in each range
.param range_select=0

* ports held at their idle levels, the input driven at 1 MHz where Mf is open
Vdda vdda 0 {vdd}
Vin in 0 dc 0.83 ac 1
Vout out 0 dc 0.83
Vtest test 0 dc 1.2
Vvgf vgf 0 dc 1.4
Vrange range 0 {range_select * vdd}
Vrange_b range_b 0 {(1 - range_select) * vdd}
Vreset reset 0 0
Vreset_b reset_b 0 {vdd}
Xcell vdda 0 in out test vgf range range_b reset reset_b csa_network

.control
ac lin 1 1meg 1meg
let cf_120f = abs(imag(i(vout))) / (2 * pi * 1meg)
alterparam range_select = 1
reset
ac lin 1 1meg 1meg
let cf_1p = abs(imag(i(vout))) / (2 * pi * 1meg)
let cf_120f_pf = ac1.cf_120f * 1e12
let cf_1p_pf = cf_1p * 1e12
let feedback_ratio = cf_1p / ac1.cf_120f
echo "cf_120f_pf = $&cf_120f_pf"
echo "cf_1p_pf = $&cf_1p_pf"
echo "feedback_ratio = $&feedback_ratio"
.endc
.end
