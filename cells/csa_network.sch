v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vdda}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=in}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=out}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=test}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=vgf}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=range}
C {devices/ipin.sym} -400 280 0 0 {name=p8 lab=range_b}
C {devices/ipin.sym} -400 320 0 0 {name=p9 lab=reset}
C {devices/ipin.sym} -400 360 0 0 {name=p10 lab=reset_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=6.32 L=6.32 MF=3 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=in}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=out}
T {Cf1 3 Cu, bottom plate on out} 60 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 160 0 0 {name=C2 model=cap_mim_m3_1 W=6.32 L=6.32 MF=26 spiceprefix=X}
C {devices/lab_pin.sym} 0 130 0 0 {name=l3 lab=feedback_top}
C {devices/lab_pin.sym} 0 190 0 0 {name=l4 lab=out}
T {Cf2 26 Cu, so that 1 pC gives the full-scale output of 120 fC with the faster rise of this range} 60 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 320 0 0 {name=M1 L=0.15 W=12 nf=3 mult=1 ad=2.32 as=2.32 pd=17.16 ps=17.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 290 0 0 {name=l5 lab=feedback_top}
C {devices/lab_pin.sym} -20 320 0 0 {name=l6 lab=range}
C {devices/lab_pin.sym} 20 350 0 0 {name=l7 lab=in}
C {devices/lab_pin.sym} 20 320 0 0 {name=l8 lab=vss}
T {Cf2 to in, 1 pC range, three fingers so that its resistance with Cf2 leaves the 1 pC loop 58 deg at ss and 70 C} 60 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 480 0 0 {name=M2 L=0.15 W=8 nf=4 mult=1 ad=1.16 as=1.74 pd=9.16 ps=13.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 510 0 0 {name=l9 lab=in}
C {devices/lab_pin.sym} -20 480 0 0 {name=l10 lab=range_b}
C {devices/lab_pin.sym} 20 450 0 0 {name=l11 lab=feedback_top}
C {devices/lab_pin.sym} 20 480 0 0 {name=l12 lab=vdda}
T {Cf2 to in, 1 pC range} 60 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 640 0 0 {name=M3 L=0.15 W=4 nf=2 mult=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 610 0 0 {name=l13 lab=feedback_top}
C {devices/lab_pin.sym} -20 640 0 0 {name=l14 lab=range_b}
C {devices/lab_pin.sym} 20 670 0 0 {name=l15 lab=out}
C {devices/lab_pin.sym} 20 640 0 0 {name=l16 lab=vss}
T {Cf2 shorted, 120 fC range} 60 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=M4 L=0.15 W=8 nf=4 mult=1 ad=1.16 as=1.74 pd=9.16 ps=13.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 830 0 0 {name=l17 lab=out}
C {devices/lab_pin.sym} -20 800 0 0 {name=l18 lab=range}
C {devices/lab_pin.sym} 20 770 0 0 {name=l19 lab=feedback_top}
C {devices/lab_pin.sym} 20 800 0 0 {name=l20 lab=vdda}
T {Cf2 shorted, 120 fC range} 60 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 960 0 0 {name=M5 L=4 W=1.26 nf=3 mult=1 ad=0.2436 as=0.2436 pd=2.84 ps=2.84 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 930 0 0 {name=l21 lab=out}
C {devices/lab_pin.sym} -20 960 0 0 {name=l22 lab=vgf}
C {devices/lab_pin.sym} 20 990 0 0 {name=l23 lab=in}
C {devices/lab_pin.sym} 20 960 0 0 {name=l24 lab=vss}
T {Mf1 3 Mu, 14.8 MOhm at tt, 21.0 at slow, 13.3 at fast, in saturation at the full-scale peak} 60 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1120 0 0 {name=M6 L=4 W=10.92 nf=26 mult=1 ad=1.5834 as=1.7052 pd=18.46 ps=19.88 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1090 0 0 {name=l25 lab=out}
C {devices/lab_pin.sym} -20 1120 0 0 {name=l26 lab=vgf_range}
C {devices/lab_pin.sym} 20 1150 0 0 {name=l27 lab=in}
C {devices/lab_pin.sym} 20 1120 0 0 {name=l28 lab=vss}
T {Mf2 26 Mu, the same ratio to Cf2 as Mf1 to Cf1} 60 1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M7 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l29 lab=vgf}
C {devices/lab_pin.sym} 280 0 0 0 {name=l30 lab=range}
C {devices/lab_pin.sym} 320 30 0 0 {name=l31 lab=vgf_range}
C {devices/lab_pin.sym} 320 0 0 0 {name=l32 lab=vss}
T {Mf2 gate to vgf} 360 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 160 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 190 0 0 {name=l33 lab=vgf_range}
C {devices/lab_pin.sym} 280 160 0 0 {name=l34 lab=range_b}
C {devices/lab_pin.sym} 320 130 0 0 {name=l35 lab=vgf}
C {devices/lab_pin.sym} 320 160 0 0 {name=l36 lab=vdda}
T {Mf2 gate to vgf} 360 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 320 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 290 0 0 {name=l37 lab=vgf_range}
C {devices/lab_pin.sym} 280 320 0 0 {name=l38 lab=range_b}
C {devices/lab_pin.sym} 320 350 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 320 320 0 0 {name=l40 lab=vss}
T {Mf2 off in the 120 fC range} 360 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 480 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 450 0 0 {name=l41 lab=out}
C {devices/lab_pin.sym} 280 480 0 0 {name=l42 lab=reset}
C {devices/lab_pin.sym} 320 510 0 0 {name=l43 lab=reset_mid}
C {devices/lab_pin.sym} 320 480 0 0 {name=l44 lab=vss}
T {minimum size for low charge injection} 360 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 480 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 510 0 0 {name=l56 lab=out}
C {devices/lab_pin.sym} 580 480 0 0 {name=l57 lab=reset_b}
C {devices/lab_pin.sym} 620 450 0 0 {name=l58 lab=reset_mid}
C {devices/lab_pin.sym} 620 480 0 0 {name=l59 lab=vdda}
T {p side of the reset switch at minimum size, so that the input charges early in the hold and VGF is within 2.6 mV of its awake level at the release at every corner} 660 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 640 0 0 {name=R1 W=0.35 L=35 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 610 0 0 {name=l45 lab=reset_mid}
C {devices/lab_pin.sym} 300 670 0 0 {name=l46 lab=in}
C {devices/lab_pin.sym} 280 640 0 0 {name=l47 lab=vss}
T {32 kOhm, keeps the reset loop at 66 degrees at fast with the p side of the switch} 360 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 800 0 0 {name=C3 model=cap_mim_m3_1 W=22.2 L=22.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 770 0 0 {name=l48 lab=in}
C {devices/lab_pin.sym} 300 830 0 0 {name=l49 lab=test}
T {Ctest 1 pF, bottom plate on the driven side} 360 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1280 0 0 {name=C6 model=cap_mim_m3_1 W=6.32 L=6.32 MF=45 spiceprefix=X}
C {devices/lab_pin.sym} 300 1250 0 0 {name=l54 lab=vgf}
C {devices/lab_pin.sym} 300 1310 0 0 {name=l55 lab=vss}
T {VGF decoupling 3.6 pF, bottom plate on vss} 360 1220 0 0 0.2 0.2 {}
