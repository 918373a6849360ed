.subckt front_end in test outp outn iref enable reset bypass range vdda vddd vss

* switch drivers
Xenable_b enable vss vss vddd vddd en_b sky130_fd_sc_hd__inv_2
Xenable en_b vss vss vddd vddd en sky130_fd_sc_hd__inv_2
Xreset_b reset vss vss vddd vddd reset_b sky130_fd_sc_hd__inv_2
Xreset reset_b vss vss vddd vddd reset_drive sky130_fd_sc_hd__inv_2
Xbypass_b bypass vss vss vddd vddd bypass_b sky130_fd_sc_hd__inv_2
Xbypass bypass_b vss vss vddd vddd bypass_drive sky130_fd_sc_hd__inv_2
Xrange_b range vss vss vddd vddd range_b sky130_fd_sc_hd__inv_2
Xrange range_b vss vss vddd vddd range_drive sky130_fd_sc_hd__inv_2

Xbias vdda vss iref en en_b reset_drive reset_b bypass_drive bypass_b vref_in vgf vbl
+ ib_pz ib_sh ib_sk ib_buf ib_ref csa_sink csa_load csa_casn csa_casp pz_sink_diode pz_sink_gate bias
Xcsa vdda vss in csa_out test vgf range_drive range_b reset_drive reset_b csa_sink csa_load csa_casn csa_casp csa
Xpz vdda vss csa_out pz_out vref_in vgf bypass_drive bypass_b range_drive range_b en_b ib_pz
+ pz_sink_diode pz_sink_gate pz
Xshaper vdda vss pz_out sk_out en en_b ib_sk shaper
Xbuffer vdda vss en en_b sk_out vbl outp outn ib_buf ib_ref buffer

.ends front_end
