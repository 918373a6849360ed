.subckt csa vdda vss in out test vgf range range_b reset reset_b sink_gate load_gate casn casp
Xamplifier vdda vss in out sink_gate load_gate casn casp csa_amp
Xnetwork vdda vss in out test vgf range range_b reset reset_b csa_network

* estimated wire loads of the input and output lines; the drawn csa_network carries its own
* parasitics in its extraction, so make core counts these twice
Cin_wire in vss 300f
Cout_wire out vss 200f
.ends csa
