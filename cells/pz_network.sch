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
C {sky130_fd_pr/res_generic_nd.sym} 0 0 0 0 {name=RSB W=1 L=97 model=res_generic_nd spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=csa_out}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=rs_mid}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=vss}
T {SET} 40 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 0 0 0 {name=MRN L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 -30 0 0 {name=l4 lab=csa_out}
C {devices/lab_pin.sym} 380 30 0 0 {name=l5 lab=rs_mid}
C {devices/lab_pin.sym} 340 0 0 0 {name=l6 lab=range_b}
C {devices/lab_pin.sym} 380 0 0 0 {name=l7 lab=vss}
T {SET} 400 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3240 0 0 0 {name=MRP L=0.35 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3260 30 0 0 {name=l8 lab=rs_mid}
C {devices/lab_pin.sym} 3260 -30 0 0 {name=l9 lab=csa_out}
C {devices/lab_pin.sym} 3220 0 0 0 {name=l10 lab=range}
C {devices/lab_pin.sym} 3260 0 0 0 {name=l11 lab=vdda}
T {SET} 3280 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_nd.sym} 1080 0 0 0 {name=RSA W=1 L=10 model=res_generic_nd spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1080 -30 0 0 {name=l12 lab=rs_mid}
C {devices/lab_pin.sym} 1080 30 0 0 {name=l13 lab=rs_cpz}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l14 lab=vss}
T {SET} 1120 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 0 0 0 {name=CPZ model=cap_mim_m3_1 W=6.32 L=6.32 MF=48 spiceprefix=X}
C {devices/lab_pin.sym} 1440 -30 0 0 {name=l15 lab=rs_cpz}
C {devices/lab_pin.sym} 1440 30 0 0 {name=l16 lab=vg}
T {48 Cu, N 16 with Cf1} 1480 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=MPZ L=4 W=20.16 nf=48 mult=1 ad=2.9232 as=3.045 pd=34.08 ps=35.5 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 -30 0 0 {name=l90 lab=csa_out}
C {devices/lab_pin.sym} 700 0 0 0 {name=l91 lab=vgf}
C {devices/lab_pin.sym} 740 30 0 0 {name=l92 lab=vg}
C {devices/lab_pin.sym} 740 0 0 0 {name=l93 lab=vss}
T {48 Mu, 16 times Mf1} 760 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_nd.sym} 2160 0 0 0 {name=R2 W=1 L=635 model=res_generic_nd spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2160 -30 0 0 {name=l21 lab=vg}
C {devices/lab_pin.sym} 2160 30 0 0 {name=l22 lab=out}
C {devices/lab_pin.sym} 2140 0 0 0 {name=l23 lab=vss}
T {SET} 2200 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2520 0 0 0 {name=C2 model=cap_mim_m3_1 W=6.32 L=6.32 MF=16 spiceprefix=X}
C {devices/lab_pin.sym} 2520 -30 0 0 {name=l24 lab=vg}
C {devices/lab_pin.sym} 2520 30 0 0 {name=l25 lab=out}
T {SET} 2560 -70 0 0 0.2 0.2 {}
C {devices/capa.sym} 2880 0 0 0 {name=CVG m=1 value=0.1p footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2880 -30 0 0 {name=l26 lab=vg}
C {devices/lab_pin.sym} 2880 30 0 0 {name=l27 lab=vss}
T {wire load} 2920 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 400 0 0 {name=MSO L=4 W=16 nf=2 mult=1 ad=2.32 as=4.64 pd=8.58 ps=17.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=l28 lab=vg}
C {devices/lab_pin.sym} 20 430 0 0 {name=l29 lab=sink_source}
C {devices/lab_pin.sym} -20 400 0 0 {name=l30 lab=sink_gate}
C {devices/lab_pin.sym} 20 400 0 0 {name=l31 lab=vss}
T {SET} 40 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 360 400 0 0 {name=RSO W=0.35 L=61 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 360 370 0 0 {name=l32 lab=sink_source}
C {devices/lab_pin.sym} 360 430 0 0 {name=l33 lab=vss}
C {devices/lab_pin.sym} 340 400 0 0 {name=l34 lab=vss}
T {SET} 400 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 400 0 0 {name=CSF model=cap_mim_m3_1 W=6.32 L=6.32 MF=100 spiceprefix=X}
C {devices/lab_pin.sym} 720 370 0 0 {name=l35 lab=sink_gate}
C {devices/lab_pin.sym} 720 430 0 0 {name=l36 lab=vss}
T {SET} 760 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MSW L=0.15 W=10 nf=2 mult=1 ad=1.45 as=2.9 pd=5.58 ps=11.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 830 0 0 {name=l37 lab=supply}
C {devices/lab_pin.sym} 20 770 0 0 {name=l38 lab=vdda}
C {devices/lab_pin.sym} -20 800 0 0 {name=l39 lab=en_b}
C {devices/lab_pin.sym} 20 800 0 0 {name=l40 lab=vdda}
T {SET} 40 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_nd.sym} 360 800 0 0 {name=RREP W=1 L=577 model=res_generic_nd spiceprefix=X mult=1}
C {devices/lab_pin.sym} 360 770 0 0 {name=l41 lab=supply}
C {devices/lab_pin.sym} 360 830 0 0 {name=l42 lab=follower_source}
C {devices/lab_pin.sym} 340 800 0 0 {name=l43 lab=vss}
T {SET} 400 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 800 0 0 {name=MFO L=1 W=80 nf=16 mult=1 ad=11.6 as=13.05 pd=48.64 ps=54.72 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 740 830 0 0 {name=l44 lab=sink_diode}
C {devices/lab_pin.sym} 740 770 0 0 {name=l45 lab=follower_source}
C {devices/lab_pin.sym} 700 800 0 0 {name=l46 lab=vref_in}
C {devices/lab_pin.sym} 740 800 0 0 {name=l47 lab=follower_source}
T {SET} 760 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1080 800 0 0 {name=MSD L=4 W=16 nf=2 mult=1 ad=2.32 as=4.64 pd=8.58 ps=17.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1100 770 0 0 {name=l48 lab=sink_diode}
C {devices/lab_pin.sym} 1100 830 0 0 {name=l49 lab=diode_source}
C {devices/lab_pin.sym} 1060 800 0 0 {name=l50 lab=sink_diode}
C {devices/lab_pin.sym} 1100 800 0 0 {name=l51 lab=vss}
T {SET} 1120 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1440 800 0 0 {name=RSD W=0.35 L=61 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1440 770 0 0 {name=l52 lab=diode_source}
C {devices/lab_pin.sym} 1440 830 0 0 {name=l53 lab=vss}
C {devices/lab_pin.sym} 1420 800 0 0 {name=l54 lab=vss}
T {SET} 1480 730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MFB L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l55 lab=fast_supply}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l56 lab=supply}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l57 lab=bypass_b}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l58 lab=vdda}
T {SET} 40 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_nd.sym} 360 1200 0 0 {name=RREPF W=9 L=577 model=res_generic_nd spiceprefix=X mult=1}
C {devices/lab_pin.sym} 360 1170 0 0 {name=l59 lab=fast_supply}
C {devices/lab_pin.sym} 360 1230 0 0 {name=l60 lab=fast_source}
C {devices/lab_pin.sym} 340 1200 0 0 {name=l61 lab=vss}
T {SET} 400 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 1200 0 0 {name=MFOF L=1 W=720 nf=144 mult=1 ad=26.1 as=27.55 pd=100.44 ps=106.02 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 740 1230 0 0 {name=l62 lab=sink_diode}
C {devices/lab_pin.sym} 740 1170 0 0 {name=l63 lab=fast_source}
C {devices/lab_pin.sym} 700 1200 0 0 {name=l64 lab=vref_in}
C {devices/lab_pin.sym} 740 1200 0 0 {name=l65 lab=fast_source}
T {SET} 760 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 1200 0 0 {name=MFD L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 1170 0 0 {name=l66 lab=sink_diode}
C {devices/lab_pin.sym} 1100 1230 0 0 {name=l67 lab=fast_drain}
C {devices/lab_pin.sym} 1060 1200 0 0 {name=l68 lab=bypass}
C {devices/lab_pin.sym} 1100 1200 0 0 {name=l69 lab=vss}
T {SET} 1120 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1440 1200 0 0 {name=MSDF L=4 W=144 nf=18 mult=1 ad=20.88 as=23.2 pd=77.22 ps=85.8 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1460 1170 0 0 {name=l70 lab=fast_drain}
C {devices/lab_pin.sym} 1460 1230 0 0 {name=l71 lab=fast_diode_source}
C {devices/lab_pin.sym} 1420 1200 0 0 {name=l72 lab=sink_diode}
C {devices/lab_pin.sym} 1460 1200 0 0 {name=l73 lab=vss}
T {SET} 1480 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 1200 0 0 {name=RSDF W=3.15 L=61 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 1170 0 0 {name=l74 lab=fast_diode_source}
C {devices/lab_pin.sym} 1800 1230 0 0 {name=l75 lab=vss}
C {devices/lab_pin.sym} 1780 1200 0 0 {name=l76 lab=vss}
T {SET} 1840 1130 0 0 0.2 0.2 {}
