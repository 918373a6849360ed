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
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=ib}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=bypass}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=bypass_b}
C {devices/ipin.sym} -400 280 0 0 {name=p8 lab=reset}
C {devices/ipin.sym} -400 320 0 0 {name=p9 lab=reset_b}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.5 W=500 nf=50 mult=1 ad=72.5 as=75.4 pd=514.5 ps=535.08 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 lab=fold}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdda}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdda}
T {input quarter, gm 10 mS at 0.57 mA in all, L 0.5 for 1/f} 60 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 160 0 0 {name=M2 L=0.5 W=500 nf=50 mult=1 ad=72.5 as=75.4 pd=514.5 ps=535.08 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 190 0 0 {name=l5 lab=fold}
C {devices/lab_pin.sym} -20 160 0 0 {name=l6 lab=in}
C {devices/lab_pin.sym} 20 130 0 0 {name=l7 lab=vdda}
C {devices/lab_pin.sym} 20 160 0 0 {name=l8 lab=vdda}
T {input quarter} 60 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 320 0 0 {name=M3 L=0.5 W=500 nf=50 mult=1 ad=72.5 as=75.4 pd=514.5 ps=535.08 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 350 0 0 {name=l9 lab=fold}
C {devices/lab_pin.sym} -20 320 0 0 {name=l10 lab=in}
C {devices/lab_pin.sym} 20 290 0 0 {name=l11 lab=vdda}
C {devices/lab_pin.sym} 20 320 0 0 {name=l12 lab=vdda}
T {input quarter} 60 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 480 0 0 {name=M4 L=0.5 W=500 nf=50 mult=1 ad=72.5 as=75.4 pd=514.5 ps=535.08 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 510 0 0 {name=l13 lab=fold}
C {devices/lab_pin.sym} -20 480 0 0 {name=l14 lab=in}
C {devices/lab_pin.sym} 20 450 0 0 {name=l15 lab=vdda}
C {devices/lab_pin.sym} 20 480 0 0 {name=l16 lab=vdda}
T {input quarter} 60 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 640 0 0 {name=M5 L=2 W=62 nf=62 mult=1 ad=8.99 as=9.28 pd=79.98 ps=82.56 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 610 0 0 {name=l17 lab=fold}
C {devices/lab_pin.sym} -20 640 0 0 {name=l18 lab=sink_gate}
C {devices/lab_pin.sym} 20 670 0 0 {name=l19 lab=sink_source}
C {devices/lab_pin.sym} 20 640 0 0 {name=l20 lab=vss}
T {fold sink 0.66 mA, long L for low gm} 60 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=M6 L=0.5 W=40 nf=8 mult=1 ad=5.8 as=7.25 pd=42.32 ps=52.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 0 {name=l21 lab=out}
C {devices/lab_pin.sym} -20 800 0 0 {name=l22 lab=casn_gate}
C {devices/lab_pin.sym} 20 830 0 0 {name=l23 lab=fold}
C {devices/lab_pin.sym} 20 800 0 0 {name=l24 lab=vss}
T {fold cascode 0.11 mA} 60 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 960 0 0 {name=M7 L=1 W=120 nf=12 mult=1 ad=17.4 as=20.3 pd=123.48 ps=144.06 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 990 0 0 {name=l25 lab=load}
C {devices/lab_pin.sym} -20 960 0 0 {name=l26 lab=load_gate}
C {devices/lab_pin.sym} 20 930 0 0 {name=l27 lab=vdda}
C {devices/lab_pin.sym} 20 960 0 0 {name=l28 lab=vdda}
T {load 0.11 mA, pushes the PZ current} 60 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1120 0 0 {name=M8 L=0.5 W=100 nf=10 mult=1 ad=14.5 as=17.4 pd=102.9 ps=123.48 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1150 0 0 {name=l29 lab=out}
C {devices/lab_pin.sym} -20 1120 0 0 {name=l30 lab=casp}
C {devices/lab_pin.sym} 20 1090 0 0 {name=l31 lab=load}
C {devices/lab_pin.sym} 20 1120 0 0 {name=l32 lab=vdda}
T {load cascode} 60 1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M9 L=2 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l33 lab=ib}
C {devices/lab_pin.sym} 280 0 0 0 {name=l34 lab=ib}
C {devices/lab_pin.sym} 320 30 0 0 {name=l35 lab=diode_source}
C {devices/lab_pin.sym} 320 0 0 0 {name=l36 lab=vss}
T {10 uA diode} 360 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 160 0 0 {name=M10 L=2 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 130 0 0 {name=l37 lab=pbias}
C {devices/lab_pin.sym} 280 160 0 0 {name=l38 lab=ib}
C {devices/lab_pin.sym} 320 190 0 0 {name=l39 lab=pbias_source}
C {devices/lab_pin.sym} 320 160 0 0 {name=l40 lab=vss}
T {10 uA to load diode} 360 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 320 0 0 {name=M11 L=1 W=10 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 350 0 0 {name=l41 lab=pbias}
C {devices/lab_pin.sym} 280 320 0 0 {name=l42 lab=pbias}
C {devices/lab_pin.sym} 320 290 0 0 {name=l43 lab=vdda}
C {devices/lab_pin.sym} 320 320 0 0 {name=l44 lab=vdda}
T {load diode 1/10} 360 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 480 0 0 {name=M12 L=1 W=5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 510 0 0 {name=l45 lab=casn}
C {devices/lab_pin.sym} 280 480 0 0 {name=l46 lab=pbias}
C {devices/lab_pin.sym} 320 450 0 0 {name=l47 lab=vdda}
C {devices/lab_pin.sym} 320 480 0 0 {name=l48 lab=vdda}
T {5 uA} 360 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 640 0 0 {name=M13 L=4 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 610 0 0 {name=l49 lab=casn}
C {devices/lab_pin.sym} 280 640 0 0 {name=l50 lab=casn}
C {devices/lab_pin.sym} 320 670 0 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 320 640 0 0 {name=l52 lab=vss}
T {sets fold node near 0.5 V} 360 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 800 0 0 {name=M14 L=2 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 770 0 0 {name=l53 lab=casp}
C {devices/lab_pin.sym} 280 800 0 0 {name=l54 lab=ib}
C {devices/lab_pin.sym} 320 830 0 0 {name=l55 lab=casp_source}
C {devices/lab_pin.sym} 320 800 0 0 {name=l56 lab=vss}
T {5 uA} 360 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 960 0 0 {name=M15 L=2 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 990 0 0 {name=l57 lab=casp}
C {devices/lab_pin.sym} 280 960 0 0 {name=l58 lab=casp}
C {devices/lab_pin.sym} 320 930 0 0 {name=l59 lab=vdda}
C {devices/lab_pin.sym} 320 960 0 0 {name=l60 lab=vdda}
T {load cascode bias, Vsd 0.18 on M7} 360 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 160 0 0 {name=M17 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {shorts the filter during hold} 660 100 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 130 0 0 {name=l205 lab=sink_gate}
C {devices/lab_pin.sym} 580 160 0 0 {name=l206 lab=reset}
C {devices/lab_pin.sym} 620 190 0 0 {name=l207 lab=sink_fast}
C {devices/lab_pin.sym} 620 160 0 0 {name=l208 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 480 0 0 {name=M19 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {shorts the filter during hold} 660 420 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 450 0 0 {name=l213 lab=load_gate}
C {devices/lab_pin.sym} 580 480 0 0 {name=l214 lab=reset}
C {devices/lab_pin.sym} 620 510 0 0 {name=l215 lab=load_fast}
C {devices/lab_pin.sym} 620 480 0 0 {name=l216 lab=vss}

C {sky130_fd_pr/cap_mim_m3_1.sym} 900 1400 0 0 {name=C1 model=cap_mim_m3_1 W=6.32 L=6.32 MF=120 spiceprefix=X}
C {devices/lab_pin.sym} 900 1370 0 0 {name=l233 lab=sink_gate}
C {devices/lab_pin.sym} 900 1430 0 0 {name=l234 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 1400 0 0 {name=C2 model=cap_mim_m3_1 W=6.32 L=6.32 MF=120 spiceprefix=X}
C {devices/lab_pin.sym} 1000 1370 0 0 {name=l235 lab=load_gate}
C {devices/lab_pin.sym} 1000 1430 0 0 {name=l236 lab=vdda}

C {sky130_fd_pr/res_high_po.sym} 900 640 0 0 {name=R1 W=0.35 L=540 model=res_high_po spiceprefix=X mult=1}
T {500 kOhm with 10 pF, cascode gate corner 32 kHz} 960 580 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 900 610 0 0 {name=l237 lab=casn}
C {devices/lab_pin.sym} 900 670 0 0 {name=l238 lab=casn_gate}
C {devices/lab_pin.sym} 880 640 0 0 {name=l239 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 1400 0 0 {name=C3 model=cap_mim_m3_1 W=6.32 L=6.32 MF=120 spiceprefix=X}
C {devices/lab_pin.sym} 1100 1370 0 0 {name=l240 lab=casn_gate}
C {devices/lab_pin.sym} 1100 1430 0 0 {name=l241 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 640 0 0 {name=M20 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {shorts the filter during hold} 660 580 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 610 0 0 {name=l242 lab=casn_gate}
C {devices/lab_pin.sym} 580 640 0 0 {name=l243 lab=reset}
C {devices/lab_pin.sym} 620 670 0 0 {name=l244 lab=casn_fast}
C {devices/lab_pin.sym} 620 640 0 0 {name=l245 lab=vss}

C {sky130_fd_pr/res_generic_nd.sym} 900 800 0 0 {name=R2 W=5 L=9.5 model=res_generic_nd spiceprefix=X mult=1}
T {228 Ohm, 0.15 V, lowers the sink noise by about 2} 960 740 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 900 770 0 0 {name=l246 lab=sink_source}
C {devices/lab_pin.sym} 900 830 0 0 {name=l247 lab=vss}
C {devices/lab_pin.sym} 880 800 0 0 {name=l248 lab=vss}
C {sky130_fd_pr/res_generic_nd.sym} 900 960 0 0 {name=R3 W=1 L=117 model=res_generic_nd spiceprefix=X mult=1}
T {14 kOhm, 62 times R2} 960 900 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 900 930 0 0 {name=l249 lab=diode_source}
C {devices/lab_pin.sym} 900 990 0 0 {name=l250 lab=vss}
C {devices/lab_pin.sym} 880 960 0 0 {name=l251 lab=vss}
C {sky130_fd_pr/res_generic_nd.sym} 900 1120 0 0 {name=R4 W=1 L=117 model=res_generic_nd spiceprefix=X mult=1}
T {14 kOhm, as the diode} 960 1060 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 900 1090 0 0 {name=l252 lab=pbias_source}
C {devices/lab_pin.sym} 900 1150 0 0 {name=l253 lab=vss}
C {devices/lab_pin.sym} 880 1120 0 0 {name=l254 lab=vss}
C {sky130_fd_pr/res_generic_nd.sym} 900 1280 0 0 {name=R5 W=1 L=234 model=res_generic_nd spiceprefix=X mult=1}
T {28 kOhm at 5 uA} 960 1220 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 900 1250 0 0 {name=l255 lab=casp_source}
C {devices/lab_pin.sym} 900 1310 0 0 {name=l256 lab=vss}
C {devices/lab_pin.sym} 880 1280 0 0 {name=l257 lab=vss}

C {sky130_fd_pr/pfet_01v8.sym} 1500 640 0 0 {name=M21 L=1 W=50 nf=10 mult=1 ad=14.5 as=14.5 pd=100.58 ps=100.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {50 uA, ten times M12, precharges the filter during hold} 1560 580 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 610 0 0 {name=l258 lab=casn_fast_supply}
C {devices/lab_pin.sym} 1480 640 0 0 {name=l259 lab=pbias}
C {devices/lab_pin.sym} 1520 670 0 0 {name=l260 lab=casn_fast}
C {devices/lab_pin.sym} 1520 640 0 0 {name=l261 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1500 800 0 0 {name=M22 L=4 W=5 nf=10 mult=1 ad=0.725 as=0.87 pd=7.9 ps=9.48 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {ten fingers of M13, same width and density as the cascode diode} 1560 740 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 770 0 0 {name=l262 lab=casn_fast}
C {devices/lab_pin.sym} 1480 800 0 0 {name=l263 lab=casn_fast}
C {devices/lab_pin.sym} 1520 830 0 0 {name=l264 lab=vss}
C {devices/lab_pin.sym} 1520 800 0 0 {name=l265 lab=vss}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 0 0 0 {name=M24 L=0.35 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {low-Vt p side of the hold switch, passes gate levels near 1.1 V at the slow corner} 1860 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l270 lab=sink_fast}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l271 lab=reset_b}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l272 lab=sink_gate}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l273 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 160 0 0 {name=M25 L=0.35 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {low-Vt p side of the hold switch, passes gate levels near 1.1 V at the slow corner} 1860 100 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 130 0 0 {name=l274 lab=load_fast}
C {devices/lab_pin.sym} 1780 160 0 0 {name=l275 lab=reset_b}
C {devices/lab_pin.sym} 1820 190 0 0 {name=l276 lab=load_gate}
C {devices/lab_pin.sym} 1820 160 0 0 {name=l277 lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 320 0 0 {name=M26 L=0.35 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {low-Vt p side of the hold switch, passes gate levels near 1.1 V at the slow corner} 1860 260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 290 0 0 {name=l278 lab=casn_fast}
C {devices/lab_pin.sym} 1780 320 0 0 {name=l279 lab=reset_b}
C {devices/lab_pin.sym} 1820 350 0 0 {name=l280 lab=casn_gate}
C {devices/lab_pin.sym} 1820 320 0 0 {name=l281 lab=vdda}

C {sky130_fd_pr/res_high_po.sym} 600.0 0.0 0 0 {name=R6 W=0.35 L=540 model=res_high_po spiceprefix=X mult=1}
T {500 kOhm, a poly resistor rather than a leaky MOS so that the level holds at every corner} 660.0 -60.0 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 600.0 -30.0 0 0 {name=l282 lab=sink_gate}
C {devices/lab_pin.sym} 600.0 30.0 0 0 {name=l283 lab=ib}
C {devices/lab_pin.sym} 580.0 0.0 0 0 {name=l284 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600.0 320.0 0 0 {name=R7 W=0.35 L=540 model=res_high_po spiceprefix=X mult=1}
T {500 kOhm, a poly resistor rather than a leaky MOS so that the level holds at every corner} 660.0 260.0 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 600.0 290.0 0 0 {name=l285 lab=load_gate}
C {devices/lab_pin.sym} 600.0 350.0 0 0 {name=l286 lab=pbias}
C {devices/lab_pin.sym} 580.0 320.0 0 0 {name=l287 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=M27 L=1 W=100 nf=10 mult=1 ad=29.0 as=29.0 pd=200.58 ps=200.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {100 uA, ten times M11, precharges the sink gate during hold} 2160 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2120 -30 0 0 {name=l288 lab=sink_fast_supply}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l289 lab=pbias}
C {devices/lab_pin.sym} 2120 30 0 0 {name=l290 lab=sink_fast}
C {devices/lab_pin.sym} 2120 0 0 0 {name=l291 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 2100 160 0 0 {name=M28 L=2 W=10 nf=10 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {ten fingers of M9, same density} 2160 100 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2120 130 0 0 {name=l292 lab=sink_fast}
C {devices/lab_pin.sym} 2080 160 0 0 {name=l293 lab=sink_fast}
C {devices/lab_pin.sym} 2120 190 0 0 {name=l294 lab=sink_fast_source}
C {devices/lab_pin.sym} 2120 160 0 0 {name=l295 lab=vss}
C {sky130_fd_pr/res_generic_nd.sym} 2100 320 0 0 {name=R8 W=10 L=117 model=res_generic_nd spiceprefix=X mult=1}
T {1.4 kOhm, a tenth of R3} 2160 260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2100 290 0 0 {name=l300 lab=sink_fast_source}
C {devices/lab_pin.sym} 2100 350 0 0 {name=l301 lab=vss}
C {devices/lab_pin.sym} 2080 320 0 0 {name=l302 lab=vss}
T {10 pF on the sink, load and cascode gates} 900 1460 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 2400 0 0 0 {name=M30 L=1 W=100 nf=10 mult=1 ad=29.0 as=29.0 pd=200.58 ps=200.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {ten fingers of M11, precharges the load gate during hold} 2460 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2420 -30 0 0 {name=l303 lab=load_fast_supply}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l304 lab=load_fast}
C {devices/lab_pin.sym} 2420 30 0 0 {name=l305 lab=load_fast}
C {devices/lab_pin.sym} 2420 0 0 0 {name=l306 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 2400 160 0 0 {name=M31 L=2 W=10 nf=10 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {ten fingers of M10, 100 uA} 2460 100 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2420 130 0 0 {name=l307 lab=load_fast}
C {devices/lab_pin.sym} 2380 160 0 0 {name=l308 lab=ib}
C {devices/lab_pin.sym} 2420 190 0 0 {name=l309 lab=load_fast_source}
C {devices/lab_pin.sym} 2420 160 0 0 {name=l310 lab=vss}
C {sky130_fd_pr/res_generic_nd.sym} 2400 320 0 0 {name=R9 W=10 L=117 model=res_generic_nd spiceprefix=X mult=1}
T {1.4 kOhm, a tenth of R4} 2460 260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2400 290 0 0 {name=l315 lab=load_fast_source}
C {devices/lab_pin.sym} 2400 350 0 0 {name=l316 lab=vss}
C {devices/lab_pin.sym} 2380 320 0 0 {name=l317 lab=vss}

C {sky130_fd_pr/pfet_01v8.sym} 2700 0 0 0 {name=M33 L=0.15 W=200 nf=20 mult=1 ad=29.0 as=31.9 pd=205.8 ps=226.38 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {runs the precharge only during reset and lets its node fall below the filtered gate after it, wide for a 1 mV drop} 2760 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2720 -30 0 0 {name=l318 lab=vdda}
C {devices/lab_pin.sym} 2680 0 0 0 {name=l319 lab=reset_b}
C {devices/lab_pin.sym} 2720 30 0 0 {name=l320 lab=sink_fast_supply}
C {devices/lab_pin.sym} 2720 0 0 0 {name=l321 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 2900 0 0 0 {name=M34 L=0.15 W=200 nf=20 mult=1 ad=29.0 as=31.9 pd=205.8 ps=226.38 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {runs the precharge only during reset and lets its node fall below the filtered gate after it, wide for a 1 mV drop} 2960 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2920 -30 0 0 {name=l322 lab=vdda}
C {devices/lab_pin.sym} 2880 0 0 0 {name=l323 lab=reset_b}
C {devices/lab_pin.sym} 2920 30 0 0 {name=l324 lab=casn_fast_supply}
C {devices/lab_pin.sym} 2920 0 0 0 {name=l325 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 3100 0 0 0 {name=M35 L=0.15 W=200 nf=20 mult=1 ad=29.0 as=31.9 pd=205.8 ps=226.38 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {runs the precharge only during reset and lets its node fall below the filtered gate after it, wide for a 1 mV drop} 3160 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3120 -30 0 0 {name=l326 lab=vdda}
C {devices/lab_pin.sym} 3080 0 0 0 {name=l327 lab=reset_b}
C {devices/lab_pin.sym} 3120 30 0 0 {name=l328 lab=load_fast_supply}
C {devices/lab_pin.sym} 3120 0 0 0 {name=l329 lab=vdda}

C {sky130_fd_pr/nfet_01v8.sym} 3300 0 0 0 {name=M36 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {settles the filtered gate on its own diode after the replica lets go} 3360 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3320 -30 0 0 {name=l330 lab=sink_gate}
C {devices/lab_pin.sym} 3280 0 0 0 {name=l331 lab=bypass}
C {devices/lab_pin.sym} 3320 30 0 0 {name=l332 lab=sink_direct_n}
C {devices/lab_pin.sym} 3320 0 0 0 {name=l333 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3600 0 0 0 {name=M37 L=0.35 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {low-Vt p side} 3660 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3620 -30 0 0 {name=l334 lab=sink_direct_p}
C {devices/lab_pin.sym} 3580 0 0 0 {name=l335 lab=bypass_b}
C {devices/lab_pin.sym} 3620 30 0 0 {name=l336 lab=sink_gate}
C {devices/lab_pin.sym} 3620 0 0 0 {name=l337 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 3300 320 0 0 {name=M38 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {settles the filtered gate on its own diode after the replica lets go} 3360 260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3320 290 0 0 {name=l338 lab=load_gate}
C {devices/lab_pin.sym} 3280 320 0 0 {name=l339 lab=bypass}
C {devices/lab_pin.sym} 3320 350 0 0 {name=l340 lab=load_direct_n}
C {devices/lab_pin.sym} 3320 320 0 0 {name=l341 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3600 320 0 0 {name=M39 L=0.35 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {low-Vt p side} 3660 260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3620 290 0 0 {name=l342 lab=load_direct_p}
C {devices/lab_pin.sym} 3580 320 0 0 {name=l343 lab=bypass_b}
C {devices/lab_pin.sym} 3620 350 0 0 {name=l344 lab=load_gate}
C {devices/lab_pin.sym} 3620 320 0 0 {name=l345 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 3300 640 0 0 {name=M40 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {settles the filtered gate on its own diode after the replica lets go} 3360 580 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3320 610 0 0 {name=l346 lab=casn_gate}
C {devices/lab_pin.sym} 3280 640 0 0 {name=l347 lab=bypass}
C {devices/lab_pin.sym} 3320 670 0 0 {name=l348 lab=casn_direct_n}
C {devices/lab_pin.sym} 3320 640 0 0 {name=l349 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3600 640 0 0 {name=M41 L=0.35 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {low-Vt p side} 3660 580 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3620 610 0 0 {name=l350 lab=casn_direct_p}
C {devices/lab_pin.sym} 3580 640 0 0 {name=l351 lab=bypass_b}
C {devices/lab_pin.sym} 3620 670 0 0 {name=l352 lab=casn_gate}
C {devices/lab_pin.sym} 3620 640 0 0 {name=l353 lab=vdda}

C {sky130_fd_pr/nfet_01v8.sym} 3900 0 0 0 {name=M42 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {closes only once the reset has released} 3960 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3920 -30 0 0 {name=l354 lab=sink_direct_n}
C {devices/lab_pin.sym} 3880 0 0 0 {name=l355 lab=reset_b}
C {devices/lab_pin.sym} 3920 30 0 0 {name=l356 lab=ib}
C {devices/lab_pin.sym} 3920 0 0 0 {name=l357 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4200 0 0 0 {name=M43 L=0.35 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {closes only once the reset has released} 4260 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 4220 -30 0 0 {name=l358 lab=ib}
C {devices/lab_pin.sym} 4180 0 0 0 {name=l359 lab=reset}
C {devices/lab_pin.sym} 4220 30 0 0 {name=l360 lab=sink_direct_p}
C {devices/lab_pin.sym} 4220 0 0 0 {name=l361 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 3900 320 0 0 {name=M44 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {closes only once the reset has released} 3960 260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3920 290 0 0 {name=l362 lab=load_direct_n}
C {devices/lab_pin.sym} 3880 320 0 0 {name=l363 lab=reset_b}
C {devices/lab_pin.sym} 3920 350 0 0 {name=l364 lab=pbias}
C {devices/lab_pin.sym} 3920 320 0 0 {name=l365 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4200 320 0 0 {name=M45 L=0.35 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {closes only once the reset has released} 4260 260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 4220 290 0 0 {name=l366 lab=pbias}
C {devices/lab_pin.sym} 4180 320 0 0 {name=l367 lab=reset}
C {devices/lab_pin.sym} 4220 350 0 0 {name=l368 lab=load_direct_p}
C {devices/lab_pin.sym} 4220 320 0 0 {name=l369 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 3900 640 0 0 {name=M46 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {closes only once the reset has released} 3960 580 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3920 610 0 0 {name=l370 lab=casn_direct_n}
C {devices/lab_pin.sym} 3880 640 0 0 {name=l371 lab=reset_b}
C {devices/lab_pin.sym} 3920 670 0 0 {name=l372 lab=casn}
C {devices/lab_pin.sym} 3920 640 0 0 {name=l373 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4200 640 0 0 {name=M47 L=0.35 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {closes only once the reset has released} 4260 580 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 4220 610 0 0 {name=l374 lab=casn}
C {devices/lab_pin.sym} 4180 640 0 0 {name=l375 lab=reset}
C {devices/lab_pin.sym} 4220 670 0 0 {name=l376 lab=casn_direct_p}
C {devices/lab_pin.sym} 4220 640 0 0 {name=l377 lab=vdda}
