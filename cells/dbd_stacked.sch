v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {reference dummy bitline driver, each branch a pass gate in series with its own pull-down} -260 -400 0 0 0.3 0.3 {}
C {devices/iopin.sym} -240 -340 0 0 {name=p1 lab=DBL}
C {devices/ipin.sym} -240 -320 0 0 {name=p2 lab=WLSUM}
C {devices/ipin.sym} -240 -300 0 0 {name=p3 lab=IADJ1}
C {devices/ipin.sym} -240 -280 0 0 {name=p4 lab=IADJ2}
C {devices/ipin.sym} -240 -260 0 0 {name=p5 lab=IADJ3}
C {devices/ipin.sym} -240 -240 0 0 {name=p6 lab=IADJ4}
C {devices/ipin.sym} -240 -220 0 0 {name=p7 lab=PRE_N}
C {devices/opin.sym} -240 -200 0 0 {name=p8 lab=SAE_RAW}
C {devices/iopin.sym} -240 -180 0 0 {name=p9 lab=VDD}
C {devices/iopin.sym} -240 -160 0 0 {name=p10 lab=VSS}
T {gates, precharge, trip and cut-off as in dbd, so the two drivers differ in their branches only} -220 -70 0 0 0.15 0.15 {}
T {branch enables g1, g2, the base branch always on} -220 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 40 0 0 {name=M1 L=0.25 W=1.0 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 10 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -120 40 0 0 {name=l2 lab=WLSUM}
C {devices/lab_pin.sym} -80 70 0 0 {name=l3 lab=g1_0}
C {devices/lab_pin.sym} -80 40 0 0 {name=l4 lab=VDD}
T {g1} -60 90 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 40 0 0 {name=M2 L=0.25 W=1.0 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 10 0 0 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 240 40 0 0 {name=l6 lab=VDD}
C {devices/lab_pin.sym} 280 70 0 0 {name=l7 lab=g1_0}
C {devices/lab_pin.sym} 280 40 0 0 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 620 40 0 0 {name=M3 L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 10 0 0 {name=l9 lab=g1_0}
C {devices/lab_pin.sym} 600 40 0 0 {name=l10 lab=WLSUM}
C {devices/lab_pin.sym} 640 70 0 0 {name=l11 lab=g1_0_s1}
C {devices/lab_pin.sym} 640 40 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 980 40 0 0 {name=M4 L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 10 0 0 {name=l13 lab=g1_0_s1}
C {devices/lab_pin.sym} 960 40 0 0 {name=l14 lab=VDD}
C {devices/lab_pin.sym} 1000 70 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 1000 40 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1340 40 0 0 {name=M5 L=0.25 W=3.0 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1360 10 0 0 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 1320 40 0 0 {name=l18 lab=g1_0}
C {devices/lab_pin.sym} 1360 70 0 0 {name=l19 lab=g2_0}
C {devices/lab_pin.sym} 1360 40 0 0 {name=l20 lab=VDD}
T {g2} 1380 90 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 40 0 0 {name=M6 L=0.15 W=0.64 nf=1 mult=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0.4531 nrs=0.4531 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 10 0 0 {name=l21 lab=g2_0}
C {devices/lab_pin.sym} 1680 40 0 0 {name=l22 lab=g1_0}
C {devices/lab_pin.sym} 1720 70 0 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 1720 40 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -100 240 0 0 {name=M7 L=0.25 W=1.0 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 210 0 0 {name=l25 lab=VDD}
C {devices/lab_pin.sym} -120 240 0 0 {name=l26 lab=WLSUM}
C {devices/lab_pin.sym} -80 270 0 0 {name=l27 lab=g1_1}
C {devices/lab_pin.sym} -80 240 0 0 {name=l28 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 260 240 0 0 {name=M8 L=0.25 W=1.0 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 210 0 0 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 240 240 0 0 {name=l30 lab=IADJ1}
C {devices/lab_pin.sym} 280 270 0 0 {name=l31 lab=g1_1}
C {devices/lab_pin.sym} 280 240 0 0 {name=l32 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 620 240 0 0 {name=M9 L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 210 0 0 {name=l33 lab=g1_1}
C {devices/lab_pin.sym} 600 240 0 0 {name=l34 lab=WLSUM}
C {devices/lab_pin.sym} 640 270 0 0 {name=l35 lab=g1_1_s1}
C {devices/lab_pin.sym} 640 240 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 980 240 0 0 {name=M10 L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 210 0 0 {name=l37 lab=g1_1_s1}
C {devices/lab_pin.sym} 960 240 0 0 {name=l38 lab=IADJ1}
C {devices/lab_pin.sym} 1000 270 0 0 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 1000 240 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1340 240 0 0 {name=M11 L=0.25 W=3.0 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1360 210 0 0 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 1320 240 0 0 {name=l42 lab=g1_1}
C {devices/lab_pin.sym} 1360 270 0 0 {name=l43 lab=g2_1}
C {devices/lab_pin.sym} 1360 240 0 0 {name=l44 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1700 240 0 0 {name=M12 L=0.15 W=0.64 nf=1 mult=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0.4531 nrs=0.4531 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 210 0 0 {name=l45 lab=g2_1}
C {devices/lab_pin.sym} 1680 240 0 0 {name=l46 lab=g1_1}
C {devices/lab_pin.sym} 1720 270 0 0 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 1720 240 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -100 440 0 0 {name=M13 L=0.25 W=1.0 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 410 0 0 {name=l49 lab=VDD}
C {devices/lab_pin.sym} -120 440 0 0 {name=l50 lab=WLSUM}
C {devices/lab_pin.sym} -80 470 0 0 {name=l51 lab=g1_2}
C {devices/lab_pin.sym} -80 440 0 0 {name=l52 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 260 440 0 0 {name=M14 L=0.25 W=1.0 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 410 0 0 {name=l53 lab=VDD}
C {devices/lab_pin.sym} 240 440 0 0 {name=l54 lab=IADJ2}
C {devices/lab_pin.sym} 280 470 0 0 {name=l55 lab=g1_2}
C {devices/lab_pin.sym} 280 440 0 0 {name=l56 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 620 440 0 0 {name=M15 L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 410 0 0 {name=l57 lab=g1_2}
C {devices/lab_pin.sym} 600 440 0 0 {name=l58 lab=WLSUM}
C {devices/lab_pin.sym} 640 470 0 0 {name=l59 lab=g1_2_s1}
C {devices/lab_pin.sym} 640 440 0 0 {name=l60 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 980 440 0 0 {name=M16 L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 410 0 0 {name=l61 lab=g1_2_s1}
C {devices/lab_pin.sym} 960 440 0 0 {name=l62 lab=IADJ2}
C {devices/lab_pin.sym} 1000 470 0 0 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 1000 440 0 0 {name=l64 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1340 440 0 0 {name=M17 L=0.25 W=3.0 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1360 410 0 0 {name=l65 lab=VDD}
C {devices/lab_pin.sym} 1320 440 0 0 {name=l66 lab=g1_2}
C {devices/lab_pin.sym} 1360 470 0 0 {name=l67 lab=g2_2}
C {devices/lab_pin.sym} 1360 440 0 0 {name=l68 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1700 440 0 0 {name=M18 L=0.15 W=0.64 nf=1 mult=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0.4531 nrs=0.4531 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 410 0 0 {name=l69 lab=g2_2}
C {devices/lab_pin.sym} 1680 440 0 0 {name=l70 lab=g1_2}
C {devices/lab_pin.sym} 1720 470 0 0 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 1720 440 0 0 {name=l72 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -100 640 0 0 {name=M19 L=0.25 W=1.0 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 610 0 0 {name=l73 lab=VDD}
C {devices/lab_pin.sym} -120 640 0 0 {name=l74 lab=WLSUM}
C {devices/lab_pin.sym} -80 670 0 0 {name=l75 lab=g1_3}
C {devices/lab_pin.sym} -80 640 0 0 {name=l76 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 260 640 0 0 {name=M20 L=0.25 W=1.0 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 610 0 0 {name=l77 lab=VDD}
C {devices/lab_pin.sym} 240 640 0 0 {name=l78 lab=IADJ3}
C {devices/lab_pin.sym} 280 670 0 0 {name=l79 lab=g1_3}
C {devices/lab_pin.sym} 280 640 0 0 {name=l80 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 620 640 0 0 {name=M21 L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 610 0 0 {name=l81 lab=g1_3}
C {devices/lab_pin.sym} 600 640 0 0 {name=l82 lab=WLSUM}
C {devices/lab_pin.sym} 640 670 0 0 {name=l83 lab=g1_3_s1}
C {devices/lab_pin.sym} 640 640 0 0 {name=l84 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 980 640 0 0 {name=M22 L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 610 0 0 {name=l85 lab=g1_3_s1}
C {devices/lab_pin.sym} 960 640 0 0 {name=l86 lab=IADJ3}
C {devices/lab_pin.sym} 1000 670 0 0 {name=l87 lab=VSS}
C {devices/lab_pin.sym} 1000 640 0 0 {name=l88 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1340 640 0 0 {name=M23 L=0.25 W=3.0 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1360 610 0 0 {name=l89 lab=VDD}
C {devices/lab_pin.sym} 1320 640 0 0 {name=l90 lab=g1_3}
C {devices/lab_pin.sym} 1360 670 0 0 {name=l91 lab=g2_3}
C {devices/lab_pin.sym} 1360 640 0 0 {name=l92 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1700 640 0 0 {name=M24 L=0.15 W=0.64 nf=1 mult=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0.4531 nrs=0.4531 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 610 0 0 {name=l93 lab=g2_3}
C {devices/lab_pin.sym} 1680 640 0 0 {name=l94 lab=g1_3}
C {devices/lab_pin.sym} 1720 670 0 0 {name=l95 lab=VSS}
C {devices/lab_pin.sym} 1720 640 0 0 {name=l96 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -100 840 0 0 {name=M25 L=0.25 W=1.0 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 810 0 0 {name=l97 lab=VDD}
C {devices/lab_pin.sym} -120 840 0 0 {name=l98 lab=WLSUM}
C {devices/lab_pin.sym} -80 870 0 0 {name=l99 lab=g1_4}
C {devices/lab_pin.sym} -80 840 0 0 {name=l100 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 260 840 0 0 {name=M26 L=0.25 W=1.0 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 810 0 0 {name=l101 lab=VDD}
C {devices/lab_pin.sym} 240 840 0 0 {name=l102 lab=IADJ4}
C {devices/lab_pin.sym} 280 870 0 0 {name=l103 lab=g1_4}
C {devices/lab_pin.sym} 280 840 0 0 {name=l104 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 620 840 0 0 {name=M27 L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 810 0 0 {name=l105 lab=g1_4}
C {devices/lab_pin.sym} 600 840 0 0 {name=l106 lab=WLSUM}
C {devices/lab_pin.sym} 640 870 0 0 {name=l107 lab=g1_4_s1}
C {devices/lab_pin.sym} 640 840 0 0 {name=l108 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 980 840 0 0 {name=M28 L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 810 0 0 {name=l109 lab=g1_4_s1}
C {devices/lab_pin.sym} 960 840 0 0 {name=l110 lab=IADJ4}
C {devices/lab_pin.sym} 1000 870 0 0 {name=l111 lab=VSS}
C {devices/lab_pin.sym} 1000 840 0 0 {name=l112 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1340 840 0 0 {name=M29 L=0.25 W=3.0 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1360 810 0 0 {name=l113 lab=VDD}
C {devices/lab_pin.sym} 1320 840 0 0 {name=l114 lab=g1_4}
C {devices/lab_pin.sym} 1360 870 0 0 {name=l115 lab=g2_4}
C {devices/lab_pin.sym} 1360 840 0 0 {name=l116 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1700 840 0 0 {name=M30 L=0.15 W=0.64 nf=1 mult=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0.4531 nrs=0.4531 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 810 0 0 {name=l117 lab=g2_4}
C {devices/lab_pin.sym} 1680 840 0 0 {name=l118 lab=g1_4}
C {devices/lab_pin.sym} 1720 870 0 0 {name=l119 lab=VSS}
C {devices/lab_pin.sym} 1720 840 0 0 {name=l120 lab=VSS}
T {series branches, no shared node} -220 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 1040 0 0 {name=M31 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 1010 0 0 {name=l121 lab=DBL}
C {devices/lab_pin.sym} -120 1040 0 0 {name=l122 lab=g2_0}
C {devices/lab_pin.sym} -80 1070 0 0 {name=l123 lab=z0}
C {devices/lab_pin.sym} -80 1040 0 0 {name=l124 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 260 1040 0 0 {name=M32 L=0.15 W=0.64 nf=1 mult=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0.4531 nrs=0.4531 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1010 0 0 {name=l125 lab=z0}
C {devices/lab_pin.sym} 240 1040 0 0 {name=l126 lab=cut}
C {devices/lab_pin.sym} 280 1070 0 0 {name=l127 lab=VSS}
C {devices/lab_pin.sym} 280 1040 0 0 {name=l128 lab=VSS}
T {PG type, the cell's pass gate} -60 1090 0 0 0.15 0.15 {}
T {PD type, the cell's pull-down} 300 1090 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 1040 0 0 {name=M33 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 1010 0 0 {name=l129 lab=DBL}
C {devices/lab_pin.sym} 600 1040 0 0 {name=l130 lab=g2_0}
C {devices/lab_pin.sym} 640 1070 0 0 {name=l131 lab=z1}
C {devices/lab_pin.sym} 640 1040 0 0 {name=l132 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 980 1040 0 0 {name=M34 L=0.15 W=0.64 nf=1 mult=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0.4531 nrs=0.4531 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 1010 0 0 {name=l133 lab=z1}
C {devices/lab_pin.sym} 960 1040 0 0 {name=l134 lab=cut}
C {devices/lab_pin.sym} 1000 1070 0 0 {name=l135 lab=VSS}
C {devices/lab_pin.sym} 1000 1040 0 0 {name=l136 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1340 1040 0 0 {name=M35 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1360 1010 0 0 {name=l137 lab=DBL}
C {devices/lab_pin.sym} 1320 1040 0 0 {name=l138 lab=g2_0}
C {devices/lab_pin.sym} 1360 1070 0 0 {name=l139 lab=z2}
C {devices/lab_pin.sym} 1360 1040 0 0 {name=l140 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1040 0 0 {name=M36 L=0.15 W=0.64 nf=1 mult=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0.4531 nrs=0.4531 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 1010 0 0 {name=l141 lab=z2}
C {devices/lab_pin.sym} 1680 1040 0 0 {name=l142 lab=cut}
C {devices/lab_pin.sym} 1720 1070 0 0 {name=l143 lab=VSS}
C {devices/lab_pin.sym} 1720 1040 0 0 {name=l144 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2060 1040 0 0 {name=M37 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2080 1010 0 0 {name=l145 lab=DBL}
C {devices/lab_pin.sym} 2040 1040 0 0 {name=l146 lab=g2_0}
C {devices/lab_pin.sym} 2080 1070 0 0 {name=l147 lab=z3}
C {devices/lab_pin.sym} 2080 1040 0 0 {name=l148 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2420 1040 0 0 {name=M38 L=0.15 W=0.64 nf=1 mult=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0.4531 nrs=0.4531 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2440 1010 0 0 {name=l149 lab=z3}
C {devices/lab_pin.sym} 2400 1040 0 0 {name=l150 lab=cut}
C {devices/lab_pin.sym} 2440 1070 0 0 {name=l151 lab=VSS}
C {devices/lab_pin.sym} 2440 1040 0 0 {name=l152 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2780 1040 0 0 {name=M39 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2800 1010 0 0 {name=l153 lab=DBL}
C {devices/lab_pin.sym} 2760 1040 0 0 {name=l154 lab=g2_0}
C {devices/lab_pin.sym} 2800 1070 0 0 {name=l155 lab=z4}
C {devices/lab_pin.sym} 2800 1040 0 0 {name=l156 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3140 1040 0 0 {name=M40 L=0.15 W=0.64 nf=1 mult=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0.4531 nrs=0.4531 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3160 1010 0 0 {name=l157 lab=z4}
C {devices/lab_pin.sym} 3120 1040 0 0 {name=l158 lab=cut}
C {devices/lab_pin.sym} 3160 1070 0 0 {name=l159 lab=VSS}
C {devices/lab_pin.sym} 3160 1040 0 0 {name=l160 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -100 1440 0 0 {name=M41 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 1410 0 0 {name=l161 lab=DBL}
C {devices/lab_pin.sym} -120 1440 0 0 {name=l162 lab=g2_0}
C {devices/lab_pin.sym} -80 1470 0 0 {name=l163 lab=z5}
C {devices/lab_pin.sym} -80 1440 0 0 {name=l164 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 260 1440 0 0 {name=M42 L=0.15 W=0.64 nf=1 mult=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0.4531 nrs=0.4531 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1410 0 0 {name=l165 lab=z5}
C {devices/lab_pin.sym} 240 1440 0 0 {name=l166 lab=cut}
C {devices/lab_pin.sym} 280 1470 0 0 {name=l167 lab=VSS}
C {devices/lab_pin.sym} 280 1440 0 0 {name=l168 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 620 1440 0 0 {name=M43 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 1410 0 0 {name=l169 lab=DBL}
C {devices/lab_pin.sym} 600 1440 0 0 {name=l170 lab=g2_0}
C {devices/lab_pin.sym} 640 1470 0 0 {name=l171 lab=z6}
C {devices/lab_pin.sym} 640 1440 0 0 {name=l172 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 980 1440 0 0 {name=M44 L=0.15 W=0.64 nf=1 mult=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0.4531 nrs=0.4531 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 1410 0 0 {name=l173 lab=z6}
C {devices/lab_pin.sym} 960 1440 0 0 {name=l174 lab=cut}
C {devices/lab_pin.sym} 1000 1470 0 0 {name=l175 lab=VSS}
C {devices/lab_pin.sym} 1000 1440 0 0 {name=l176 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1340 1440 0 0 {name=M45 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1360 1410 0 0 {name=l177 lab=DBL}
C {devices/lab_pin.sym} 1320 1440 0 0 {name=l178 lab=g2_0}
C {devices/lab_pin.sym} 1360 1470 0 0 {name=l179 lab=z7}
C {devices/lab_pin.sym} 1360 1440 0 0 {name=l180 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1440 0 0 {name=M46 L=0.15 W=0.64 nf=1 mult=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0.4531 nrs=0.4531 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 1410 0 0 {name=l181 lab=z7}
C {devices/lab_pin.sym} 1680 1440 0 0 {name=l182 lab=cut}
C {devices/lab_pin.sym} 1720 1470 0 0 {name=l183 lab=VSS}
C {devices/lab_pin.sym} 1720 1440 0 0 {name=l184 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2060 1440 0 0 {name=M47 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2080 1410 0 0 {name=l185 lab=DBL}
C {devices/lab_pin.sym} 2040 1440 0 0 {name=l186 lab=g2_1}
C {devices/lab_pin.sym} 2080 1470 0 0 {name=l187 lab=z8}
C {devices/lab_pin.sym} 2080 1440 0 0 {name=l188 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2420 1440 0 0 {name=M48 L=0.15 W=0.64 nf=1 mult=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0.4531 nrs=0.4531 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2440 1410 0 0 {name=l189 lab=z8}
C {devices/lab_pin.sym} 2400 1440 0 0 {name=l190 lab=cut}
C {devices/lab_pin.sym} 2440 1470 0 0 {name=l191 lab=VSS}
C {devices/lab_pin.sym} 2440 1440 0 0 {name=l192 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2780 1440 0 0 {name=M49 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2800 1410 0 0 {name=l193 lab=DBL}
C {devices/lab_pin.sym} 2760 1440 0 0 {name=l194 lab=g2_2}
C {devices/lab_pin.sym} 2800 1470 0 0 {name=l195 lab=z9}
C {devices/lab_pin.sym} 2800 1440 0 0 {name=l196 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3140 1440 0 0 {name=M50 L=0.15 W=0.64 nf=1 mult=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0.4531 nrs=0.4531 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3160 1410 0 0 {name=l197 lab=z9}
C {devices/lab_pin.sym} 3120 1440 0 0 {name=l198 lab=cut}
C {devices/lab_pin.sym} 3160 1470 0 0 {name=l199 lab=VSS}
C {devices/lab_pin.sym} 3160 1440 0 0 {name=l200 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -100 1840 0 0 {name=M51 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 1810 0 0 {name=l201 lab=DBL}
C {devices/lab_pin.sym} -120 1840 0 0 {name=l202 lab=g2_2}
C {devices/lab_pin.sym} -80 1870 0 0 {name=l203 lab=z10}
C {devices/lab_pin.sym} -80 1840 0 0 {name=l204 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 260 1840 0 0 {name=M52 L=0.15 W=0.64 nf=1 mult=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0.4531 nrs=0.4531 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1810 0 0 {name=l205 lab=z10}
C {devices/lab_pin.sym} 240 1840 0 0 {name=l206 lab=cut}
C {devices/lab_pin.sym} 280 1870 0 0 {name=l207 lab=VSS}
C {devices/lab_pin.sym} 280 1840 0 0 {name=l208 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 620 1840 0 0 {name=M53 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 1810 0 0 {name=l209 lab=DBL}
C {devices/lab_pin.sym} 600 1840 0 0 {name=l210 lab=g2_3}
C {devices/lab_pin.sym} 640 1870 0 0 {name=l211 lab=z11}
C {devices/lab_pin.sym} 640 1840 0 0 {name=l212 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 980 1840 0 0 {name=M54 L=0.15 W=0.64 nf=1 mult=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0.4531 nrs=0.4531 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 1810 0 0 {name=l213 lab=z11}
C {devices/lab_pin.sym} 960 1840 0 0 {name=l214 lab=cut}
C {devices/lab_pin.sym} 1000 1870 0 0 {name=l215 lab=VSS}
C {devices/lab_pin.sym} 1000 1840 0 0 {name=l216 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1340 1840 0 0 {name=M55 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1360 1810 0 0 {name=l217 lab=DBL}
C {devices/lab_pin.sym} 1320 1840 0 0 {name=l218 lab=g2_3}
C {devices/lab_pin.sym} 1360 1870 0 0 {name=l219 lab=z12}
C {devices/lab_pin.sym} 1360 1840 0 0 {name=l220 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1840 0 0 {name=M56 L=0.15 W=0.64 nf=1 mult=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0.4531 nrs=0.4531 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 1810 0 0 {name=l221 lab=z12}
C {devices/lab_pin.sym} 1680 1840 0 0 {name=l222 lab=cut}
C {devices/lab_pin.sym} 1720 1870 0 0 {name=l223 lab=VSS}
C {devices/lab_pin.sym} 1720 1840 0 0 {name=l224 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2060 1840 0 0 {name=M57 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2080 1810 0 0 {name=l225 lab=DBL}
C {devices/lab_pin.sym} 2040 1840 0 0 {name=l226 lab=g2_4}
C {devices/lab_pin.sym} 2080 1870 0 0 {name=l227 lab=z13}
C {devices/lab_pin.sym} 2080 1840 0 0 {name=l228 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2420 1840 0 0 {name=M58 L=0.15 W=0.64 nf=1 mult=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0.4531 nrs=0.4531 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2440 1810 0 0 {name=l229 lab=z13}
C {devices/lab_pin.sym} 2400 1840 0 0 {name=l230 lab=cut}
C {devices/lab_pin.sym} 2440 1870 0 0 {name=l231 lab=VSS}
C {devices/lab_pin.sym} 2440 1840 0 0 {name=l232 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2780 1840 0 0 {name=M59 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2800 1810 0 0 {name=l233 lab=DBL}
C {devices/lab_pin.sym} 2760 1840 0 0 {name=l234 lab=g2_4}
C {devices/lab_pin.sym} 2800 1870 0 0 {name=l235 lab=z14}
C {devices/lab_pin.sym} 2800 1840 0 0 {name=l236 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3140 1840 0 0 {name=M60 L=0.15 W=0.64 nf=1 mult=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0.4531 nrs=0.4531 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3160 1810 0 0 {name=l237 lab=z14}
C {devices/lab_pin.sym} 3120 1840 0 0 {name=l238 lab=cut}
C {devices/lab_pin.sym} 3160 1870 0 0 {name=l239 lab=VSS}
C {devices/lab_pin.sym} 3160 1840 0 0 {name=l240 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -100 2240 0 0 {name=M61 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 2210 0 0 {name=l241 lab=DBL}
C {devices/lab_pin.sym} -120 2240 0 0 {name=l242 lab=g2_4}
C {devices/lab_pin.sym} -80 2270 0 0 {name=l243 lab=z15}
C {devices/lab_pin.sym} -80 2240 0 0 {name=l244 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 260 2240 0 0 {name=M62 L=0.15 W=0.64 nf=1 mult=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0.4531 nrs=0.4531 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 2210 0 0 {name=l245 lab=z15}
C {devices/lab_pin.sym} 240 2240 0 0 {name=l246 lab=cut}
C {devices/lab_pin.sym} 280 2270 0 0 {name=l247 lab=VSS}
C {devices/lab_pin.sym} 280 2240 0 0 {name=l248 lab=VSS}
T {eight on the base enable, one, two, two and three on IADJ1 to IADJ4 as in dbd} -60 2290 0 0 0.15 0.15 {}
T {eight base branches give dbd's mean path B and split at ss_cold with code 0111: DBL falls while g2 still rises, and the lighter g2_0 makes up for the weaker series branches} -60 2310 0 0 0.15 0.15 {}
T {each pull-down clears its own inner node while cut is high, so no reset is needed} -60 2330 0 0 0.15 0.15 {}
T {dummy bitline precharge} -220 2400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 2480 0 0 {name=M63 L=0.25 W=1.0 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 2450 0 0 {name=l249 lab=VDD}
C {devices/lab_pin.sym} -120 2480 0 0 {name=l250 lab=PRE_N}
C {devices/lab_pin.sym} -80 2510 0 0 {name=l251 lab=DBL}
C {devices/lab_pin.sym} -80 2480 0 0 {name=l252 lab=VDD}
T {Pr, L 0.25 so it leaks little onto DBL} -60 2530 0 0 0.15 0.15 {}
T {trip inverter, with the buffer as its only load} -220 2600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 2680 0 0 {name=M64 L=0.15 W=4.0 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 2650 0 0 {name=l253 lab=VDD}
C {devices/lab_pin.sym} -120 2680 0 0 {name=l254 lab=DBL}
C {devices/lab_pin.sym} -80 2710 0 0 {name=l255 lab=trip}
C {devices/lab_pin.sym} -80 2680 0 0 {name=l256 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 260 2680 0 0 {name=M65 L=0.15 W=1.3 nf=1 mult=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 nrd=0.2231 nrs=0.2231 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 2650 0 0 {name=l257 lab=trip}
C {devices/lab_pin.sym} 240 2680 0 0 {name=l258 lab=DBL}
C {devices/lab_pin.sym} 280 2710 0 0 {name=l259 lab=VSS}
C {devices/lab_pin.sym} 280 2680 0 0 {name=l260 lab=VSS}
T {p about three times n, so it trips near half VDD} -60 2730 0 0 0.15 0.15 {}
T {trip buffer} 580 2600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 2680 0 0 {name=M66 L=0.15 W=3.0 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 2650 0 0 {name=l261 lab=VDD}
C {devices/lab_pin.sym} 600 2680 0 0 {name=l262 lab=trip}
C {devices/lab_pin.sym} 640 2710 0 0 {name=l263 lab=tripb}
C {devices/lab_pin.sym} 640 2680 0 0 {name=l264 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 980 2680 0 0 {name=M67 L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 2650 0 0 {name=l265 lab=tripb}
C {devices/lab_pin.sym} 960 2680 0 0 {name=l266 lab=trip}
C {devices/lab_pin.sym} 1000 2710 0 0 {name=l267 lab=VSS}
C {devices/lab_pin.sym} 1000 2680 0 0 {name=l268 lab=VSS}
T {fanout of two into the SAE_RAW driver} 660 2730 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1340 2680 0 0 {name=M68 L=0.15 W=6.0 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1360 2650 0 0 {name=l269 lab=VDD}
C {devices/lab_pin.sym} 1320 2680 0 0 {name=l270 lab=tripb}
C {devices/lab_pin.sym} 1360 2710 0 0 {name=l271 lab=SAE_RAW}
C {devices/lab_pin.sym} 1360 2680 0 0 {name=l272 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1700 2680 0 0 {name=M69 L=0.15 W=3.0 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 2650 0 0 {name=l273 lab=SAE_RAW}
C {devices/lab_pin.sym} 1680 2680 0 0 {name=l274 lab=tripb}
C {devices/lab_pin.sym} 1720 2710 0 0 {name=l275 lab=VSS}
C {devices/lab_pin.sym} 1720 2680 0 0 {name=l276 lab=VSS}
T {drives SAE_RAW into ctrl} 1380 2730 0 0 0.15 0.15 {}
T {cut-off inverter} -220 2800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 2880 0 0 {name=M70 L=0.15 W=2.0 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 2850 0 0 {name=l277 lab=VDD}
C {devices/lab_pin.sym} -120 2880 0 0 {name=l278 lab=SAE_RAW}
C {devices/lab_pin.sym} -80 2910 0 0 {name=l279 lab=cut}
C {devices/lab_pin.sym} -80 2880 0 0 {name=l280 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 260 2880 0 0 {name=M71 L=0.15 W=1.0 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 2850 0 0 {name=l281 lab=cut}
C {devices/lab_pin.sym} 240 2880 0 0 {name=l282 lab=SAE_RAW}
C {devices/lab_pin.sym} 280 2910 0 0 {name=l283 lab=VSS}
C {devices/lab_pin.sym} 280 2880 0 0 {name=l284 lab=VSS}
T {turns the pull-downs off once SAE_RAW rises} -60 2930 0 0 0.15 0.15 {}
