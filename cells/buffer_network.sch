v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vdda}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=en}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=en_b}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=in}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=vbl}
C {devices/opin.sym} -400 240 0 0 {name=p7 lab=inp}
C {devices/opin.sym} -400 280 0 0 {name=p8 lab=inn}
C {devices/ipin.sym} -400 320 0 0 {name=p9 lab=outp}
C {devices/ipin.sym} -400 360 0 0 {name=p10 lab=outn}
C {devices/opin.sym} -400 400 0 0 {name=p11 lab=vcm}
T {Rin 14 kOhm, low for noise, sets the gain for the extracted core} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R1 W=0.69 L=28.4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=in}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=inn}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=vss}
T {Rin 14 kOhm, low for noise, sets the gain for the extracted core} 360 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 320 0 0 0 {name=R2 W=0.69 L=28.4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l4 lab=vbl}
C {devices/lab_pin.sym} 320 30 0 0 {name=l5 lab=inp}
C {devices/lab_pin.sym} 300 0 0 0 {name=l6 lab=vss}
T {Rf 39 kOhm, gain 2.27 with the loop gain} 680 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 640 0 0 0 {name=R3 W=0.69 L=82 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 640 -30 0 0 {name=l7 lab=outn}
C {devices/lab_pin.sym} 640 30 0 0 {name=l8 lab=inp}
C {devices/lab_pin.sym} 620 0 0 0 {name=l9 lab=vss}
T {Rf 39 kOhm, gain 2.27 with the loop gain} 1000 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 960 0 0 0 {name=R4 W=0.69 L=82 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 960 -30 0 0 {name=l10 lab=outp}
C {devices/lab_pin.sym} 960 30 0 0 {name=l11 lab=inn}
C {devices/lab_pin.sym} 940 0 0 0 {name=l12 lab=vss}
T {1.1 pF, Rf C 43 ns, limits the noise band} 1320 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 0 0 0 {name=C1 model=cap_mim_m3_1 W=23.5 L=23.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1280 -30 0 0 {name=l13 lab=inp}
C {devices/lab_pin.sym} 1280 30 0 0 {name=l14 lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 0 0 0 {name=C2 model=cap_mim_m3_1 W=23.5 L=23.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 -30 0 0 {name=l15 lab=inn}
C {devices/lab_pin.sym} 1600 30 0 0 {name=l16 lab=outp}
T {off in sleep} 40 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 220 0 0 {name=M1 L=0.15 W=4 nf=2 mult=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 190 0 0 {name=l17 lab=vdda}
C {devices/lab_pin.sym} -20 220 0 0 {name=l18 lab=en_b}
C {devices/lab_pin.sym} 20 250 0 0 {name=l19 lab=divider}
C {devices/lab_pin.sym} 20 220 0 0 {name=l20 lab=vdda}
T {4.5 uA divider, 200 kOhm each} 360 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 320 220 0 0 {name=R5 W=0.35 L=198 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 320 190 0 0 {name=l21 lab=divider}
C {devices/lab_pin.sym} 320 250 0 0 {name=l22 lab=vcm}
C {devices/lab_pin.sym} 300 220 0 0 {name=l23 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 640 220 0 0 {name=R6 W=0.35 L=198 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 640 190 0 0 {name=l24 lab=vcm}
C {devices/lab_pin.sym} 640 250 0 0 {name=l25 lab=divider_low}
C {devices/lab_pin.sym} 620 220 0 0 {name=l26 lab=vss}
T {off in sleep} 1000 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 220 0 0 {name=M2 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 190 0 0 {name=l27 lab=divider_low}
C {devices/lab_pin.sym} 940 220 0 0 {name=l28 lab=en}
C {devices/lab_pin.sym} 980 250 0 0 {name=l29 lab=vss}
C {devices/lab_pin.sym} 980 220 0 0 {name=l30 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 220 0 0 {name=C3 model=cap_mim_m3_1 W=6.32 L=6.32 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 1280 190 0 0 {name=l31 lab=vcm}
C {devices/lab_pin.sym} 1280 250 0 0 {name=l32 lab=vss}
C {devices/capa.sym} 1600 220 0 0 {name=C4 value=20f}
C {devices/lab_pin.sym} 1600 190 0 0 {name=l33 lab=inp}
C {devices/lab_pin.sym} 1600 250 0 0 {name=l34 lab=vss}
C {devices/capa.sym} 0 440 0 0 {name=C5 value=20f}
C {devices/lab_pin.sym} 0 410 0 0 {name=l35 lab=inn}
C {devices/lab_pin.sym} 0 470 0 0 {name=l36 lab=vss}
