.subckt pz vdda vss csa_out out vref_in vgf bypass bypass_b ib ib_sh
Xnetwork vss csa_out vg out vgf ib_sh vdda bypass bypass_b pz_network
Xamplifier vdda vss vref_in vg out ib ota_p
.ends pz
