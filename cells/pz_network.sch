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
C {devices/iopin.sym} -400 240 0 0 {name=p6 lab=vdda}
C {devices/ipin.sym} -400 280 0 0 {name=p7 lab=bypass}
C {devices/ipin.sym} -400 320 0 0 {name=p8 lab=bypass_b}
C {devices/ipin.sym} -400 360 0 0 {name=p9 lab=range}
C {devices/ipin.sym} -400 400 0 0 {name=p10 lab=range_b}
C {devices/ipin.sym} -400 440 0 0 {name=p11 lab=vref_in}
C {devices/ipin.sym} -400 480 0 0 {name=p12 lab=en_b}
C {devices/opin.sym} -400 520 0 0 {name=p13 lab=sink_diode}
C {devices/iopin.sym} -400 560 0 0 {name=p14 lab=sink_gate}
C {sky130_fd_pr/res_generic_nd.sym} 0 0 0 0 {name=RSB W=1 L=102 model=res_generic_nd spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=csa_out}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=rs_mid}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=vss}
T {12.0 kOhm, 46 ns with Cpz, shorted in the 120 fC range so that both ranges have the same pole sum} 40 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 0 0 0 {name=MRN L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 -30 0 0 {name=l4 lab=csa_out}
C {devices/lab_pin.sym} 380 30 0 0 {name=l5 lab=rs_mid}
C {devices/lab_pin.sym} 340 0 0 0 {name=l6 lab=range_b}
C {devices/lab_pin.sym} 380 0 0 0 {name=l7 lab=vss}
T {range switch, on in the 120 fC range} 400 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_nd.sym} 1080 0 0 0 {name=RSA W=1 L=25 model=res_generic_nd spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1080 -30 0 0 {name=l8 lab=rs_mid}
C {devices/lab_pin.sym} 1080 30 0 0 {name=l9 lab=rs_cpz}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l10 lab=vss}
T {2.9 kOhm, 11 ns with Cpz in both ranges, keeps the reset loop at 70 deg} 1120 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 0 0 0 {name=CPZ model=cap_mim_m3_1 W=6.32 L=6.32 MF=48 spiceprefix=X}
C {devices/lab_pin.sym} 1440 -30 0 0 {name=l11 lab=rs_cpz}
C {devices/lab_pin.sym} 1440 30 0 0 {name=l12 lab=vg}
T {48 Cu, N 16 with Cf1} 1480 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=MPZ L=4 W=20.16 nf=48 mult=1 ad=2.9232 as=3.045 pd=34.08 ps=35.5 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 -30 0 0 {name=l13 lab=csa_out}
C {devices/lab_pin.sym} 700 0 0 0 {name=l14 lab=vgf}
C {devices/lab_pin.sym} 740 30 0 0 {name=l15 lab=vg}
C {devices/lab_pin.sym} 740 0 0 0 {name=l16 lab=vss}
T {48 Mu, 16 times Mf1, 0.92 MOhm at tt} 760 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_nd.sym} 2160 0 0 0 {name=R2 W=1 L=564 model=res_generic_nd spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2160 -30 0 0 {name=l17 lab=vg}
C {devices/lab_pin.sym} 2160 30 0 0 {name=l18 lab=out}
C {devices/lab_pin.sym} 2140 0 0 0 {name=l19 lab=vss}
T {67 kOhm, R2 C2 96 ns} 2200 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2520 0 0 0 {name=C2 model=cap_mim_m3_1 W=6.32 L=6.32 MF=18 spiceprefix=X}
C {devices/lab_pin.sym} 2520 -30 0 0 {name=l20 lab=vg}
C {devices/lab_pin.sym} 2520 30 0 0 {name=l21 lab=out}
T {18 Cu, sets the 60 fC amplitude at 0.504 V at tt (channel bench)} 2560 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3240 0 0 0 {name=MRP L=0.35 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3260 30 0 0 {name=l24 lab=rs_mid}
C {devices/lab_pin.sym} 3260 -30 0 0 {name=l25 lab=csa_out}
C {devices/lab_pin.sym} 3220 0 0 0 {name=l26 lab=range}
C {devices/lab_pin.sym} 3260 0 0 0 {name=l27 lab=vdda}
T {low-Vt p side, passes the CSA output at the fast corner} 3280 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 400 0 0 {name=MSO L=4 W=16 nf=2 mult=1 ad=2.32 as=4.64 pd=8.58 ps=17.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=l28 lab=vg}
C {devices/lab_pin.sym} 20 430 0 0 {name=l29 lab=sink_source}
C {devices/lab_pin.sym} -20 400 0 0 {name=l30 lab=sink_gate}
C {devices/lab_pin.sym} 20 400 0 0 {name=l31 lab=vss}
T {7.5 uA, 133 mV over Vdsat at slow with 1.12 times full scale} 40 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 360 400 0 0 {name=RSO W=0.35 L=61 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 360 370 0 0 {name=l32 lab=sink_source}
C {devices/lab_pin.sym} 360 430 0 0 {name=l33 lab=vss}
C {devices/lab_pin.sym} 340 400 0 0 {name=l34 lab=vss}
T {62 kOhm, 0.46 V of degeneration, the sink's noise is this resistor's} 400 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 400 0 0 {name=CSF model=cap_mim_m3_1 W=6.32 L=6.32 MF=150 spiceprefix=X}
C {devices/lab_pin.sym} 720 370 0 0 {name=l35 lab=sink_gate}
C {devices/lab_pin.sym} 720 430 0 0 {name=l36 lab=vss}
T {12 pF, with the 20 MOhm filter resistor in the bias cell a corner of 660 Hz} 760 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MSW L=0.5 W=20 nf=1 mult=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 830 0 0 {name=l37 lab=supply}
C {devices/lab_pin.sym} 20 770 0 0 {name=l38 lab=vdda}
C {devices/lab_pin.sym} -20 800 0 0 {name=l39 lab=en_b}
C {devices/lab_pin.sym} 20 800 0 0 {name=l40 lab=vdda}
T {off in sleep, at the current density of MFW and MFX so that their drops match} 40 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_nd.sym} 360 800 0 0 {name=RREP W=1 L=577 model=res_generic_nd spiceprefix=X mult=1}
C {devices/lab_pin.sym} 360 770 0 0 {name=l41 lab=supply}
C {devices/lab_pin.sym} 360 830 0 0 {name=l42 lab=follower_source}
C {devices/lab_pin.sym} 340 800 0 0 {name=l43 lab=vss}
T {68 kOhm, 1.1 times the conductance of R2, takes out most of VREF_IN} 400 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 800 0 0 {name=MFO L=1 W=80 nf=4 mult=1 ad=11.6 as=17.4 pd=81.16 ps=121.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 740 830 0 0 {name=l44 lab=sink_diode}
C {devices/lab_pin.sym} 740 770 0 0 {name=l45 lab=follower_source}
C {devices/lab_pin.sym} 700 800 0 0 {name=l46 lab=vref_in}
C {devices/lab_pin.sym} 740 800 0 0 {name=l47 lab=follower_source}
T {Vsg 0.46 V at tt, the PZ baseline sits at vdda less 0.41 V (0.57 V at slow, 0.25 V at fast)} 760 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1080 800 0 0 {name=MSD L=4 W=16 nf=2 mult=1 ad=2.32 as=4.64 pd=8.58 ps=17.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1100 770 0 0 {name=l48 lab=sink_diode}
C {devices/lab_pin.sym} 1100 830 0 0 {name=l49 lab=diode_source}
C {devices/lab_pin.sym} 1060 800 0 0 {name=l50 lab=sink_diode}
C {devices/lab_pin.sym} 1100 800 0 0 {name=l51 lab=vss}
T {diode of the sink, 7.5 uA} 1120 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1440 800 0 0 {name=RSD W=0.35 L=61 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1440 770 0 0 {name=l52 lab=diode_source}
C {devices/lab_pin.sym} 1440 830 0 0 {name=l53 lab=vss}
C {devices/lab_pin.sym} 1420 800 0 0 {name=l54 lab=vss}
T {equal to RSO} 1480 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MFW L=0.5 W=160 nf=8 mult=1 ad=23.2 as=29 pd=162.32 ps=202.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l55 lab=fast_enabled}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l56 lab=vdda}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l57 lab=en_b}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l58 lab=vdda}
T {off in sleep} 40 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1600 0 0 {name=MFX L=0.5 W=160 nf=8 mult=1 ad=23.2 as=29 pd=162.32 ps=202.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1630 0 0 {name=l59 lab=fast_supply}
C {devices/lab_pin.sym} 20 1570 0 0 {name=l60 lab=fast_enabled}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l61 lab=bypass_b}
C {devices/lab_pin.sym} 20 1600 0 0 {name=l62 lab=vdda}
T {hold only, four times the current into the sink gate} 40 1530 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_nd.sym} 360 1200 0 0 {name=RREPF1 W=1 L=577 model=res_generic_nd spiceprefix=X mult=1}
C {devices/lab_pin.sym} 360 1170 0 0 {name=l63 lab=fast_supply}
C {devices/lab_pin.sym} 360 1230 0 0 {name=l64 lab=fast_source}
C {devices/lab_pin.sym} 340 1200 0 0 {name=l65 lab=vss}
T {four copies of RREP} 400 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_nd.sym} 480 1200 0 0 {name=RREPF2 W=1 L=577 model=res_generic_nd spiceprefix=X mult=1}
C {devices/lab_pin.sym} 480 1170 0 0 {name=l66 lab=fast_supply}
C {devices/lab_pin.sym} 480 1230 0 0 {name=l67 lab=fast_source}
C {devices/lab_pin.sym} 460 1200 0 0 {name=l68 lab=vss}
C {sky130_fd_pr/res_generic_nd.sym} 600 1200 0 0 {name=RREPF3 W=1 L=577 model=res_generic_nd spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 1170 0 0 {name=l69 lab=fast_supply}
C {devices/lab_pin.sym} 600 1230 0 0 {name=l70 lab=fast_source}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l71 lab=vss}
C {sky130_fd_pr/res_generic_nd.sym} 720 1200 0 0 {name=RREPF4 W=1 L=577 model=res_generic_nd spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 1170 0 0 {name=l72 lab=fast_supply}
C {devices/lab_pin.sym} 720 1230 0 0 {name=l73 lab=fast_source}
C {devices/lab_pin.sym} 700 1200 0 0 {name=l74 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 1200 0 0 {name=MFOF L=1 W=320 nf=16 mult=1 ad=46.4 as=52.2 pd=324.64 ps=365.22 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1100 1230 0 0 {name=l75 lab=sink_diode}
C {devices/lab_pin.sym} 1100 1170 0 0 {name=l76 lab=fast_source}
C {devices/lab_pin.sym} 1060 1200 0 0 {name=l77 lab=fast_gate}
C {devices/lab_pin.sym} 1100 1200 0 0 {name=l78 lab=fast_source}
T {four copies of MFO} 1120 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1200 0 0 {name=MFG L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 1170 0 0 {name=l79 lab=vref_in}
C {devices/lab_pin.sym} 1460 1230 0 0 {name=l80 lab=fast_gate}
C {devices/lab_pin.sym} 1420 1200 0 0 {name=l81 lab=bypass}
C {devices/lab_pin.sym} 1460 1200 0 0 {name=l82 lab=vss}
T {isolates the copy's gate outside the hold, so that its channel charge stays off VREF_IN} 1480 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 1600 0 0 {name=MFD L=0.15 W=40 nf=2 mult=1 ad=5.8 as=11.6 pd=40.58 ps=81.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 1630 0 0 {name=l83 lab=fast_drain}
C {devices/lab_pin.sym} 380 1570 0 0 {name=l84 lab=sink_diode}
C {devices/lab_pin.sym} 340 1600 0 0 {name=l85 lab=bypass_b}
C {devices/lab_pin.sym} 380 1600 0 0 {name=l86 lab=vdda}
T {hold only} 400 1530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 1600 0 0 {name=MSDF L=4 W=64 nf=8 mult=1 ad=9.28 as=11.6 pd=34.32 ps=42.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 740 1570 0 0 {name=l87 lab=fast_drain}
C {devices/lab_pin.sym} 740 1630 0 0 {name=l88 lab=fast_diode_source}
C {devices/lab_pin.sym} 700 1600 0 0 {name=l89 lab=sink_diode}
C {devices/lab_pin.sym} 740 1600 0 0 {name=l90 lab=vss}
T {four copies of MSD} 760 1530 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1080 1600 0 0 {name=RSDF1 W=0.35 L=61 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1080 1570 0 0 {name=l91 lab=fast_diode_source}
C {devices/lab_pin.sym} 1080 1630 0 0 {name=l92 lab=vss}
C {devices/lab_pin.sym} 1060 1600 0 0 {name=l93 lab=vss}
T {four copies of RSD} 1120 1530 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 1600 0 0 {name=RSDF2 W=0.35 L=61 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 1570 0 0 {name=l94 lab=fast_diode_source}
C {devices/lab_pin.sym} 1200 1630 0 0 {name=l95 lab=vss}
C {devices/lab_pin.sym} 1180 1600 0 0 {name=l96 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1320 1600 0 0 {name=RSDF3 W=0.35 L=61 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1320 1570 0 0 {name=l97 lab=fast_diode_source}
C {devices/lab_pin.sym} 1320 1630 0 0 {name=l98 lab=vss}
C {devices/lab_pin.sym} 1300 1600 0 0 {name=l99 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1440 1600 0 0 {name=RSDF4 W=0.35 L=61 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1440 1570 0 0 {name=l100 lab=fast_diode_source}
C {devices/lab_pin.sym} 1440 1630 0 0 {name=l101 lab=vss}
C {devices/lab_pin.sym} 1420 1600 0 0 {name=l102 lab=vss}
