.subckt pz vdda vss csa_out out vref_in vgf bypass bypass_b range range_b en_b ib sink_diode sink_gate
Xnetwork vss csa_out vg out vgf vdda bypass bypass_b range range_b vref_in en_b sink_diode sink_gate pz_network
Xamplifier vdda vss vref_in vg out ib ota_p
.ends pz
