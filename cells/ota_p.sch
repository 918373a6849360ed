v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 40 0 0 {name=p1 lab=vdda}
C {devices/iopin.sym} -400 80 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 120 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -400 160 0 0 {name=p4 lab=inn}
C {devices/opin.sym} -400 200 0 0 {name=p5 lab=out}
C {devices/ipin.sym} -400 240 0 0 {name=p6 lab=ib}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNB L=2 W=4 nf=2 mult=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=ib}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=ib}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {bias diode 10 uA} 40 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 0 0 0 {name=MNR L=2 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 -30 0 0 {name=l5 lab=pbias}
C {devices/lab_pin.sym} 340 0 0 0 {name=l6 lab=ib}
C {devices/lab_pin.sym} 380 30 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 380 0 0 0 {name=l8 lab=vss}
T {5 uA to PMOS diode} 400 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 0 0 0 {name=MPB L=1 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 740 30 0 0 {name=l9 lab=pbias}
C {devices/lab_pin.sym} 700 0 0 0 {name=l10 lab=pbias}
C {devices/lab_pin.sym} 740 -30 0 0 {name=l11 lab=vdda}
C {devices/lab_pin.sym} 740 0 0 0 {name=l12 lab=vdda}
T {5 uA PMOS bias diode} 760 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 0 0 0 {name=MPT L=1 W=72 nf=9 mult=1 ad=11.6 as=11.6 pd=82.9 ps=82.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1100 30 0 0 {name=l13 lab=tail}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l14 lab=pbias}
C {devices/lab_pin.sym} 1100 -30 0 0 {name=l15 lab=vdda}
C {devices/lab_pin.sym} 1100 0 0 0 {name=l16 lab=vdda}
T {tail 44 uA} 1120 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 0 0 0 {name=MP1 L=0.5 W=90 nf=6 mult=1 ad=13.05 as=17.4 pd=91.74 ps=122.32 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1460 30 0 0 {name=l17 lab=first_diode}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l18 lab=inn}
C {devices/lab_pin.sym} 1460 -30 0 0 {name=l19 lab=tail}
C {devices/lab_pin.sym} 1460 0 0 0 {name=l20 lab=tail}
T {weak inversion, 331 uS at 22 uA} 1480 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 300 0 0 {name=MP2 L=0.5 W=90 nf=6 mult=1 ad=13.05 as=17.4 pd=91.74 ps=122.32 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 330 0 0 {name=l21 lab=first_out}
C {devices/lab_pin.sym} -20 300 0 0 {name=l22 lab=inp}
C {devices/lab_pin.sym} 20 270 0 0 {name=l23 lab=tail}
C {devices/lab_pin.sym} 20 300 0 0 {name=l24 lab=tail}
T {matches MP1} 40 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 300 0 0 {name=MN1 L=8 W=12 nf=2 mult=1 ad=1.74 as=3.48 pd=12.58 ps=25.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 270 0 0 {name=l25 lab=first_diode}
C {devices/lab_pin.sym} 340 300 0 0 {name=l26 lab=first_diode}
C {devices/lab_pin.sym} 380 330 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 380 300 0 0 {name=l28 lab=vss}
T {L 8, 119 uS at 22 uA, low gm for low noise} 400 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 300 0 0 {name=MN2 L=8 W=12 nf=2 mult=1 ad=1.74 as=3.48 pd=12.58 ps=25.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 270 0 0 {name=l29 lab=first_out}
C {devices/lab_pin.sym} 700 300 0 0 {name=l30 lab=first_diode}
C {devices/lab_pin.sym} 740 330 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 740 300 0 0 {name=l32 lab=vss}
T {matches MN1} 760 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 300 0 0 {name=MN3 L=0.5 W=5.6 nf=2 mult=1 ad=0.812 as=1.624 pd=6.38 ps=12.76 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 270 0 0 {name=l33 lab=out}
C {devices/lab_pin.sym} 1060 300 0 0 {name=l34 lab=first_out}
C {devices/lab_pin.sym} 1100 330 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 1100 300 0 0 {name=l36 lab=vss}
T {87 uA, W 5.6 puts its gate at the mirror diode's level, virtual ground 0.5 mV under VREF_IN} 1120 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 300 0 0 {name=MPL L=1 W=160 nf=20 mult=1 ad=23.2 as=25.52 pd=165.8 ps=182.38 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1460 330 0 0 {name=l37 lab=out}
C {devices/lab_pin.sym} 1420 300 0 0 {name=l38 lab=pbias}
C {devices/lab_pin.sym} 1460 270 0 0 {name=l39 lab=vdda}
C {devices/lab_pin.sym} 1460 300 0 0 {name=l40 lab=vdda}
T {load 95 uA, 66 mV over Vdsat at fast with the baseline at vdda less 0.25 V} 1480 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 600 0 0 {name=CC model=cap_mim_m3_1 W=6.32 L=6.32 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} 0 570 0 0 {name=l41 lab=out}
C {devices/lab_pin.sym} 0 630 0 0 {name=l42 lab=comp}
T {Miller, sets GBW, 8 units for 60 degrees with the extracted PZ loop} 40 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_nd.sym} 360 600 0 0 {name=RZ W=1 L=8.5 model=res_generic_nd spiceprefix=X mult=1}
C {devices/lab_pin.sym} 360 570 0 0 {name=l43 lab=comp}
C {devices/lab_pin.sym} 360 630 0 0 {name=l44 lab=first_out}
C {devices/lab_pin.sym} 340 600 0 0 {name=l45 lab=vss}
T {moves zero to LHP} 400 530 0 0 0.2 0.2 {}
