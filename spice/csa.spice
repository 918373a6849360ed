.subckt csa vdda vss in out test vgf range range_b reset reset_b bypass ib
Xamplifier vdda vss in out ib bypass csa_amp
Xnetwork vdda vss in out test vgf range range_b reset reset_b csa_network
.ends csa
