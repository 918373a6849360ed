v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vdda}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=in}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=out}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=sink_gate}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=load_gate}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=casn}
C {devices/ipin.sym} -400 280 0 0 {name=p8 lab=casp}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.35 W=500 nf=25 mult=1 ad=75.4 as=75.4 pd=527.54 ps=527.54 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 lab=fold}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdda}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdda}
T {input quarter, 0.20 mA and 3.2 mS at tt, 0.81 mA and 12.7 mS in all, gate capacitance near Cdet/2.5} 60 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 160 0 0 {name=M2 L=0.35 W=500 nf=25 mult=1 ad=75.4 as=75.4 pd=527.54 ps=527.54 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 190 0 0 {name=l5 lab=fold}
C {devices/lab_pin.sym} -20 160 0 0 {name=l6 lab=in}
C {devices/lab_pin.sym} 20 130 0 0 {name=l7 lab=vdda}
C {devices/lab_pin.sym} 20 160 0 0 {name=l8 lab=vdda}
T {input quarter} 60 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 320 0 0 {name=M3 L=0.35 W=500 nf=25 mult=1 ad=75.4 as=75.4 pd=527.54 ps=527.54 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 350 0 0 {name=l9 lab=fold}
C {devices/lab_pin.sym} -20 320 0 0 {name=l10 lab=in}
C {devices/lab_pin.sym} 20 290 0 0 {name=l11 lab=vdda}
C {devices/lab_pin.sym} 20 320 0 0 {name=l12 lab=vdda}
T {input quarter} 60 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 480 0 0 {name=M4 L=0.35 W=500 nf=25 mult=1 ad=75.4 as=75.4 pd=527.54 ps=527.54 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 510 0 0 {name=l13 lab=fold}
C {devices/lab_pin.sym} -20 480 0 0 {name=l14 lab=in}
C {devices/lab_pin.sym} 20 450 0 0 {name=l15 lab=vdda}
C {devices/lab_pin.sym} 20 480 0 0 {name=l16 lab=vdda}
T {input quarter} 60 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 640 0 0 {name=M5 L=1 W=315 nf=21 mult=1 ad=47.85 as=47.85 pd=336.38 ps=336.38 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 610 0 0 {name=l17 lab=fold}
C {devices/lab_pin.sym} -20 640 0 0 {name=l18 lab=sink_gate}
C {devices/lab_pin.sym} 20 670 0 0 {name=l19 lab=sink_source}
C {devices/lab_pin.sym} 20 640 0 0 {name=l20 lab=vss}
T {fold sink 0.85 mA at tt, 109 to 145 mV above Vdsat at every corner, idle and at full scale} 60 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_nd.sym} 300 640 0 0 {name=R1 W=5 L=13.85 model=res_generic_nd spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 610 0 0 {name=l21 lab=sink_source}
C {devices/lab_pin.sym} 300 670 0 0 {name=l22 lab=vss}
C {devices/lab_pin.sym} 280 640 0 0 {name=l23 lab=vss}
T {326 Ohm, 0.28 V at tt, lowers the sink's gm from 10.7 to 2.4 mS} 360 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=M6 L=0.6 W=160 nf=10 mult=1 ad=23.2 as=27.84 pd=162.9 ps=195.48 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 0 {name=l24 lab=out}
C {devices/lab_pin.sym} -20 800 0 0 {name=l25 lab=casn}
C {devices/lab_pin.sym} 20 830 0 0 {name=l26 lab=fold}
C {devices/lab_pin.sym} 20 800 0 0 {name=l27 lab=vss}
T {fold cascode 42 to 44 uA, 93 mV above Vdsat at slow idle, short for the fold-node pole, off for the first 13 ns of a full-scale step at slow while M11 drives the output} 60 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 960 0 0 {name=M7 L=2 W=320 nf=16 mult=1 ad=46.4 as=52.2 pd=324.64 ps=365.22 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 990 0 0 {name=l28 lab=load}
C {devices/lab_pin.sym} -20 960 0 0 {name=l29 lab=load_gate}
C {devices/lab_pin.sym} 20 930 0 0 {name=l30 lab=vdda}
C {devices/lab_pin.sym} 20 960 0 0 {name=l31 lab=vdda}
T {load 45 uA and 0.67 mS, 67 to 74 mV above Vdsat at every corner} 60 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1120 0 0 {name=M8 L=0.5 W=200 nf=10 mult=1 ad=29 as=34.8 pd=202.9 ps=243.48 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1150 0 0 {name=l32 lab=out}
C {devices/lab_pin.sym} -20 1120 0 0 {name=l33 lab=casp}
C {devices/lab_pin.sym} 20 1090 0 0 {name=l34 lab=load}
C {devices/lab_pin.sym} 20 1120 0 0 {name=l35 lab=vdda}
T {load cascode, 65 mV above Vdsat at the full-scale peak at fast} 60 1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 960 0 0 {name=C1 model=cap_mim_m3_1 W=6.32 L=6.32 MF=240 spiceprefix=X}
C {devices/lab_pin.sym} 300 930 0 0 {name=l36 lab=sink_gate}
C {devices/lab_pin.sym} 300 990 0 0 {name=l37 lab=vss}
T {about 20 pF at the sink gate, with the 2 MOhm of the bias cell} 360 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1120 0 0 {name=C2 model=cap_mim_m3_1 W=6.32 L=6.32 MF=240 spiceprefix=X}
C {devices/lab_pin.sym} 300 1090 0 0 {name=l38 lab=load_gate}
C {devices/lab_pin.sym} 300 1150 0 0 {name=l39 lab=vdda}
T {about 20 pF at the load gate, with the 2 MOhm of the bias cell} 360 1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1280 0 0 {name=C3 model=cap_mim_m3_1 W=6.32 L=6.32 MF=12 spiceprefix=X}
C {devices/lab_pin.sym} 300 1250 0 0 {name=l40 lab=out}
C {devices/lab_pin.sym} 300 1310 0 0 {name=l41 lab=vss}
T {output load 1 pF, keeps 55 degrees in the 1 pC range with the extracted core} 360 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=M9 L=0.15 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l42 lab=sense_drain}
C {devices/lab_pin.sym} 680 0 0 0 {name=l43 lab=fold}
C {devices/lab_pin.sym} 720 30 0 0 {name=l44 lab=sink_source}
C {devices/lab_pin.sym} 720 0 0 0 {name=l45 lab=vss}
T {boost sense, off at idle with its gate 0.24 to 0.30 V above its source, 93 uA at slow once a full-scale step lifts the fold node} 760 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 160 0 0 {name=M10 L=0.15 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 130 0 0 {name=l46 lab=boost_gate}
C {devices/lab_pin.sym} 680 160 0 0 {name=l47 lab=casn}
C {devices/lab_pin.sym} 720 190 0 0 {name=l48 lab=sense_drain}
C {devices/lab_pin.sym} 720 160 0 0 {name=l49 lab=vss}
T {sense cascode on casn, keeps the sense device saturated at idle and opens the sense path in sleep} 760 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 700 320 0 0 {name=R2 W=0.35 L=30 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 290 0 0 {name=l50 lab=vdda}
C {devices/lab_pin.sym} 700 350 0 0 {name=l51 lab=boost_gate}
C {devices/lab_pin.sym} 680 320 0 0 {name=l52 lab=vss}
T {28 kOhm, holds the boost gate at vdda at idle and draws nothing in sleep, where the sense cascode is off} 760 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 480 0 0 {name=M11 L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 510 0 0 {name=l53 lab=out}
C {devices/lab_pin.sym} 680 480 0 0 {name=l54 lab=boost_gate}
C {devices/lab_pin.sym} 720 450 0 0 {name=l55 lab=vdda}
C {devices/lab_pin.sym} 720 480 0 0 {name=l56 lab=vdda}
T {output boost, off at idle with its gate at vdda, 213 uA peak at slow into the output while the fold cascode is cut off after a full-scale step} 760 420 0 0 0.2 0.2 {}
