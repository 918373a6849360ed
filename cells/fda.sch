v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vdda}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=inn}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=outp}
C {devices/opin.sym} -400 200 0 0 {name=p6 lab=outn}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=vcm}
C {devices/opin.sym} -400 280 0 0 {name=p8 lab=cmfb_out}
C {devices/ipin.sym} -400 320 0 0 {name=p9 lab=cmfb_in}
C {devices/ipin.sym} -400 360 0 0 {name=p10 lab=ib}
T {bias diode 10 uA, 5 uA per finger} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=1 W=4 nf=2 mult=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=ib}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=ib}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {tail 122 uA} 360 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 0 0 0 {name=M2 L=1 W=52 nf=26 mult=1 ad=7.54 as=8.12 pd=59.54 ps=64.12 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 -30 0 0 {name=l5 lab=tail}
C {devices/lab_pin.sym} 300 0 0 0 {name=l6 lab=ib}
C {devices/lab_pin.sym} 340 30 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 340 0 0 0 {name=l8 lab=vss}
T {low-Vt input pair, 0.96 mS} 680 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 0 0 0 {name=M3 L=1 W=64 nf=16 mult=1 ad=9.28 as=10.44 pd=68.64 ps=77.22 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 660 -30 0 0 {name=l9 lab=fold_n}
C {devices/lab_pin.sym} 620 0 0 0 {name=l10 lab=inp}
C {devices/lab_pin.sym} 660 30 0 0 {name=l11 lab=tail}
C {devices/lab_pin.sym} 660 0 0 0 {name=l12 lab=vss}
T {low-Vt input pair, 0.96 mS} 1000 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 0 0 0 {name=M4 L=1 W=64 nf=16 mult=1 ad=9.28 as=10.44 pd=68.64 ps=77.22 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 980 -30 0 0 {name=l13 lab=fold_p}
C {devices/lab_pin.sym} 940 0 0 0 {name=l14 lab=inn}
C {devices/lab_pin.sym} 980 30 0 0 {name=l15 lab=tail}
C {devices/lab_pin.sym} 980 0 0 0 {name=l16 lab=vss}
T {fixed fold current 56 uA} 1320 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 0 0 0 {name=M5 L=0.5 W=34 nf=17 mult=1 ad=4.93 as=5.51 pd=39.02 ps=43.62 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 -30 0 0 {name=l17 lab=vdda}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l18 lab=vbp}
C {devices/lab_pin.sym} 1300 30 0 0 {name=l19 lab=fold_n}
C {devices/lab_pin.sym} 1300 0 0 0 {name=l20 lab=vdda}
T {fixed fold current 56 uA} 1640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=M6 L=0.5 W=34 nf=17 mult=1 ad=4.93 as=5.51 pd=39.02 ps=43.62 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l21 lab=vdda}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l22 lab=vbp}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l23 lab=fold_p}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l24 lab=vdda}
T {CMFB share 31 uA, W 28 centres the CMFB pair} 40 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 220 0 0 {name=M24 L=0.5 W=28 nf=8 mult=1 ad=4.06 as=5.075 pd=30.32 ps=37.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 190 0 0 {name=l25 lab=vdda}
C {devices/lab_pin.sym} -20 220 0 0 {name=l26 lab=cmfb_in}
C {devices/lab_pin.sym} 20 250 0 0 {name=l27 lab=fold_n}
C {devices/lab_pin.sym} 20 220 0 0 {name=l28 lab=vdda}
T {CMFB share 31 uA, W 28 centres the CMFB pair} 360 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 220 0 0 {name=M25 L=0.5 W=28 nf=8 mult=1 ad=4.06 as=5.075 pd=30.32 ps=37.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 190 0 0 {name=l29 lab=vdda}
C {devices/lab_pin.sym} 300 220 0 0 {name=l30 lab=cmfb_in}
C {devices/lab_pin.sym} 340 250 0 0 {name=l31 lab=fold_p}
C {devices/lab_pin.sym} 340 220 0 0 {name=l32 lab=vdda}
T {fold cascode, 34 uA} 680 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 220 0 0 {name=M7 L=0.5 W=32 nf=8 mult=1 ad=4.64 as=5.8 pd=34.32 ps=42.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 190 0 0 {name=l33 lab=fold_n}
C {devices/lab_pin.sym} 620 220 0 0 {name=l34 lab=vbpc}
C {devices/lab_pin.sym} 660 250 0 0 {name=l35 lab=outn}
C {devices/lab_pin.sym} 660 220 0 0 {name=l36 lab=vdda}
T {fold cascode, 34 uA} 1000 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 220 0 0 {name=M8 L=0.5 W=32 nf=8 mult=1 ad=4.64 as=5.8 pd=34.32 ps=42.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 190 0 0 {name=l37 lab=fold_p}
C {devices/lab_pin.sym} 940 220 0 0 {name=l38 lab=vbpc}
C {devices/lab_pin.sym} 980 250 0 0 {name=l39 lab=outp}
C {devices/lab_pin.sym} 980 220 0 0 {name=l40 lab=vdda}
T {sink cascode, 32 uA} 1320 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 220 0 0 {name=M9 L=0.5 W=7 nf=2 mult=1 ad=1.015 as=2.03 pd=7.58 ps=15.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 190 0 0 {name=l41 lab=outn}
C {devices/lab_pin.sym} 1260 220 0 0 {name=l42 lab=vbnc}
C {devices/lab_pin.sym} 1300 250 0 0 {name=l43 lab=sink_n}
C {devices/lab_pin.sym} 1300 220 0 0 {name=l44 lab=vss}
T {sink cascode, 32 uA} 1640 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 220 0 0 {name=M10 L=0.5 W=7 nf=2 mult=1 ad=1.015 as=2.03 pd=7.58 ps=15.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 190 0 0 {name=l45 lab=outp}
C {devices/lab_pin.sym} 1580 220 0 0 {name=l46 lab=vbnc}
C {devices/lab_pin.sym} 1620 250 0 0 {name=l47 lab=sink_p}
C {devices/lab_pin.sym} 1620 220 0 0 {name=l48 lab=vss}
T {sink 32 uA, 77 mV over Vdsat at slow} 40 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 440 0 0 {name=M11 L=1 W=14 nf=4 mult=1 ad=2.03 as=3.045 pd=15.16 ps=22.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 410 0 0 {name=l49 lab=sink_n}
C {devices/lab_pin.sym} -20 440 0 0 {name=l50 lab=ib}
C {devices/lab_pin.sym} 20 470 0 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 20 440 0 0 {name=l52 lab=vss}
T {sink 32 uA, 77 mV over Vdsat at slow} 360 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 440 0 0 {name=M12 L=1 W=14 nf=4 mult=1 ad=2.03 as=3.045 pd=15.16 ps=22.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 410 0 0 {name=l53 lab=sink_p}
C {devices/lab_pin.sym} 300 440 0 0 {name=l54 lab=ib}
C {devices/lab_pin.sym} 340 470 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 340 440 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 640 440 0 0 {name=M13 L=1 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 410 0 0 {name=l57 lab=vbpc}
C {devices/lab_pin.sym} 620 440 0 0 {name=l58 lab=ib}
C {devices/lab_pin.sym} 660 470 0 0 {name=l59 lab=vss}
C {devices/lab_pin.sym} 660 440 0 0 {name=l60 lab=vss}
T {weak diode, fold node near 1.5 V} 1000 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 440 0 0 {name=M14 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 410 0 0 {name=l61 lab=vdda}
C {devices/lab_pin.sym} 940 440 0 0 {name=l62 lab=vbpc}
C {devices/lab_pin.sym} 980 470 0 0 {name=l63 lab=vbpc}
C {devices/lab_pin.sym} 980 440 0 0 {name=l64 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1280 440 0 0 {name=M15 L=1 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 410 0 0 {name=l65 lab=vbp}
C {devices/lab_pin.sym} 1260 440 0 0 {name=l66 lab=ib}
C {devices/lab_pin.sym} 1300 470 0 0 {name=l67 lab=vss}
C {devices/lab_pin.sym} 1300 440 0 0 {name=l68 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 440 0 0 {name=M16 L=0.5 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 410 0 0 {name=l69 lab=vdda}
C {devices/lab_pin.sym} 1580 440 0 0 {name=l70 lab=vbp}
C {devices/lab_pin.sym} 1620 470 0 0 {name=l71 lab=vbp}
C {devices/lab_pin.sym} 1620 440 0 0 {name=l72 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 0 660 0 0 {name=M17 L=0.5 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 630 0 0 {name=l73 lab=vdda}
C {devices/lab_pin.sym} -20 660 0 0 {name=l74 lab=vbp}
C {devices/lab_pin.sym} 20 690 0 0 {name=l75 lab=vbnc}
C {devices/lab_pin.sym} 20 660 0 0 {name=l76 lab=vdda}
T {weak diode, sink Vds near 0.25 V} 360 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 660 0 0 {name=M18 L=2 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 630 0 0 {name=l77 lab=vbnc}
C {devices/lab_pin.sym} 300 660 0 0 {name=l78 lab=vbnc}
C {devices/lab_pin.sym} 340 690 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 340 660 0 0 {name=l80 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 640 660 0 0 {name=M19 L=1 W=4 nf=2 mult=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 630 0 0 {name=l81 lab=cmfb_tail}
C {devices/lab_pin.sym} 620 660 0 0 {name=l82 lab=ib}
C {devices/lab_pin.sym} 660 690 0 0 {name=l83 lab=vss}
C {devices/lab_pin.sym} 660 660 0 0 {name=l84 lab=vss}
T {low Vt for headroom at 0.9 V} 1000 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 660 0 0 {name=M20 L=0.5 W=10 nf=4 mult=1 ad=1.45 as=2.175 pd=11.16 ps=16.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 980 630 0 0 {name=l85 lab=cmfb_out}
C {devices/lab_pin.sym} 940 660 0 0 {name=l86 lab=vcm}
C {devices/lab_pin.sym} 980 690 0 0 {name=l87 lab=cmfb_tail}
C {devices/lab_pin.sym} 980 660 0 0 {name=l88 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1280 660 0 0 {name=M21 L=0.5 W=10 nf=4 mult=1 ad=1.45 as=2.175 pd=11.16 ps=16.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1300 630 0 0 {name=l89 lab=cmfb_dump}
C {devices/lab_pin.sym} 1260 660 0 0 {name=l90 lab=cm}
C {devices/lab_pin.sym} 1300 690 0 0 {name=l91 lab=cmfb_tail}
C {devices/lab_pin.sym} 1300 660 0 0 {name=l92 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 660 0 0 {name=M22 L=0.5 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 630 0 0 {name=l93 lab=vdda}
C {devices/lab_pin.sym} 1580 660 0 0 {name=l94 lab=cmfb_out}
C {devices/lab_pin.sym} 1620 690 0 0 {name=l95 lab=cmfb_out}
C {devices/lab_pin.sym} 1620 660 0 0 {name=l96 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 0 880 0 0 {name=M23 L=0.5 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 850 0 0 {name=l97 lab=vdda}
C {devices/lab_pin.sym} -20 880 0 0 {name=l98 lab=cmfb_dump}
C {devices/lab_pin.sym} 20 910 0 0 {name=l99 lab=cmfb_dump}
C {devices/lab_pin.sym} 20 880 0 0 {name=l100 lab=vdda}
T {CM averager 220 kOhm} 360 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 320 880 0 0 {name=R1 W=0.35 L=220 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 320 850 0 0 {name=l101 lab=outp}
C {devices/lab_pin.sym} 320 910 0 0 {name=l102 lab=cm}
C {devices/lab_pin.sym} 300 880 0 0 {name=l103 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 640 880 0 0 {name=R2 W=0.35 L=220 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 640 850 0 0 {name=l104 lab=outn}
C {devices/lab_pin.sym} 640 910 0 0 {name=l105 lab=cm}
C {devices/lab_pin.sym} 620 880 0 0 {name=l106 lab=vss}
T {zero for the CM loop} 1000 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 880 0 0 {name=C1 model=cap_mim_m3_1 W=6.32 L=6.32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 960 850 0 0 {name=l107 lab=cm}
C {devices/lab_pin.sym} 960 910 0 0 {name=l108 lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 880 0 0 {name=C2 model=cap_mim_m3_1 W=6.32 L=6.32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1280 850 0 0 {name=l109 lab=cm}
C {devices/lab_pin.sym} 1280 910 0 0 {name=l110 lab=outn}
