.subckt shaper vdda vss in out ib
Xnetwork vss in inp out sk_network
Xamplifier vdda vss inp out out ib ota_n
.ends shaper
