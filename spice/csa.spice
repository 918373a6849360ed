.subckt csa vdda vss in out test vgf range range_b reset reset_b bypass bypass_b ib
Xamplifier vdda vss in out ib bypass bypass_b reset reset_b csa_amp
Xnetwork vdda vss in out test vgf range range_b reset reset_b csa_network
.ends csa
