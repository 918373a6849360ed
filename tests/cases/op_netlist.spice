* two-stage test netlist for the transistor lister
.subckt csa_amp vdda vss in out bias en
XM1 out in vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1
XM2 out bias vdda vdda sky130_fd_pr__pfet_01v8 L=1
+ W=4 nf=2
XM3 out en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
.ends
.subckt bias vdda vss bias
XM1 bias bias vdda vdda sky130_fd_pr__pfet_01v8 L=1 W=4 nf=2
.ends
.subckt top a b
Xamplifier vdda 0 a b bias en csa_amp
Xreference vdda 0 bias bias
Xinverter a 0 0 vdd vdd b sky130_fd_sc_hd__inv_2
.ends
