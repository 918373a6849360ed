* Each block of the channel on its own, with its own bias cell, its own switch
* drivers and the stages after it as its load, since the input impedance of the
* next stage depends on its own load at the shaping frequencies. The stages take
* the front end's instances line for line, so a change there must be made here too.

* switch drivers and bias
.subckt stage_bias vdda vddd vss iref range range_b range_drive enable reset bypass en en_b
+ reset_drive reset_b bypass_drive bypass_b vref_in vgf vbl
+ ib_pz ib_sh ib_sk ib_buf ib_ref csa_sink csa_load csa_casn csa_casp pz_sink_diode pz_sink_gate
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
.ends stage_bias

* bench reference mirror, as in the channel fixture
.subckt stage_reference iref
Vbench_supply bench_supply 0 {vdd}
Ibench_reference bench_gate 0 10u
Xbench_diode bench_gate bench_gate bench_supply bench_supply sky130_fd_pr__pfet_01v8 W=10 L=2 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32
Xbench_mirror iref bench_gate bench_supply bench_supply sky130_fd_pr__pfet_01v8 W=10 L=2 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32
.ends stage_reference

* every stage is awake with reset and bypass low, except the buffer's, which the wake run drives

* CSA with the detector and the test input, loaded by the PZ stage and those after it
.subckt stage_csa test csa_out range vdda vddd vss detector=10p
Xreference iref stage_reference
Xbias vdda vddd vss iref range range_b range_drive vddd vss vss en en_b
+ reset_drive reset_b bypass_drive bypass_b vref_in vgf vbl ib_pz ib_sh ib_sk ib_buf ib_ref csa_sink csa_load csa_casn csa_casp pz_sink_diode pz_sink_gate stage_bias
Cdetector pad vss {detector}
Rspark pad in 10
Xcsa vdda vss in csa_out test vgf range_drive range_b reset_drive reset_b csa_sink csa_load csa_casn csa_casp csa
Xpz vdda vss csa_out pz_out vref_in vgf bypass_drive bypass_b range_drive range_b en_b ib_pz
+ pz_sink_diode pz_sink_gate pz
Xshaper vdda vss pz_out sk_out en en_b ib_sk shaper
Xbuffer vdda vss en en_b sk_out vbl outp outn ib_buf ib_ref buffer
Cload_p outp vss 2p
Cload_n outn vss 2p
.ends stage_csa

* PZ stage driven at its input, loaded by the shaper and the buffer
.subckt stage_pz csa_out pz_out range vdda vddd vss
Xreference iref stage_reference
Xbias vdda vddd vss iref range range_b range_drive vddd vss vss en en_b
+ reset_drive reset_b bypass_drive bypass_b vref_in vgf vbl ib_pz ib_sh ib_sk ib_buf ib_ref csa_sink csa_load csa_casn csa_casp pz_sink_diode pz_sink_gate stage_bias
Xpz vdda vss csa_out pz_out vref_in vgf bypass_drive bypass_b range_drive range_b en_b ib_pz
+ pz_sink_diode pz_sink_gate pz
Xshaper vdda vss pz_out sk_out en en_b ib_sk shaper
Xbuffer vdda vss en en_b sk_out vbl outp outn ib_buf ib_ref buffer
Cload_p outp vss 2p
Cload_n outn vss 2p
.ends stage_pz

* shaper driven at its input, loaded by the buffer
.subckt stage_shaper pz_out sk_out vdda vddd vss
Xreference iref stage_reference
Xbias vdda vddd vss iref vss range_b range_drive vddd vss vss en en_b
+ reset_drive reset_b bypass_drive bypass_b vref_in vgf vbl ib_pz ib_sh ib_sk ib_buf ib_ref csa_sink csa_load csa_casn csa_casp pz_sink_diode pz_sink_gate stage_bias
Xshaper vdda vss pz_out sk_out en en_b ib_sk shaper
Xbuffer vdda vss en en_b sk_out vbl outp outn ib_buf ib_ref buffer
Cload_p outp vss 2p
Cload_n outn vss 2p
.ends stage_shaper

* buffer driven at its input, loaded by the output pins' 2 pF
.subckt stage_buffer sk_out outp outn enable reset bypass vdda vddd vss
Xreference iref stage_reference
Xbias vdda vddd vss iref vss range_b range_drive enable reset bypass en en_b
+ reset_drive reset_b bypass_drive bypass_b vref_in vgf vbl ib_pz ib_sh ib_sk ib_buf ib_ref csa_sink csa_load csa_casn csa_casp pz_sink_diode pz_sink_gate stage_bias
Xbuffer vdda vss en en_b sk_out vbl outp outn ib_buf ib_ref buffer
Cload_p outp vss 2p
Cload_n outn vss 2p
.ends stage_buffer
