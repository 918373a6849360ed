.subckt shaper vdda vss in out en en_b ib
Xnetwork vss in inp out sk_network
Xamplifier vdda vss inp out out ib en en_b ota_n
.ends shaper
