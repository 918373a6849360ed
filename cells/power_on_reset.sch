v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vddd}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {devices/opin.sym} -400 80 0 0 {name=p3 lab=por_b}
T {long pull-up, conducts above 1 V} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=14 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=vddd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=vss}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=timer}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vddd}
T {timing capacitor 1.7 pF} 360 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 0 0 0 {name=M2 L=10 W=20 nf=2 mult=1 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 -30 0 0 {name=l5 lab=vss}
C {devices/lab_pin.sym} 300 0 0 0 {name=l6 lab=timer}
C {devices/lab_pin.sym} 340 30 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 340 0 0 0 {name=l8 lab=vss}
T {own well, hold keeps the vddd peak} 680 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 0 0 0 {name=M14 L=0.35 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 660 -30 0 0 {name=l9 lab=vddd}
C {devices/lab_pin.sym} 620 0 0 0 {name=l10 lab=hold}
C {devices/lab_pin.sym} 660 30 0 0 {name=l11 lab=hold}
C {devices/lab_pin.sym} 660 0 0 0 {name=l12 lab=hold}
T {hold capacitor 1 pF} 1000 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 0 0 0 {name=M15 L=8 W=16 nf=2 mult=1 ad=2.32 as=4.64 pd=16.58 ps=33.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 -30 0 0 {name=l13 lab=vss}
C {devices/lab_pin.sym} 940 0 0 0 {name=l14 lab=hold}
C {devices/lab_pin.sym} 980 30 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 980 0 0 0 {name=l16 lab=vss}
T {inverter on hold, trips near 1 V} 1320 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 0 0 0 {name=M3 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1300 -30 0 0 {name=l17 lab=hold}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l18 lab=vddd}
C {devices/lab_pin.sym} 1300 30 0 0 {name=l19 lab=flag}
C {devices/lab_pin.sym} 1300 0 0 0 {name=l20 lab=hold}
T {weak, little crowbar from hold} 1640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=M4 L=16 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l21 lab=flag}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l22 lab=vddd}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l23 lab=sense}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=M16 L=16 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 190 0 0 {name=l25 lab=sense}
C {devices/lab_pin.sym} -20 220 0 0 {name=l26 lab=vddd}
C {devices/lab_pin.sym} 20 250 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 20 220 0 0 {name=l28 lab=vss}
T {empties the timer after a dip} 360 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 220 0 0 {name=M5 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 190 0 0 {name=l29 lab=timer}
C {devices/lab_pin.sym} 300 220 0 0 {name=l30 lab=flag}
C {devices/lab_pin.sym} 340 250 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 340 220 0 0 {name=l32 lab=vss}
T {standard Vt, no leakage into M8} 680 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 220 0 0 {name=M6 L=0.35 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 190 0 0 {name=l33 lab=vddd}
C {devices/lab_pin.sym} 620 220 0 0 {name=l34 lab=timer}
C {devices/lab_pin.sym} 660 250 0 0 {name=l35 lab=upper}
C {devices/lab_pin.sym} 660 220 0 0 {name=l36 lab=vddd}
T {low Vt, trigger high from 0.5 V} 1000 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 220 0 0 {name=M7 L=0.35 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 980 190 0 0 {name=l37 lab=upper}
C {devices/lab_pin.sym} 940 220 0 0 {name=l38 lab=timer}
C {devices/lab_pin.sym} 980 250 0 0 {name=l39 lab=trigger}
C {devices/lab_pin.sym} 980 220 0 0 {name=l40 lab=vddd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 220 0 0 {name=M8 L=0.35 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1300 190 0 0 {name=l41 lab=upper}
C {devices/lab_pin.sym} 1260 220 0 0 {name=l42 lab=trigger}
C {devices/lab_pin.sym} 1300 250 0 0 {name=l43 lab=vss}
C {devices/lab_pin.sym} 1300 220 0 0 {name=l44 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 220 0 0 {name=M9 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 190 0 0 {name=l45 lab=lower}
C {devices/lab_pin.sym} 1580 220 0 0 {name=l46 lab=timer}
C {devices/lab_pin.sym} 1620 250 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1620 220 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 440 0 0 {name=M10 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 410 0 0 {name=l49 lab=trigger}
C {devices/lab_pin.sym} -20 440 0 0 {name=l50 lab=timer}
C {devices/lab_pin.sym} 20 470 0 0 {name=l51 lab=lower}
C {devices/lab_pin.sym} 20 440 0 0 {name=l52 lab=vss}
T {hysteresis} 360 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 440 0 0 {name=M11 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 410 0 0 {name=l53 lab=vddd}
C {devices/lab_pin.sym} 300 440 0 0 {name=l54 lab=trigger}
C {devices/lab_pin.sym} 340 470 0 0 {name=l55 lab=lower}
C {devices/lab_pin.sym} 340 440 0 0 {name=l56 lab=vss}
T {weak, no glitch while vddd rises} 680 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 440 0 0 {name=M12 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 410 0 0 {name=l57 lab=vddd}
C {devices/lab_pin.sym} 620 440 0 0 {name=l58 lab=trigger}
C {devices/lab_pin.sym} 660 470 0 0 {name=l59 lab=por_b}
C {devices/lab_pin.sym} 660 440 0 0 {name=l60 lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 960 440 0 0 {name=M13 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 410 0 0 {name=l61 lab=por_b}
C {devices/lab_pin.sym} 940 440 0 0 {name=l62 lab=trigger}
C {devices/lab_pin.sym} 980 470 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 980 440 0 0 {name=l64 lab=vss}
C {devices/capa.sym} 1280 440 0 0 {name=C1 value=5f}
C {devices/lab_pin.sym} 1280 410 0 0 {name=l65 lab=por_b}
C {devices/lab_pin.sym} 1280 470 0 0 {name=l66 lab=vss}
