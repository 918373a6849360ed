.subckt csa vdda vss in out test vgf range range_b reset reset_b sink_gate load_gate casn casp
Xamplifier vdda vss in out sink_gate load_gate casn casp csa_amp
Xnetwork vdda vss in out test vgf range range_b reset reset_b csa_network
.ends csa
