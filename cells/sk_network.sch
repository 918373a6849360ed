v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 40 0 0 {name=p1 lab=vss}
C {devices/ipin.sym} -400 80 0 0 {name=p2 lab=in}
C {devices/iopin.sym} -400 120 0 0 {name=p3 lab=inp}
C {devices/iopin.sym} -400 160 0 0 {name=p4 lab=out}
C {sky130_fd_pr/res_generic_nd.sym} 0 0 0 0 {name=R1 W=1 L=79 model=res_generic_nd spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=in}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=mid}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=vss}
T {9.3 kOhm, low for noise} 40 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_nd.sym} 360 0 0 0 {name=R2 W=1 L=79 model=res_generic_nd spiceprefix=X mult=1}
C {devices/lab_pin.sym} 360 -30 0 0 {name=l4 lab=mid}
C {devices/lab_pin.sym} 360 30 0 0 {name=l5 lab=inp}
C {devices/lab_pin.sym} 340 0 0 0 {name=l6 lab=vss}
T {equal to R1} 400 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 0 0 0 {name=C1 model=cap_mim_m3_1 W=6.32 L=6.32 MF=69 spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l7 lab=mid}
C {devices/lab_pin.sym} 720 30 0 0 {name=l8 lab=out}
T {69 Cu, C1/C2 1.21 for Q 0.55} 760 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 0 0 0 {name=C2 model=cap_mim_m3_1 W=6.32 L=6.32 MF=57 spiceprefix=X}
C {devices/lab_pin.sym} 1080 -30 0 0 {name=l9 lab=inp}
C {devices/lab_pin.sym} 1080 30 0 0 {name=l10 lab=vss}
T {57 Cu, f0 3.4 MHz} 1120 -70 0 0 0.2 0.2 {}
