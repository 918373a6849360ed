v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 40 0 0 {name=p1 lab=vss}
C {devices/ipin.sym} -400 80 0 0 {name=p2 lab=csa_out}
C {devices/iopin.sym} -400 120 0 0 {name=p3 lab=vg}
C {devices/iopin.sym} -400 160 0 0 {name=p4 lab=out}
C {devices/ipin.sym} -400 200 0 0 {name=p5 lab=vgf}
C {devices/ipin.sym} -400 240 0 0 {name=p6 lab=ib_sh}
C {devices/iopin.sym} -400 280 0 0 {name=p7 lab=vdda}
C {devices/ipin.sym} -400 320 0 0 {name=p8 lab=bypass}
C {devices/ipin.sym} -400 360 0 0 {name=p9 lab=bypass_b}
C {sky130_fd_pr/res_generic_nd.sym} 0 0 0 0 {name=RS W=1 L=53 model=res_generic_nd spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=csa_out}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=rs_cpz}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=vss}
T {Rs Cpz 25 ns} 40 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 0 0 0 {name=CPZ model=cap_mim_m3_1 W=6.32 L=6.32 MF=48 spiceprefix=X}
C {devices/lab_pin.sym} 360 -30 0 0 {name=l4 lab=rs_cpz}
C {devices/lab_pin.sym} 360 30 0 0 {name=l5 lab=vg}
T {48 Cu, N 16 with Cf1} 400 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=MPZ L=4 W=20.16 nf=48 mult=1 ad=2.9232 as=3.045 pd=34.08 ps=35.5 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 -30 0 0 {name=l6 lab=csa_out}
C {devices/lab_pin.sym} 700 0 0 0 {name=l7 lab=vgf}
C {devices/lab_pin.sym} 740 30 0 0 {name=l8 lab=vg}
C {devices/lab_pin.sym} 740 0 0 0 {name=l9 lab=vss}
T {48 Mu, 16 times Mf1, 0.92 MOhm at tt} 760 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_nd.sym} 1080 0 0 0 {name=R2 W=1 L=368 model=res_generic_nd spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1080 -30 0 0 {name=l10 lab=vg}
C {devices/lab_pin.sym} 1080 30 0 0 {name=l11 lab=out}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l12 lab=vss}
T {43.4 kOhm, R2 C2 102 ns} 1120 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 0 0 0 {name=C2 model=cap_mim_m3_1 W=6.32 L=6.32 MF=28 spiceprefix=X}
C {devices/lab_pin.sym} 1440 -30 0 0 {name=l13 lab=vg}
C {devices/lab_pin.sym} 1440 30 0 0 {name=l14 lab=out}
T {28 Cu, 0.82 V for 120 fC} 1480 -70 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 300 0 0 {name=CVG m=1 value=0.1p footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 270 0 0 {name=l15 lab=vg}
C {devices/lab_pin.sym} 0 330 0 0 {name=l16 lab=vss}
T {wire load} 40 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 300 0 0 {name=MSD L=4 W=64 nf=8 mult=1 ad=9.28 as=11.6 pd=66.32 ps=82.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 270 0 0 {name=l17 lab=ib_sh}
C {devices/lab_pin.sym} 340 300 0 0 {name=l18 lab=ib_sh}
C {devices/lab_pin.sym} 380 330 0 0 {name=l19 lab=sink_in}
C {devices/lab_pin.sym} 380 300 0 0 {name=l20 lab=vss}
T {large area for 1/f noise} 400 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_nd.sym} 720 300 0 0 {name=RSD W=1 L=339 model=res_generic_nd spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 270 0 0 {name=l21 lab=sink_in}
C {devices/lab_pin.sym} 720 330 0 0 {name=l22 lab=vss}
C {devices/lab_pin.sym} 700 300 0 0 {name=l23 lab=vss}
T {ratio to RSO sets I_sh} 760 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 300 0 0 {name=MSO L=4 W=64 nf=8 mult=1 ad=9.28 as=11.6 pd=66.32 ps=82.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 270 0 0 {name=l24 lab=vg}
C {devices/lab_pin.sym} 1060 300 0 0 {name=l25 lab=sink_gate}
C {devices/lab_pin.sym} 1100 330 0 0 {name=l26 lab=sink_out}
C {devices/lab_pin.sym} 1100 300 0 0 {name=l27 lab=vss}
T {I_sh 10.4 uA} 1120 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_nd.sym} 1440 300 0 0 {name=RSO W=1 L=327 model=res_generic_nd spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1440 270 0 0 {name=l28 lab=sink_out}
C {devices/lab_pin.sym} 1440 330 0 0 {name=l29 lab=vss}
C {devices/lab_pin.sym} 1420 300 0 0 {name=l30 lab=vss}
T {0.40 V drop for low noise} 1480 230 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1800 460 0 0 {name=MSB L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {shorts the filter during hold} 1860 400 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 430 0 0 {name=l35 lab=sink_gate}
C {devices/lab_pin.sym} 1780 460 0 0 {name=l36 lab=bypass}
C {devices/lab_pin.sym} 1820 490 0 0 {name=l37 lab=ib_sh}
C {devices/lab_pin.sym} 1820 460 0 0 {name=l38 lab=vss}

C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 300 0 0 {name=CSF model=cap_mim_m3_1 W=6.32 L=6.32 MF=24 spiceprefix=X}
T {2 pF, filters the sink noise, settles on the bias line within the hold time} 2160 240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2100 270 0 0 {name=l39 lab=sink_gate}
C {devices/lab_pin.sym} 2100 330 0 0 {name=l40 lab=vss}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 620 0 0 {name=MSP L=0.35 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {low-Vt p side of the hold switch, passes gate levels near 1.1 V at the slow corner} 1860 560 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 590 0 0 {name=l41 lab=ib_sh}
C {devices/lab_pin.sym} 1780 620 0 0 {name=l42 lab=bypass_b}
C {devices/lab_pin.sym} 1820 650 0 0 {name=l43 lab=sink_gate}
C {devices/lab_pin.sym} 1820 620 0 0 {name=l44 lab=vdda}

C {sky130_fd_pr/res_high_po.sym} 1800.0 300.0 0 0 {name=RSF W=0.35 L=540 model=res_high_po spiceprefix=X mult=1}
T {500 kOhm, a poly resistor rather than a leaky MOS so that the level holds at every corner} 1860.0 240.0 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1800.0 270.0 0 0 {name=l45 lab=sink_gate}
C {devices/lab_pin.sym} 1800.0 330.0 0 0 {name=l46 lab=ib_sh}
C {devices/lab_pin.sym} 1780.0 300.0 0 0 {name=l47 lab=vss}
