.subckt csa_amp vdda vss
XM1 L=1 W=2
.ends
