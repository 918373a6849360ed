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
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MFW L=0.5 W=320 nf=16 mult=1 ad=46.4 as=52.2 pd=324.64 ps=365.22 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l201 lab=vdda}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l202 lab=fast_enabled}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l203 lab=en_b}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l204 lab=vdda}
T {off in sleep} 40 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1600 0 0 {name=MFX L=0.5 W=320 nf=16 mult=1 ad=46.4 as=52.2 pd=324.64 ps=365.22 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1570 0 0 {name=l205 lab=fast_enabled}
C {devices/lab_pin.sym} 20 1630 0 0 {name=l206 lab=fast_supply}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l207 lab=bypass_b}
C {devices/lab_pin.sym} 20 1600 0 0 {name=l208 lab=vdda}
T {hold only, eight times the 7.5 uA of MFO, which brings the 12 pF sink gate within 0.2 mV of its awake level by the end of the hold at ss and 70 C (schematic)} 40 1530 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_nd.sym} 360 1200 0 0 {name=RREPF1 W=1 L=577 model=res_generic_nd spiceprefix=X mult=1}
C {devices/lab_pin.sym} 360 1170 0 0 {name=l209 lab=fast_supply}
C {devices/lab_pin.sym} 360 1230 0 0 {name=l210 lab=fast_source}
C {devices/lab_pin.sym} 340 1200 0 0 {name=l211 lab=vss}
T {eight copies of RREP} 400 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_nd.sym} 480 1200 0 0 {name=RREPF2 W=1 L=577 model=res_generic_nd spiceprefix=X mult=1}
C {devices/lab_pin.sym} 480 1170 0 0 {name=l212 lab=fast_supply}
C {devices/lab_pin.sym} 480 1230 0 0 {name=l213 lab=fast_source}
C {devices/lab_pin.sym} 460 1200 0 0 {name=l214 lab=vss}
C {sky130_fd_pr/res_generic_nd.sym} 600 1200 0 0 {name=RREPF3 W=1 L=577 model=res_generic_nd spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 1170 0 0 {name=l215 lab=fast_supply}
C {devices/lab_pin.sym} 600 1230 0 0 {name=l216 lab=fast_source}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l217 lab=vss}
C {sky130_fd_pr/res_generic_nd.sym} 720 1200 0 0 {name=RREPF4 W=1 L=577 model=res_generic_nd spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 1170 0 0 {name=l218 lab=fast_supply}
C {devices/lab_pin.sym} 720 1230 0 0 {name=l219 lab=fast_source}
C {devices/lab_pin.sym} 700 1200 0 0 {name=l220 lab=vss}
C {sky130_fd_pr/res_generic_nd.sym} 840 1200 0 0 {name=RREPF5 W=1 L=577 model=res_generic_nd spiceprefix=X mult=1}
C {devices/lab_pin.sym} 840 1170 0 0 {name=l221 lab=fast_supply}
C {devices/lab_pin.sym} 840 1230 0 0 {name=l222 lab=fast_source}
C {devices/lab_pin.sym} 820 1200 0 0 {name=l223 lab=vss}
C {sky130_fd_pr/res_generic_nd.sym} 960 1200 0 0 {name=RREPF6 W=1 L=577 model=res_generic_nd spiceprefix=X mult=1}
C {devices/lab_pin.sym} 960 1170 0 0 {name=l224 lab=fast_supply}
C {devices/lab_pin.sym} 960 1230 0 0 {name=l225 lab=fast_source}
C {devices/lab_pin.sym} 940 1200 0 0 {name=l226 lab=vss}
C {sky130_fd_pr/res_generic_nd.sym} 1080 1200 0 0 {name=RREPF7 W=1 L=577 model=res_generic_nd spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1080 1170 0 0 {name=l227 lab=fast_supply}
C {devices/lab_pin.sym} 1080 1230 0 0 {name=l228 lab=fast_source}
C {devices/lab_pin.sym} 1060 1200 0 0 {name=l229 lab=vss}
C {sky130_fd_pr/res_generic_nd.sym} 1200 1200 0 0 {name=RREPF8 W=1 L=577 model=res_generic_nd spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 1170 0 0 {name=l230 lab=fast_supply}
C {devices/lab_pin.sym} 1200 1230 0 0 {name=l231 lab=fast_source}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l232 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2040 1200 0 0 {name=MFOF L=1 W=640 nf=32 mult=1 ad=92.8 as=98.6 pd=649.28 ps=689.86 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2060 1170 0 0 {name=l233 lab=fast_source}
C {devices/lab_pin.sym} 2060 1230 0 0 {name=l234 lab=sink_diode}
C {devices/lab_pin.sym} 2020 1200 0 0 {name=l235 lab=fast_gate}
C {devices/lab_pin.sym} 2060 1200 0 0 {name=l236 lab=fast_source}
T {eight copies of MFO} 2080 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1200 0 0 {name=MFG L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 1170 0 0 {name=l237 lab=vref_in}
C {devices/lab_pin.sym} 2420 1230 0 0 {name=l238 lab=fast_gate}
C {devices/lab_pin.sym} 2380 1200 0 0 {name=l239 lab=bypass}
C {devices/lab_pin.sym} 2420 1200 0 0 {name=l240 lab=vss}
T {isolates the copy's gate outside the hold, W 2 so that the gate follows VREF_IN, which took the sink gate from 17 to 6 mV low 1 us into the hold at ss and 70 C (schematic)} 2440 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 1600 0 0 {name=MFD L=0.15 W=80 nf=4 mult=1 ad=11.6 as=17.4 pd=81.16 ps=121.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 1570 0 0 {name=l241 lab=sink_diode}
C {devices/lab_pin.sym} 380 1630 0 0 {name=l242 lab=fast_drain}
C {devices/lab_pin.sym} 340 1600 0 0 {name=l243 lab=bypass_late}
C {devices/lab_pin.sym} 380 1600 0 0 {name=l244 lab=vdda}
T {hold only} 400 1530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 1600 0 0 {name=MSDF L=4 W=128 nf=16 mult=1 ad=18.56 as=20.88 pd=68.64 ps=77.22 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 740 1570 0 0 {name=l245 lab=fast_drain}
C {devices/lab_pin.sym} 740 1630 0 0 {name=l246 lab=fast_diode_source}
C {devices/lab_pin.sym} 700 1600 0 0 {name=l247 lab=sink_diode}
C {devices/lab_pin.sym} 740 1600 0 0 {name=l248 lab=vss}
T {eight copies of MSD} 760 1530 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1080 1600 0 0 {name=RSDF1 W=0.35 L=61 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1080 1570 0 0 {name=l249 lab=fast_diode_source}
C {devices/lab_pin.sym} 1080 1630 0 0 {name=l250 lab=vss}
C {devices/lab_pin.sym} 1060 1600 0 0 {name=l251 lab=vss}
T {eight copies of RSD} 1120 1530 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 1600 0 0 {name=RSDF2 W=0.35 L=61 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 1570 0 0 {name=l252 lab=fast_diode_source}
C {devices/lab_pin.sym} 1200 1630 0 0 {name=l253 lab=vss}
C {devices/lab_pin.sym} 1180 1600 0 0 {name=l254 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1320 1600 0 0 {name=RSDF3 W=0.35 L=61 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1320 1570 0 0 {name=l255 lab=fast_diode_source}
C {devices/lab_pin.sym} 1320 1630 0 0 {name=l256 lab=vss}
C {devices/lab_pin.sym} 1300 1600 0 0 {name=l257 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1440 1600 0 0 {name=RSDF4 W=0.35 L=61 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1440 1570 0 0 {name=l258 lab=fast_diode_source}
C {devices/lab_pin.sym} 1440 1630 0 0 {name=l259 lab=vss}
C {devices/lab_pin.sym} 1420 1600 0 0 {name=l260 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1560 1600 0 0 {name=RSDF5 W=0.35 L=61 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1560 1570 0 0 {name=l261 lab=fast_diode_source}
C {devices/lab_pin.sym} 1560 1630 0 0 {name=l262 lab=vss}
C {devices/lab_pin.sym} 1540 1600 0 0 {name=l263 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1680 1600 0 0 {name=RSDF6 W=0.35 L=61 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1680 1570 0 0 {name=l264 lab=fast_diode_source}
C {devices/lab_pin.sym} 1680 1630 0 0 {name=l265 lab=vss}
C {devices/lab_pin.sym} 1660 1600 0 0 {name=l266 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1800 1600 0 0 {name=RSDF7 W=0.35 L=61 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 1570 0 0 {name=l267 lab=fast_diode_source}
C {devices/lab_pin.sym} 1800 1630 0 0 {name=l268 lab=vss}
C {devices/lab_pin.sym} 1780 1600 0 0 {name=l269 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1920 1600 0 0 {name=RSDF8 W=0.35 L=61 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1920 1570 0 0 {name=l270 lab=fast_diode_source}
C {devices/lab_pin.sym} 1920 1630 0 0 {name=l271 lab=vss}
C {devices/lab_pin.sym} 1900 1600 0 0 {name=l272 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2640 1600 0 0 {name=RLATE W=0.35 L=216 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2640 1570 0 0 {name=l273 lab=bypass_b}
C {devices/lab_pin.sym} 2640 1630 0 0 {name=l274 lab=bypass_late}
C {devices/lab_pin.sym} 2620 1600 0 0 {name=l275 lab=vss}
T {200 kOhm into the gate of MFD, so that the copy leaves the sink diode after the sink gate switch has opened, which takes the gate's step at the end of the hold from 2.7 to 0.6 mV at fast (schematic)} 2680 1530 0 0 0.2 0.2 {}
