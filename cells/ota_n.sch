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
C {devices/ipin.sym} -400 280 0 0 {name=p7 lab=en}
C {devices/ipin.sym} -400 320 0 0 {name=p8 lab=en_b}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNB L=2 W=12 nf=6 mult=1 ad=1.74 as=2.32 pd=13.74 ps=18.32 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=ib}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=ib}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {bias diode 10 uA} 40 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 0 0 0 {name=MNT L=2 W=48 nf=24 mult=1 ad=6.96 as=7.54 pd=54.96 ps=59.54 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 -30 0 0 {name=l5 lab=tail}
C {devices/lab_pin.sym} 340 0 0 0 {name=l6 lab=ib}
C {devices/lab_pin.sym} 380 30 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 380 0 0 0 {name=l8 lab=vss}
T {tail 39 uA, 58 mV over Vdsat at slow with 1.12 times full scale} 400 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=MNL L=2 W=60 nf=30 mult=1 ad=8.7 as=9.28 pd=68.7 ps=73.28 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 -30 0 0 {name=l9 lab=out}
C {devices/lab_pin.sym} 700 0 0 0 {name=l10 lab=ib}
C {devices/lab_pin.sym} 740 30 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 740 0 0 0 {name=l12 lab=vss}
T {sink 50 uA} 760 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1080 0 0 0 {name=MN1 L=1 W=80 nf=8 mult=1 ad=11.6 as=14.5 pd=82.32 ps=102.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1100 -30 0 0 {name=l13 lab=first_diode}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l14 lab=inn}
C {devices/lab_pin.sym} 1100 30 0 0 {name=l15 lab=tail}
C {devices/lab_pin.sym} 1100 0 0 0 {name=l16 lab=vss}
T {low-Vt pair, 447 uS, inputs in the upper half of the supply} 1120 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1440 0 0 0 {name=MN2 L=1 W=80 nf=8 mult=1 ad=11.6 as=14.5 pd=82.32 ps=102.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1460 -30 0 0 {name=l17 lab=first_out}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l18 lab=inp}
C {devices/lab_pin.sym} 1460 30 0 0 {name=l19 lab=tail}
C {devices/lab_pin.sym} 1460 0 0 0 {name=l20 lab=vss}
T {matches MN1} 1480 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 300 0 0 {name=MP1 L=1 W=32 nf=4 mult=1 ad=4.64 as=6.96 pd=33.16 ps=49.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 330 0 0 {name=l21 lab=first_diode}
C {devices/lab_pin.sym} -20 300 0 0 {name=l22 lab=first_diode}
C {devices/lab_pin.sym} 20 270 0 0 {name=l23 lab=vdda}
C {devices/lab_pin.sym} 20 300 0 0 {name=l24 lab=vdda}
T {wide for headroom, 19 uA} 40 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 300 0 0 {name=MP2 L=1 W=32 nf=4 mult=1 ad=4.64 as=6.96 pd=33.16 ps=49.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 380 330 0 0 {name=l25 lab=first_out}
C {devices/lab_pin.sym} 340 300 0 0 {name=l26 lab=first_diode}
C {devices/lab_pin.sym} 380 270 0 0 {name=l27 lab=vdda}
C {devices/lab_pin.sym} 380 300 0 0 {name=l28 lab=vdda}
T {matches MP1} 400 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 300 0 0 {name=MPO L=1 W=160 nf=20 mult=1 ad=23.2 as=25.52 pd=165.8 ps=182.38 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 740 330 0 0 {name=l29 lab=out}
C {devices/lab_pin.sym} 700 300 0 0 {name=l30 lab=first_out}
C {devices/lab_pin.sym} 740 270 0 0 {name=l31 lab=vdda}
C {devices/lab_pin.sym} 740 300 0 0 {name=l32 lab=vdda}
T {same density as MP1, 82 mV over Vdsat at fast} 760 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 300 0 0 {name=CC model=cap_mim_m3_1 W=6.32 L=6.32 MF=10 spiceprefix=X}
C {devices/lab_pin.sym} 1080 270 0 0 {name=l33 lab=out}
C {devices/lab_pin.sym} 1080 330 0 0 {name=l34 lab=comp}
T {Miller, sets GBW} 1120 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_nd.sym} 1440 300 0 0 {name=RZ W=1 L=34 model=res_generic_nd spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1440 270 0 0 {name=l35 lab=comp}
C {devices/lab_pin.sym} 1440 330 0 0 {name=l36 lab=first_out}
C {devices/lab_pin.sym} 1420 300 0 0 {name=l37 lab=vss}
T {moves zero to LHP} 1480 230 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MSL L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {holds the output low in sleep, as the input network is} 60 540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 570 0 0 {name=l38 lab=out}
C {devices/lab_pin.sym} -20 600 0 0 {name=l39 lab=en_b}
C {devices/lab_pin.sym} 20 630 0 0 {name=l40 lab=vss}
C {devices/lab_pin.sym} 20 600 0 0 {name=l41 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 360 600 0 0 {name=MSH L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {turns the output device off in sleep} 420 540 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 380 570 0 0 {name=l42 lab=vdda}
C {devices/lab_pin.sym} 340 600 0 0 {name=l43 lab=en}
C {devices/lab_pin.sym} 380 630 0 0 {name=l44 lab=first_out}
C {devices/lab_pin.sym} 380 600 0 0 {name=l45 lab=vdda}
