cowrie-pulse charge amplifier alone, input capacitance
* The sink, cascodes and load are off, so the input quarters sit in triode with
* the fold node at vdda and the input sees their whole gate capacitance with the
* wiring on the input rail, whatever the corner. The input is driven at 100 kHz.
Vdda vdda 0 {vdd}
Vin in 0 dc {vdd - 0.97} ac 1
Vout out 0 dc {vdd - 0.97}
Vsink_gate sink_gate 0 0
Vcasn casn 0 0
Vload_gate load_gate 0 {vdd}
Vcasp casp 0 {vdd}
Xcell vdda 0 in out sink_gate load_gate casn casp csa_amp

.control
ac lin 1 100k 100k
let input_capacitance_pf = abs(imag(i(vin))) / (2 * pi * 100k) * 1e12
echo "input_capacitance_pf = $&input_capacitance_pf"
.endc
.end
