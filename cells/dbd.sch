v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dummy bitline driver, unstacked branches on a shared node z} -260 -400 0 0 0.3 0.3 {}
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
T {pass-gate branches into the shared node z} -220 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 1040 0 0 {name=M31 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 1010 0 0 {name=l121 lab=DBL}
C {devices/lab_pin.sym} -120 1040 0 0 {name=l122 lab=g2_0}
C {devices/lab_pin.sym} -80 1070 0 0 {name=l123 lab=z}
C {devices/lab_pin.sym} -80 1040 0 0 {name=l124 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 260 1040 0 0 {name=M32 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1010 0 0 {name=l125 lab=DBL}
C {devices/lab_pin.sym} 240 1040 0 0 {name=l126 lab=g2_0}
C {devices/lab_pin.sym} 280 1070 0 0 {name=l127 lab=z}
C {devices/lab_pin.sym} 280 1040 0 0 {name=l128 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 620 1040 0 0 {name=M33 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 1010 0 0 {name=l129 lab=DBL}
C {devices/lab_pin.sym} 600 1040 0 0 {name=l130 lab=g2_0}
C {devices/lab_pin.sym} 640 1070 0 0 {name=l131 lab=z}
C {devices/lab_pin.sym} 640 1040 0 0 {name=l132 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 980 1040 0 0 {name=M34 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 1010 0 0 {name=l133 lab=DBL}
C {devices/lab_pin.sym} 960 1040 0 0 {name=l134 lab=g2_0}
C {devices/lab_pin.sym} 1000 1070 0 0 {name=l135 lab=z}
C {devices/lab_pin.sym} 1000 1040 0 0 {name=l136 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1340 1040 0 0 {name=M35 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1360 1010 0 0 {name=l137 lab=DBL}
C {devices/lab_pin.sym} 1320 1040 0 0 {name=l138 lab=g2_0}
C {devices/lab_pin.sym} 1360 1070 0 0 {name=l139 lab=z}
C {devices/lab_pin.sym} 1360 1040 0 0 {name=l140 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1040 0 0 {name=M36 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 1010 0 0 {name=l141 lab=DBL}
C {devices/lab_pin.sym} 1680 1040 0 0 {name=l142 lab=g2_0}
C {devices/lab_pin.sym} 1720 1070 0 0 {name=l143 lab=z}
C {devices/lab_pin.sym} 1720 1040 0 0 {name=l144 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2060 1040 0 0 {name=M37 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2080 1010 0 0 {name=l145 lab=DBL}
C {devices/lab_pin.sym} 2040 1040 0 0 {name=l146 lab=g2_0}
C {devices/lab_pin.sym} 2080 1070 0 0 {name=l147 lab=z}
C {devices/lab_pin.sym} 2080 1040 0 0 {name=l148 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2420 1040 0 0 {name=M38 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2440 1010 0 0 {name=l149 lab=DBL}
C {devices/lab_pin.sym} 2400 1040 0 0 {name=l150 lab=g2_0}
C {devices/lab_pin.sym} 2440 1070 0 0 {name=l151 lab=z}
C {devices/lab_pin.sym} 2440 1040 0 0 {name=l152 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2780 1040 0 0 {name=M39 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2800 1010 0 0 {name=l153 lab=DBL}
C {devices/lab_pin.sym} 2760 1040 0 0 {name=l154 lab=g2_0}
C {devices/lab_pin.sym} 2800 1070 0 0 {name=l155 lab=z}
C {devices/lab_pin.sym} 2800 1040 0 0 {name=l156 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3140 1040 0 0 {name=M40 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3160 1010 0 0 {name=l157 lab=DBL}
C {devices/lab_pin.sym} 3120 1040 0 0 {name=l158 lab=g2_0}
C {devices/lab_pin.sym} 3160 1070 0 0 {name=l159 lab=z}
C {devices/lab_pin.sym} 3160 1040 0 0 {name=l160 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -100 1240 0 0 {name=M41 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 1210 0 0 {name=l161 lab=DBL}
C {devices/lab_pin.sym} -120 1240 0 0 {name=l162 lab=g2_0}
C {devices/lab_pin.sym} -80 1270 0 0 {name=l163 lab=z}
C {devices/lab_pin.sym} -80 1240 0 0 {name=l164 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 260 1240 0 0 {name=M42 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1210 0 0 {name=l165 lab=DBL}
C {devices/lab_pin.sym} 240 1240 0 0 {name=l166 lab=g2_0}
C {devices/lab_pin.sym} 280 1270 0 0 {name=l167 lab=z}
C {devices/lab_pin.sym} 280 1240 0 0 {name=l168 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 620 1240 0 0 {name=M43 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 1210 0 0 {name=l169 lab=DBL}
C {devices/lab_pin.sym} 600 1240 0 0 {name=l170 lab=g2_1}
C {devices/lab_pin.sym} 640 1270 0 0 {name=l171 lab=z}
C {devices/lab_pin.sym} 640 1240 0 0 {name=l172 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 980 1240 0 0 {name=M44 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 1210 0 0 {name=l173 lab=DBL}
C {devices/lab_pin.sym} 960 1240 0 0 {name=l174 lab=g2_2}
C {devices/lab_pin.sym} 1000 1270 0 0 {name=l175 lab=z}
C {devices/lab_pin.sym} 1000 1240 0 0 {name=l176 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1340 1240 0 0 {name=M45 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1360 1210 0 0 {name=l177 lab=DBL}
C {devices/lab_pin.sym} 1320 1240 0 0 {name=l178 lab=g2_2}
C {devices/lab_pin.sym} 1360 1270 0 0 {name=l179 lab=z}
C {devices/lab_pin.sym} 1360 1240 0 0 {name=l180 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1240 0 0 {name=M46 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 1210 0 0 {name=l181 lab=DBL}
C {devices/lab_pin.sym} 1680 1240 0 0 {name=l182 lab=g2_3}
C {devices/lab_pin.sym} 1720 1270 0 0 {name=l183 lab=z}
C {devices/lab_pin.sym} 1720 1240 0 0 {name=l184 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2060 1240 0 0 {name=M47 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2080 1210 0 0 {name=l185 lab=DBL}
C {devices/lab_pin.sym} 2040 1240 0 0 {name=l186 lab=g2_3}
C {devices/lab_pin.sym} 2080 1270 0 0 {name=l187 lab=z}
C {devices/lab_pin.sym} 2080 1240 0 0 {name=l188 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2420 1240 0 0 {name=M48 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2440 1210 0 0 {name=l189 lab=DBL}
C {devices/lab_pin.sym} 2400 1240 0 0 {name=l190 lab=g2_4}
C {devices/lab_pin.sym} 2440 1270 0 0 {name=l191 lab=z}
C {devices/lab_pin.sym} 2440 1240 0 0 {name=l192 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2780 1240 0 0 {name=M49 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2800 1210 0 0 {name=l193 lab=DBL}
C {devices/lab_pin.sym} 2760 1240 0 0 {name=l194 lab=g2_4}
C {devices/lab_pin.sym} 2800 1270 0 0 {name=l195 lab=z}
C {devices/lab_pin.sym} 2800 1240 0 0 {name=l196 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3140 1240 0 0 {name=M50 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3160 1210 0 0 {name=l197 lab=DBL}
C {devices/lab_pin.sym} 3120 1240 0 0 {name=l198 lab=g2_4}
C {devices/lab_pin.sym} 3160 1270 0 0 {name=l199 lab=z}
C {devices/lab_pin.sym} 3160 1240 0 0 {name=l200 lab=VSS}
T {PG type, cell-sized: twelve on the base branch, one, two, two and three on IADJ1 to IADJ4, so that the code steps move the split alike} -60 1290 0 0 0.15 0.15 {}
T {pull-downs from z to VSS on cut} -220 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 1440 0 0 {name=M51 L=0.15 W=0.64 nf=1 mult=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0.4531 nrs=0.4531 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 1410 0 0 {name=l201 lab=z}
C {devices/lab_pin.sym} -120 1440 0 0 {name=l202 lab=cut}
C {devices/lab_pin.sym} -80 1470 0 0 {name=l203 lab=VSS}
C {devices/lab_pin.sym} -80 1440 0 0 {name=l204 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 260 1440 0 0 {name=M52 L=0.15 W=0.64 nf=1 mult=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0.4531 nrs=0.4531 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1410 0 0 {name=l205 lab=z}
C {devices/lab_pin.sym} 240 1440 0 0 {name=l206 lab=cut}
C {devices/lab_pin.sym} 280 1470 0 0 {name=l207 lab=VSS}
C {devices/lab_pin.sym} 280 1440 0 0 {name=l208 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 620 1440 0 0 {name=M53 L=0.15 W=0.64 nf=1 mult=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0.4531 nrs=0.4531 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 1410 0 0 {name=l209 lab=z}
C {devices/lab_pin.sym} 600 1440 0 0 {name=l210 lab=cut}
C {devices/lab_pin.sym} 640 1470 0 0 {name=l211 lab=VSS}
C {devices/lab_pin.sym} 640 1440 0 0 {name=l212 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 980 1440 0 0 {name=M54 L=0.15 W=0.64 nf=1 mult=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0.4531 nrs=0.4531 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 1410 0 0 {name=l213 lab=z}
C {devices/lab_pin.sym} 960 1440 0 0 {name=l214 lab=cut}
C {devices/lab_pin.sym} 1000 1470 0 0 {name=l215 lab=VSS}
C {devices/lab_pin.sym} 1000 1440 0 0 {name=l216 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1340 1440 0 0 {name=M55 L=0.15 W=0.64 nf=1 mult=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0.4531 nrs=0.4531 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1360 1410 0 0 {name=l217 lab=z}
C {devices/lab_pin.sym} 1320 1440 0 0 {name=l218 lab=cut}
C {devices/lab_pin.sym} 1360 1470 0 0 {name=l219 lab=VSS}
C {devices/lab_pin.sym} 1360 1440 0 0 {name=l220 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1440 0 0 {name=M56 L=0.15 W=0.64 nf=1 mult=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0.4531 nrs=0.4531 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 1410 0 0 {name=l221 lab=z}
C {devices/lab_pin.sym} 1680 1440 0 0 {name=l222 lab=cut}
C {devices/lab_pin.sym} 1720 1470 0 0 {name=l223 lab=VSS}
C {devices/lab_pin.sym} 1720 1440 0 0 {name=l224 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2060 1440 0 0 {name=M57 L=0.15 W=0.64 nf=1 mult=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0.4531 nrs=0.4531 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2080 1410 0 0 {name=l225 lab=z}
C {devices/lab_pin.sym} 2040 1440 0 0 {name=l226 lab=cut}
C {devices/lab_pin.sym} 2080 1470 0 0 {name=l227 lab=VSS}
C {devices/lab_pin.sym} 2080 1440 0 0 {name=l228 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2420 1440 0 0 {name=M58 L=0.15 W=0.64 nf=1 mult=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0.4531 nrs=0.4531 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2440 1410 0 0 {name=l229 lab=z}
C {devices/lab_pin.sym} 2400 1440 0 0 {name=l230 lab=cut}
C {devices/lab_pin.sym} 2440 1470 0 0 {name=l231 lab=VSS}
C {devices/lab_pin.sym} 2440 1440 0 0 {name=l232 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2780 1440 0 0 {name=M59 L=0.15 W=0.64 nf=1 mult=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0.4531 nrs=0.4531 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2800 1410 0 0 {name=l233 lab=z}
C {devices/lab_pin.sym} 2760 1440 0 0 {name=l234 lab=cut}
C {devices/lab_pin.sym} 2800 1470 0 0 {name=l235 lab=VSS}
C {devices/lab_pin.sym} 2800 1440 0 0 {name=l236 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3140 1440 0 0 {name=M60 L=0.15 W=0.64 nf=1 mult=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0.4531 nrs=0.4531 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3160 1410 0 0 {name=l237 lab=z}
C {devices/lab_pin.sym} 3120 1440 0 0 {name=l238 lab=cut}
C {devices/lab_pin.sym} 3160 1470 0 0 {name=l239 lab=VSS}
C {devices/lab_pin.sym} 3160 1440 0 0 {name=l240 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -100 1640 0 0 {name=M61 L=0.15 W=0.64 nf=1 mult=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0.4531 nrs=0.4531 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 1610 0 0 {name=l241 lab=z}
C {devices/lab_pin.sym} -120 1640 0 0 {name=l242 lab=cut}
C {devices/lab_pin.sym} -80 1670 0 0 {name=l243 lab=VSS}
C {devices/lab_pin.sym} -80 1640 0 0 {name=l244 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 260 1640 0 0 {name=M62 L=0.15 W=0.64 nf=1 mult=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0.4531 nrs=0.4531 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1610 0 0 {name=l245 lab=z}
C {devices/lab_pin.sym} 240 1640 0 0 {name=l246 lab=cut}
C {devices/lab_pin.sym} 280 1670 0 0 {name=l247 lab=VSS}
C {devices/lab_pin.sym} 280 1640 0 0 {name=l248 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 620 1640 0 0 {name=M63 L=0.15 W=0.64 nf=1 mult=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0.4531 nrs=0.4531 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 1610 0 0 {name=l249 lab=z}
C {devices/lab_pin.sym} 600 1640 0 0 {name=l250 lab=cut}
C {devices/lab_pin.sym} 640 1670 0 0 {name=l251 lab=VSS}
C {devices/lab_pin.sym} 640 1640 0 0 {name=l252 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 980 1640 0 0 {name=M64 L=0.15 W=0.64 nf=1 mult=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0.4531 nrs=0.4531 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 1610 0 0 {name=l253 lab=z}
C {devices/lab_pin.sym} 960 1640 0 0 {name=l254 lab=cut}
C {devices/lab_pin.sym} 1000 1670 0 0 {name=l255 lab=VSS}
C {devices/lab_pin.sym} 1000 1640 0 0 {name=l256 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1340 1640 0 0 {name=M65 L=0.15 W=0.64 nf=1 mult=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0.4531 nrs=0.4531 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1360 1610 0 0 {name=l257 lab=z}
C {devices/lab_pin.sym} 1320 1640 0 0 {name=l258 lab=cut}
C {devices/lab_pin.sym} 1360 1670 0 0 {name=l259 lab=VSS}
C {devices/lab_pin.sym} 1360 1640 0 0 {name=l260 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1640 0 0 {name=M66 L=0.15 W=0.64 nf=1 mult=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0.4531 nrs=0.4531 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 1610 0 0 {name=l261 lab=z}
C {devices/lab_pin.sym} 1680 1640 0 0 {name=l262 lab=cut}
C {devices/lab_pin.sym} 1720 1670 0 0 {name=l263 lab=VSS}
C {devices/lab_pin.sym} 1720 1640 0 0 {name=l264 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2060 1640 0 0 {name=M67 L=0.15 W=0.64 nf=1 mult=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0.4531 nrs=0.4531 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2080 1610 0 0 {name=l265 lab=z}
C {devices/lab_pin.sym} 2040 1640 0 0 {name=l266 lab=cut}
C {devices/lab_pin.sym} 2080 1670 0 0 {name=l267 lab=VSS}
C {devices/lab_pin.sym} 2080 1640 0 0 {name=l268 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2420 1640 0 0 {name=M68 L=0.15 W=0.64 nf=1 mult=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0.4531 nrs=0.4531 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2440 1610 0 0 {name=l269 lab=z}
C {devices/lab_pin.sym} 2400 1640 0 0 {name=l270 lab=cut}
C {devices/lab_pin.sym} 2440 1670 0 0 {name=l271 lab=VSS}
C {devices/lab_pin.sym} 2440 1640 0 0 {name=l272 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2780 1640 0 0 {name=M69 L=0.15 W=0.64 nf=1 mult=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0.4531 nrs=0.4531 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2800 1610 0 0 {name=l273 lab=z}
C {devices/lab_pin.sym} 2760 1640 0 0 {name=l274 lab=cut}
C {devices/lab_pin.sym} 2800 1670 0 0 {name=l275 lab=VSS}
C {devices/lab_pin.sym} 2800 1640 0 0 {name=l276 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3140 1640 0 0 {name=M70 L=0.15 W=0.64 nf=1 mult=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0.4531 nrs=0.4531 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3160 1610 0 0 {name=l277 lab=z}
C {devices/lab_pin.sym} 3120 1640 0 0 {name=l278 lab=cut}
C {devices/lab_pin.sym} 3160 1670 0 0 {name=l279 lab=VSS}
C {devices/lab_pin.sym} 3160 1640 0 0 {name=l280 lab=VSS}
T {PD type, cell-sized, one for each pass gate and unstacked, so the pull-down never limits the driver} -60 1690 0 0 0.15 0.15 {}
T {on cut rather than tripb, so the trip buffer drives the SAE_RAW stage alone} -60 1710 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 1840 0 0 {name=M71 L=0.25 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 1810 0 0 {name=l281 lab=VDD}
C {devices/lab_pin.sym} -120 1840 0 0 {name=l282 lab=PRE_N}
C {devices/lab_pin.sym} -80 1870 0 0 {name=l283 lab=pre}
C {devices/lab_pin.sym} -80 1840 0 0 {name=l284 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 260 1840 0 0 {name=M72 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1810 0 0 {name=l285 lab=pre}
C {devices/lab_pin.sym} 240 1840 0 0 {name=l286 lab=PRE_N}
C {devices/lab_pin.sym} 280 1870 0 0 {name=l287 lab=VSS}
C {devices/lab_pin.sym} 280 1840 0 0 {name=l288 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 620 1840 0 0 {name=M73 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 1810 0 0 {name=l289 lab=z}
C {devices/lab_pin.sym} 600 1840 0 0 {name=l290 lab=pre}
C {devices/lab_pin.sym} 640 1870 0 0 {name=l291 lab=VSS}
C {devices/lab_pin.sym} 640 1840 0 0 {name=l292 lab=VSS}
T {N1 resets z during precharge} 660 1890 0 0 0.15 0.15 {}
T {dummy bitline precharge and reset} -220 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 2040 0 0 {name=M74 L=0.25 W=1.0 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 2010 0 0 {name=l293 lab=VDD}
C {devices/lab_pin.sym} -120 2040 0 0 {name=l294 lab=PRE_N}
C {devices/lab_pin.sym} -80 2070 0 0 {name=l295 lab=DBL}
C {devices/lab_pin.sym} -80 2040 0 0 {name=l296 lab=VDD}
T {Pr} -60 2090 0 0 0.15 0.15 {}
T {trip inverter, balanced near half VDD, with the buffer as its only load} -220 2160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 2240 0 0 {name=M75 L=0.15 W=4.0 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 2210 0 0 {name=l297 lab=VDD}
C {devices/lab_pin.sym} -120 2240 0 0 {name=l298 lab=DBL}
C {devices/lab_pin.sym} -80 2270 0 0 {name=l299 lab=trip}
C {devices/lab_pin.sym} -80 2240 0 0 {name=l300 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 260 2240 0 0 {name=M76 L=0.15 W=1.3 nf=1 mult=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 nrd=0.2231 nrs=0.2231 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 2210 0 0 {name=l301 lab=trip}
C {devices/lab_pin.sym} 240 2240 0 0 {name=l302 lab=DBL}
C {devices/lab_pin.sym} 280 2270 0 0 {name=l303 lab=VSS}
C {devices/lab_pin.sym} 280 2240 0 0 {name=l304 lab=VSS}
T {trip buffer} 580 2160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 2240 0 0 {name=M77 L=0.15 W=3.0 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 2210 0 0 {name=l305 lab=VDD}
C {devices/lab_pin.sym} 600 2240 0 0 {name=l306 lab=trip}
C {devices/lab_pin.sym} 640 2270 0 0 {name=l307 lab=tripb}
C {devices/lab_pin.sym} 640 2240 0 0 {name=l308 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 980 2240 0 0 {name=M78 L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 2210 0 0 {name=l309 lab=tripb}
C {devices/lab_pin.sym} 960 2240 0 0 {name=l310 lab=trip}
C {devices/lab_pin.sym} 1000 2270 0 0 {name=l311 lab=VSS}
C {devices/lab_pin.sym} 1000 2240 0 0 {name=l312 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1340 2240 0 0 {name=M79 L=0.15 W=6.0 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1360 2210 0 0 {name=l313 lab=VDD}
C {devices/lab_pin.sym} 1320 2240 0 0 {name=l314 lab=tripb}
C {devices/lab_pin.sym} 1360 2270 0 0 {name=l315 lab=SAE_RAW}
C {devices/lab_pin.sym} 1360 2240 0 0 {name=l316 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1700 2240 0 0 {name=M80 L=0.15 W=3.0 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 2210 0 0 {name=l317 lab=SAE_RAW}
C {devices/lab_pin.sym} 1680 2240 0 0 {name=l318 lab=tripb}
C {devices/lab_pin.sym} 1720 2270 0 0 {name=l319 lab=VSS}
C {devices/lab_pin.sym} 1720 2240 0 0 {name=l320 lab=VSS}
T {drives SAE_RAW into ctrl} 1380 2290 0 0 0.15 0.15 {}
T {cut-off inverter} -220 2360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 2440 0 0 {name=M81 L=0.15 W=2.0 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 2410 0 0 {name=l321 lab=VDD}
C {devices/lab_pin.sym} -120 2440 0 0 {name=l322 lab=SAE_RAW}
C {devices/lab_pin.sym} -80 2470 0 0 {name=l323 lab=cut}
C {devices/lab_pin.sym} -80 2440 0 0 {name=l324 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 260 2440 0 0 {name=M82 L=0.15 W=1.0 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 2410 0 0 {name=l325 lab=cut}
C {devices/lab_pin.sym} 240 2440 0 0 {name=l326 lab=SAE_RAW}
C {devices/lab_pin.sym} 280 2470 0 0 {name=l327 lab=VSS}
C {devices/lab_pin.sym} 280 2440 0 0 {name=l328 lab=VSS}
T {turns the pull-downs off once SAE_RAW rises} -60 2490 0 0 0.15 0.15 {}
