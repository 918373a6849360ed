v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vdda}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=iref}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=en}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=en_b}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=reset}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=reset_b}
C {devices/ipin.sym} -400 280 0 0 {name=p8 lab=bypass}
C {devices/ipin.sym} -400 320 0 0 {name=p9 lab=bypass_b}
C {devices/opin.sym} -400 360 0 0 {name=p10 lab=vref_in}
C {devices/opin.sym} -400 400 0 0 {name=p11 lab=vgf}
C {devices/opin.sym} -400 440 0 0 {name=p12 lab=vbl}
C {devices/opin.sym} -400 480 0 0 {name=p13 lab=ib_csa}
C {devices/opin.sym} -400 520 0 0 {name=p14 lab=ib_pz}
C {devices/opin.sym} -400 560 0 0 {name=p15 lab=ib_sh}
C {devices/opin.sym} -400 600 0 0 {name=p16 lab=ib_sk}
C {devices/opin.sym} -400 640 0 0 {name=p17 lab=ib_buf}
C {devices/opin.sym} -400 680 0 0 {name=p18 lab=ib_ref}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=iref}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=en}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=nref}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {opens iref in sleep} 60 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=M2 L=8 W=8 nf=4 mult=1 ad=1.16 as=1.74 pd=9.16 ps=13.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 130 0 0 {name=l5 lab=nref}
C {devices/lab_pin.sym} -20 160 0 0 {name=l6 lab=nref}
C {devices/lab_pin.sym} 20 190 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 160 0 0 {name=l8 lab=vss}
T {10 uA reference diode} 60 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 320 0 0 {name=M3 L=8 W=8 nf=4 mult=1 ad=1.16 as=1.74 pd=9.16 ps=13.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 290 0 0 {name=l9 lab=pref}
C {devices/lab_pin.sym} -20 320 0 0 {name=l10 lab=nref}
C {devices/lab_pin.sym} 20 350 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 20 320 0 0 {name=l12 lab=vss}
T {10 uA, large area for low 1/f noise} 60 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 480 0 0 {name=M4 L=2 W=16 nf=4 mult=1 ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 510 0 0 {name=l13 lab=pref}
C {devices/lab_pin.sym} -20 480 0 0 {name=l14 lab=pref}
C {devices/lab_pin.sym} 20 450 0 0 {name=l15 lab=vdda}
C {devices/lab_pin.sym} 20 480 0 0 {name=l16 lab=vdda}
T {mirror diode 10 uA, small gate line that settles in the hold time} 60 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 640 0 0 {name=M5 L=8 W=2.15 nf=1 mult=1 ad=0.6235 as=0.6235 pd=4.88 ps=4.88 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 610 0 0 {name=l17 lab=pcas}
C {devices/lab_pin.sym} -20 640 0 0 {name=l18 lab=nref}
C {devices/lab_pin.sym} 20 670 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 20 640 0 0 {name=l20 lab=vss}
T {2.5 uA} 60 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=M6 L=2 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 830 0 0 {name=l21 lab=pcas}
C {devices/lab_pin.sym} -20 800 0 0 {name=l22 lab=pcas}
C {devices/lab_pin.sym} 20 770 0 0 {name=l23 lab=vdda}
C {devices/lab_pin.sym} 20 800 0 0 {name=l24 lab=vdda}
T {cascode bias, 0.2 V on the sources} 60 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 960 0 0 {name=M7 L=2 W=16 nf=4 mult=1 ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 990 0 0 {name=l25 lab=ib_csa_source}
C {devices/lab_pin.sym} -20 960 0 0 {name=l26 lab=pref}
C {devices/lab_pin.sym} 20 930 0 0 {name=l27 lab=vdda}
C {devices/lab_pin.sym} 20 960 0 0 {name=l28 lab=vdda}
T {10 uA, equal to the diode} 60 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1120 0 0 {name=M8 L=1 W=8 nf=4 mult=1 ad=1.16 as=1.74 pd=9.16 ps=13.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1150 0 0 {name=l29 lab=ib_csa}
C {devices/lab_pin.sym} -20 1120 0 0 {name=l30 lab=pcas}
C {devices/lab_pin.sym} 20 1090 0 0 {name=l31 lab=ib_csa_source}
C {devices/lab_pin.sym} 20 1120 0 0 {name=l32 lab=vdda}
T {cascode, out to vdda - 0.4 V} 60 1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l33 lab=ib_csa}
C {devices/lab_pin.sym} 280 0 0 0 {name=l34 lab=en_b}
C {devices/lab_pin.sym} 320 30 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 320 0 0 0 {name=l36 lab=vss}
T {line to vss in sleep} 360 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 160 0 0 {name=M10 L=2 W=16 nf=4 mult=1 ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 190 0 0 {name=l37 lab=ib_pz_source}
C {devices/lab_pin.sym} 280 160 0 0 {name=l38 lab=pref}
C {devices/lab_pin.sym} 320 130 0 0 {name=l39 lab=vdda}
C {devices/lab_pin.sym} 320 160 0 0 {name=l40 lab=vdda}
T {10 uA, equal to the diode} 360 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 320 0 0 {name=M11 L=1 W=8 nf=4 mult=1 ad=1.16 as=1.74 pd=9.16 ps=13.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 350 0 0 {name=l41 lab=ib_pz}
C {devices/lab_pin.sym} 280 320 0 0 {name=l42 lab=pcas}
C {devices/lab_pin.sym} 320 290 0 0 {name=l43 lab=ib_pz_source}
C {devices/lab_pin.sym} 320 320 0 0 {name=l44 lab=vdda}
T {cascode, out to vdda - 0.4 V} 360 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 480 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 450 0 0 {name=l45 lab=ib_pz}
C {devices/lab_pin.sym} 280 480 0 0 {name=l46 lab=en_b}
C {devices/lab_pin.sym} 320 510 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 320 480 0 0 {name=l48 lab=vss}
T {line to vss in sleep} 360 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 640 0 0 {name=M13 L=2 W=16 nf=4 mult=1 ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 670 0 0 {name=l49 lab=ib_sh_source}
C {devices/lab_pin.sym} 280 640 0 0 {name=l50 lab=pref}
C {devices/lab_pin.sym} 320 610 0 0 {name=l51 lab=vdda}
C {devices/lab_pin.sym} 320 640 0 0 {name=l52 lab=vdda}
T {10 uA, equal to the diode} 360 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 800 0 0 {name=M14 L=1 W=8 nf=4 mult=1 ad=1.16 as=1.74 pd=9.16 ps=13.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 830 0 0 {name=l53 lab=ib_sh}
C {devices/lab_pin.sym} 280 800 0 0 {name=l54 lab=pcas}
C {devices/lab_pin.sym} 320 770 0 0 {name=l55 lab=ib_sh_source}
C {devices/lab_pin.sym} 320 800 0 0 {name=l56 lab=vdda}
T {cascode, out to vdda - 0.4 V} 360 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 960 0 0 {name=M15 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 930 0 0 {name=l57 lab=ib_sh}
C {devices/lab_pin.sym} 280 960 0 0 {name=l58 lab=en_b}
C {devices/lab_pin.sym} 320 990 0 0 {name=l59 lab=vss}
C {devices/lab_pin.sym} 320 960 0 0 {name=l60 lab=vss}
T {line to vss in sleep} 360 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1120 0 0 {name=M16 L=2 W=16 nf=4 mult=1 ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1150 0 0 {name=l61 lab=ib_sk_source}
C {devices/lab_pin.sym} 280 1120 0 0 {name=l62 lab=pref}
C {devices/lab_pin.sym} 320 1090 0 0 {name=l63 lab=vdda}
C {devices/lab_pin.sym} 320 1120 0 0 {name=l64 lab=vdda}
T {10 uA, equal to the diode} 360 1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=M17 L=1 W=8 nf=4 mult=1 ad=1.16 as=1.74 pd=9.16 ps=13.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 30 0 0 {name=l65 lab=ib_sk}
C {devices/lab_pin.sym} 580 0 0 0 {name=l66 lab=pcas}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l67 lab=ib_sk_source}
C {devices/lab_pin.sym} 620 0 0 0 {name=l68 lab=vdda}
T {cascode, out to vdda - 0.4 V} 660 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 160 0 0 {name=M18 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 130 0 0 {name=l69 lab=ib_sk}
C {devices/lab_pin.sym} 580 160 0 0 {name=l70 lab=en_b}
C {devices/lab_pin.sym} 620 190 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 620 160 0 0 {name=l72 lab=vss}
T {line to vss in sleep} 660 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 320 0 0 {name=M19 L=2 W=16 nf=4 mult=1 ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 350 0 0 {name=l73 lab=ib_buf_source}
C {devices/lab_pin.sym} 580 320 0 0 {name=l74 lab=pref}
C {devices/lab_pin.sym} 620 290 0 0 {name=l75 lab=vdda}
C {devices/lab_pin.sym} 620 320 0 0 {name=l76 lab=vdda}
T {10 uA, equal to the diode} 660 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 480 0 0 {name=M20 L=1 W=8 nf=4 mult=1 ad=1.16 as=1.74 pd=9.16 ps=13.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 510 0 0 {name=l77 lab=ib_buf}
C {devices/lab_pin.sym} 580 480 0 0 {name=l78 lab=pcas}
C {devices/lab_pin.sym} 620 450 0 0 {name=l79 lab=ib_buf_source}
C {devices/lab_pin.sym} 620 480 0 0 {name=l80 lab=vdda}
T {cascode, out to vdda - 0.4 V} 660 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 640 0 0 {name=M21 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 610 0 0 {name=l81 lab=ib_buf}
C {devices/lab_pin.sym} 580 640 0 0 {name=l82 lab=en_b}
C {devices/lab_pin.sym} 620 670 0 0 {name=l83 lab=vss}
C {devices/lab_pin.sym} 620 640 0 0 {name=l84 lab=vss}
T {line to vss in sleep} 660 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2520 320 0 0 {name=M54 L=2 W=16 nf=4 mult=1 ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2540 350 0 0 {name=l226 lab=ib_ref_source}
C {devices/lab_pin.sym} 2500 320 0 0 {name=l227 lab=pref}
C {devices/lab_pin.sym} 2540 290 0 0 {name=l228 lab=vdda}
C {devices/lab_pin.sym} 2540 320 0 0 {name=l229 lab=vdda}
T {10 uA, equal to the diode} 2580 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2520 480 0 0 {name=M55 L=1 W=8 nf=4 mult=1 ad=1.16 as=1.74 pd=9.16 ps=13.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2540 510 0 0 {name=l230 lab=ib_ref}
C {devices/lab_pin.sym} 2500 480 0 0 {name=l231 lab=pcas}
C {devices/lab_pin.sym} 2540 450 0 0 {name=l232 lab=ib_ref_source}
C {devices/lab_pin.sym} 2540 480 0 0 {name=l233 lab=vdda}
T {cascode, out to vdda - 0.4 V} 2580 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2520 640 0 0 {name=M56 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2540 610 0 0 {name=l234 lab=ib_ref}
C {devices/lab_pin.sym} 2500 640 0 0 {name=l235 lab=en_b}
C {devices/lab_pin.sym} 2540 670 0 0 {name=l236 lab=vss}
C {devices/lab_pin.sym} 2540 640 0 0 {name=l237 lab=vss}
T {line to vss in sleep} 2580 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 800 0 0 {name=M22 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 830 0 0 {name=l85 lab=pref}
C {devices/lab_pin.sym} 580 800 0 0 {name=l86 lab=en}
C {devices/lab_pin.sym} 620 770 0 0 {name=l87 lab=vdda}
C {devices/lab_pin.sym} 620 800 0 0 {name=l88 lab=vdda}
T {gate to rail in sleep} 660 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 960 0 0 {name=M23 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 990 0 0 {name=l89 lab=pcas}
C {devices/lab_pin.sym} 580 960 0 0 {name=l90 lab=en}
C {devices/lab_pin.sym} 620 930 0 0 {name=l91 lab=vdda}
C {devices/lab_pin.sym} 620 960 0 0 {name=l92 lab=vdda}
T {gate to rail in sleep} 660 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1120 0 0 {name=M24 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1090 0 0 {name=l93 lab=nref}
C {devices/lab_pin.sym} 580 1120 0 0 {name=l94 lab=en_b}
C {devices/lab_pin.sym} 620 1150 0 0 {name=l95 lab=vss}
C {devices/lab_pin.sym} 620 1120 0 0 {name=l96 lab=vss}
T {gate to rail in sleep} 660 1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=M25 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 30 0 0 {name=l97 lab=nano_gate}
C {devices/lab_pin.sym} 880 0 0 0 {name=l98 lab=en}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l99 lab=vdda}
C {devices/lab_pin.sym} 920 0 0 0 {name=l100 lab=vdda}
T {gate to rail in sleep} 960 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 160 0 0 {name=M26 L=8 W=20 nf=10 mult=1 ad=2.9 as=3.48 pd=22.9 ps=27.48 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 130 0 0 {name=l101 lab=vref_raw}
C {devices/lab_pin.sym} 880 160 0 0 {name=l102 lab=nref}
C {devices/lab_pin.sym} 920 190 0 0 {name=l103 lab=vss}
C {devices/lab_pin.sym} 920 160 0 0 {name=l104 lab=vss}
T {25 uA for the two replicas} 960 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 320 0 0 {name=M27 L=0.5 W=25 nf=2 mult=1 ad=3.625 as=7.25 pd=25.58 ps=51.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 350 0 0 {name=l105 lab=vref_raw}
C {devices/lab_pin.sym} 880 320 0 0 {name=l106 lab=vref_raw}
C {devices/lab_pin.sym} 920 290 0 0 {name=l107 lab=replica_supply}
C {devices/lab_pin.sym} 920 320 0 0 {name=l108 lab=vdda}
T {CSA input replica, 0.20 uA per um, below the input device because its drain sits 0.4 V higher} 960 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 480 0 0 {name=M28 L=0.5 W=100 nf=8 mult=1 ad=14.5 as=18.125 pd=102.32 ps=127.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 510 0 0 {name=l109 lab=vbl_raw}
C {devices/lab_pin.sym} 880 480 0 0 {name=l110 lab=vref_raw}
C {devices/lab_pin.sym} 920 450 0 0 {name=l111 lab=replica_supply}
C {devices/lab_pin.sym} 920 480 0 0 {name=l112 lab=vdda}
T {same density, 20 uA into the baseline string} 960 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 640 0 0 {name=M29 L=0.15 W=40 nf=8 mult=1 ad=5.8 as=7.25 pd=42.32 ps=52.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 670 0 0 {name=l113 lab=replica_supply}
C {devices/lab_pin.sym} 880 640 0 0 {name=l114 lab=en_b}
C {devices/lab_pin.sym} 920 610 0 0 {name=l115 lab=vdda}
C {devices/lab_pin.sym} 920 640 0 0 {name=l116 lab=vdda}
T {cuts the replicas in sleep, 1 mV drop} 960 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_nd.sym} 900 800 0 0 {name=R1 W=0.42 L=60.25 model=res_generic_nd spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 770 0 0 {name=l117 lab=vbl_raw}
C {devices/lab_pin.sym} 900 830 0 0 {name=l118 lab=vref_raw}
C {devices/lab_pin.sym} 880 800 0 0 {name=l119 lab=vss}
T {16 kOhm, 0.32 V at 20 uA, sets the output baseline} 960 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 1120 0 0 {name=C1 model=cap_mim_m3_1 W=6.32 L=6.32 MF=120 spiceprefix=X}
C {devices/lab_pin.sym} 900 1090 0 0 {name=l123 lab=vref_in}
C {devices/lab_pin.sym} 900 1150 0 0 {name=l124 lab=vss}
T {10 pF, vref_in filter, settles through the bypass within the hold time} 960 1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M30 L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l125 lab=vref_raw}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l126 lab=bypass}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l127 lab=vref_in}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l128 lab=vss}
T {bypass} 1260 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 160 0 0 {name=M31 L=0.35 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 190 0 0 {name=l129 lab=vref_in}
C {devices/lab_pin.sym} 1180 160 0 0 {name=l130 lab=bypass_b}
C {devices/lab_pin.sym} 1220 130 0 0 {name=l131 lab=vref_raw}
C {devices/lab_pin.sym} 1220 160 0 0 {name=l132 lab=vdda}
T {bypass} 1260 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 480 0 0 {name=C2 model=cap_mim_m3_1 W=6.32 L=6.32 MF=120 spiceprefix=X}
C {devices/lab_pin.sym} 1200 450 0 0 {name=l136 lab=vbl}
C {devices/lab_pin.sym} 1200 510 0 0 {name=l137 lab=vss}
T {10 pF, vbl filter, the same corner as vref_in so that their noise cancels at the output} 1260 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 640 0 0 {name=M32 L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 610 0 0 {name=l138 lab=vbl_raw}
C {devices/lab_pin.sym} 1180 640 0 0 {name=l139 lab=bypass}
C {devices/lab_pin.sym} 1220 670 0 0 {name=l140 lab=vbl}
C {devices/lab_pin.sym} 1220 640 0 0 {name=l141 lab=vss}
T {bypass} 1260 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 800 0 0 {name=M33 L=0.35 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 830 0 0 {name=l142 lab=vbl}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l143 lab=bypass_b}
C {devices/lab_pin.sym} 1220 770 0 0 {name=l144 lab=vbl_raw}
C {devices/lab_pin.sym} 1220 800 0 0 {name=l145 lab=vdda}
T {bypass} 1260 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 960 0 0 {name=M34 L=10 W=0.49 nf=1 mult=1 ad=0.1421 as=0.1421 pd=1.56 ps=1.56 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 930 0 0 {name=l146 lab=nano_gate}
C {devices/lab_pin.sym} 1180 960 0 0 {name=l147 lab=nref}
C {devices/lab_pin.sym} 1220 990 0 0 {name=l148 lab=vss}
C {devices/lab_pin.sym} 1220 960 0 0 {name=l149 lab=vss}
T {0.42 uA at tt, 0.30 uA at slow, 0.48 uA at fast, the replica current} 1260 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1120 0 0 {name=M35 L=2 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1150 0 0 {name=l150 lab=nano_gate}
C {devices/lab_pin.sym} 1180 1120 0 0 {name=l151 lab=nano_gate}
C {devices/lab_pin.sym} 1220 1090 0 0 {name=l152 lab=vdda}
C {devices/lab_pin.sym} 1220 1120 0 0 {name=l153 lab=vdda}
T {diode of the replica source, one unit} 1260 1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=M36 L=2 W=2 nf=2 mult=1 ad=0.29 as=0.58 pd=2.58 ps=5.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l154 lab=vgf}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l155 lab=nano_gate}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l156 lab=vdda}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l157 lab=vdda}
T {two units of M35, 0.84 uA at tt, 0.60 at slow, 0.93 at fast, 0.15 V over Vdsat at fast} 1560 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 160 0 0 {name=M37 L=4 W=50.4 nf=120 mult=1 ad=7.308 as=7.4298 pd=85.2 ps=86.62 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 130 0 0 {name=l158 lab=vgf}
C {devices/lab_pin.sym} 1480 160 0 0 {name=l159 lab=vgf}
C {devices/lab_pin.sym} 1520 190 0 0 {name=l160 lab=replica_source}
C {devices/lab_pin.sym} 1520 160 0 0 {name=l161 lab=vss}
T {Mf replica, one of ten devices of 120 Mu, 0.7 nA per Mu, Mf1 14.8 MOhm at tt, 21.0 at slow, 13.3 at fast} 1560 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 320 0 0 {name=M38 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 290 0 0 {name=l162 lab=replica_source}
C {devices/lab_pin.sym} 1480 320 0 0 {name=l163 lab=en}
C {devices/lab_pin.sym} 1520 350 0 0 {name=l164 lab=vref_raw}
C {devices/lab_pin.sym} 1520 320 0 0 {name=l165 lab=vss}
T {opens the replica in sleep, 3.6 mV drop at fast} 1560 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 160 0 0 {name=M45 L=10 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 130 0 0 {name=l190 lab=vref_raw}
C {devices/lab_pin.sym} 1780 160 0 0 {name=l191 lab=nref}
C {devices/lab_pin.sym} 1820 190 0 0 {name=l192 lab=compensation_mid}
C {devices/lab_pin.sym} 1820 160 0 0 {name=l193 lab=vss}
T {takes the wide replica current} 1860 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 320 0 0 {name=M46 L=10 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 290 0 0 {name=l194 lab=compensation_mid}
C {devices/lab_pin.sym} 1780 320 0 0 {name=l195 lab=nref}
C {devices/lab_pin.sym} 1820 350 0 0 {name=l196 lab=compensation}
C {devices/lab_pin.sym} 1820 320 0 0 {name=l197 lab=vss}
T {L 20 in all} 1860 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 480 0 0 {name=M47 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 450 0 0 {name=l198 lab=compensation}
C {devices/lab_pin.sym} 1780 480 0 0 {name=l199 lab=reset}
C {devices/lab_pin.sym} 1820 510 0 0 {name=l200 lab=vss}
C {devices/lab_pin.sym} 1820 480 0 0 {name=l201 lab=vss}
T {reset only} 1860 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 640 0 0 {name=M48 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 610 0 0 {name=l202 lab=vref_raw}
C {devices/lab_pin.sym} 1780 640 0 0 {name=l203 lab=en_b}
C {devices/lab_pin.sym} 1820 670 0 0 {name=l204 lab=vss}
C {devices/lab_pin.sym} 1820 640 0 0 {name=l205 lab=vss}
T {low in sleep, the diodes charge it fast} 1860 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 800 0 0 {name=M49 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 770 0 0 {name=l206 lab=vref_in}
C {devices/lab_pin.sym} 1780 800 0 0 {name=l207 lab=en_b}
C {devices/lab_pin.sym} 1820 830 0 0 {name=l208 lab=vss}
C {devices/lab_pin.sym} 1820 800 0 0 {name=l209 lab=vss}
T {low in sleep, the diodes charge it fast} 1860 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 960 0 0 {name=M50 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 930 0 0 {name=l210 lab=vbl_raw}
C {devices/lab_pin.sym} 1780 960 0 0 {name=l211 lab=en_b}
C {devices/lab_pin.sym} 1820 990 0 0 {name=l212 lab=vss}
C {devices/lab_pin.sym} 1820 960 0 0 {name=l213 lab=vss}
T {low in sleep, the diodes charge it fast} 1860 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1120 0 0 {name=M51 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1090 0 0 {name=l214 lab=vbl}
C {devices/lab_pin.sym} 1780 1120 0 0 {name=l215 lab=en_b}
C {devices/lab_pin.sym} 1820 1150 0 0 {name=l216 lab=vss}
C {devices/lab_pin.sym} 1820 1120 0 0 {name=l217 lab=vss}
T {low in sleep, the diodes charge it fast} 1860 1060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=M52 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 30 0 0 {name=l218 lab=vgf}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l219 lab=en}
C {devices/lab_pin.sym} 2120 -30 0 0 {name=l220 lab=vdda}
C {devices/lab_pin.sym} 2120 0 0 0 {name=l221 lab=vdda}
T {high in sleep, the replica discharges it from above on wake} 2160 -60 0 0 0.2 0.2 {}


C {sky130_fd_pr/res_high_po.sym} 2400.0 0.0 0 0 {name=R2 W=0.35 L=540 model=res_high_po spiceprefix=X mult=1}
T {500 kOhm, a poly resistor rather than a leaky MOS so that the level holds at every corner} 2460.0 -60.0 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2400.0 -30.0 0 0 {name=l246 lab=vref_in}
C {devices/lab_pin.sym} 2400.0 30.0 0 0 {name=l247 lab=vref_raw}
C {devices/lab_pin.sym} 2380.0 0.0 0 0 {name=l248 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2400.0 160.0 0 0 {name=R3 W=0.35 L=540 model=res_high_po spiceprefix=X mult=1}
T {500 kOhm, a poly resistor rather than a leaky MOS so that the level holds at every corner} 2460.0 100.0 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2400.0 130.0 0 0 {name=l249 lab=vbl}
C {devices/lab_pin.sym} 2400.0 190.0 0 0 {name=l250 lab=vbl_raw}
C {devices/lab_pin.sym} 2380.0 160.0 0 0 {name=l251 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 8000 0 0 0 {name=MRETURN L=10 W=0.98 nf=2 mult=1 ad=0.1421 as=0.2842 pd=1.56 ps=3.12 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 8020 -30 0 0 {name=l300 lab=vref_raw}
C {devices/lab_pin.sym} 7980 0 0 0 {name=l301 lab=nref}
C {devices/lab_pin.sym} 8020 30 0 0 {name=l302 lab=vss}
C {devices/lab_pin.sym} 8020 0 0 0 {name=l303 lab=vss}
T {two units of M34, takes back the replica current so that the vref_raw diode keeps its own} 8060 -60 0 0 0.2 0.2 {}
T {the rest of the Mf replica, 1200 Mu in all; ngspice stops at the fast corner on a single device of 1200 fingers} 8060 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 8000 260 0 0 {name=MREPLICA1 L=4 W=50.4 nf=120 mult=1 ad=7.308 as=7.4298 pd=85.2 ps=86.62 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 8020 230 0 0 {name=l314 lab=vgf}
C {devices/lab_pin.sym} 7980 260 0 0 {name=l315 lab=vgf}
C {devices/lab_pin.sym} 8020 290 0 0 {name=l316 lab=replica_source}
C {devices/lab_pin.sym} 8020 260 0 0 {name=l317 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 8000 420 0 0 {name=MREPLICA2 L=4 W=50.4 nf=120 mult=1 ad=7.308 as=7.4298 pd=85.2 ps=86.62 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 8020 390 0 0 {name=l318 lab=vgf}
C {devices/lab_pin.sym} 7980 420 0 0 {name=l319 lab=vgf}
C {devices/lab_pin.sym} 8020 450 0 0 {name=l320 lab=replica_source}
C {devices/lab_pin.sym} 8020 420 0 0 {name=l321 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 8000 580 0 0 {name=MREPLICA3 L=4 W=50.4 nf=120 mult=1 ad=7.308 as=7.4298 pd=85.2 ps=86.62 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 8020 550 0 0 {name=l322 lab=vgf}
C {devices/lab_pin.sym} 7980 580 0 0 {name=l323 lab=vgf}
C {devices/lab_pin.sym} 8020 610 0 0 {name=l324 lab=replica_source}
C {devices/lab_pin.sym} 8020 580 0 0 {name=l325 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 8000 740 0 0 {name=MREPLICA4 L=4 W=50.4 nf=120 mult=1 ad=7.308 as=7.4298 pd=85.2 ps=86.62 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 8020 710 0 0 {name=l326 lab=vgf}
C {devices/lab_pin.sym} 7980 740 0 0 {name=l327 lab=vgf}
C {devices/lab_pin.sym} 8020 770 0 0 {name=l328 lab=replica_source}
C {devices/lab_pin.sym} 8020 740 0 0 {name=l329 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 8000 900 0 0 {name=MREPLICA5 L=4 W=50.4 nf=120 mult=1 ad=7.308 as=7.4298 pd=85.2 ps=86.62 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 8020 870 0 0 {name=l330 lab=vgf}
C {devices/lab_pin.sym} 7980 900 0 0 {name=l331 lab=vgf}
C {devices/lab_pin.sym} 8020 930 0 0 {name=l332 lab=replica_source}
C {devices/lab_pin.sym} 8020 900 0 0 {name=l333 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 8000 1060 0 0 {name=MREPLICA6 L=4 W=50.4 nf=120 mult=1 ad=7.308 as=7.4298 pd=85.2 ps=86.62 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 8020 1030 0 0 {name=l334 lab=vgf}
C {devices/lab_pin.sym} 7980 1060 0 0 {name=l335 lab=vgf}
C {devices/lab_pin.sym} 8020 1090 0 0 {name=l336 lab=replica_source}
C {devices/lab_pin.sym} 8020 1060 0 0 {name=l337 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 8000 1220 0 0 {name=MREPLICA7 L=4 W=50.4 nf=120 mult=1 ad=7.308 as=7.4298 pd=85.2 ps=86.62 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 8020 1190 0 0 {name=l338 lab=vgf}
C {devices/lab_pin.sym} 7980 1220 0 0 {name=l339 lab=vgf}
C {devices/lab_pin.sym} 8020 1250 0 0 {name=l340 lab=replica_source}
C {devices/lab_pin.sym} 8020 1220 0 0 {name=l341 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 8000 1380 0 0 {name=MREPLICA8 L=4 W=50.4 nf=120 mult=1 ad=7.308 as=7.4298 pd=85.2 ps=86.62 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 8020 1350 0 0 {name=l342 lab=vgf}
C {devices/lab_pin.sym} 7980 1380 0 0 {name=l343 lab=vgf}
C {devices/lab_pin.sym} 8020 1410 0 0 {name=l344 lab=replica_source}
C {devices/lab_pin.sym} 8020 1380 0 0 {name=l345 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 8000 1540 0 0 {name=MREPLICA9 L=4 W=50.4 nf=120 mult=1 ad=7.308 as=7.4298 pd=85.2 ps=86.62 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 8020 1510 0 0 {name=l346 lab=vgf}
C {devices/lab_pin.sym} 7980 1540 0 0 {name=l347 lab=vgf}
C {devices/lab_pin.sym} 8020 1570 0 0 {name=l348 lab=replica_source}
C {devices/lab_pin.sym} 8020 1540 0 0 {name=l349 lab=vss}
