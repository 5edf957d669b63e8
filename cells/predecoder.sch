v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {2-to-4 predecoder on the address alone} -260 -400 0 0 0.3 0.3 {}
C {devices/ipin.sym} -240 -340 0 0 {name=p1 lab=A0}
C {devices/ipin.sym} -240 -320 0 0 {name=p2 lab=A1}
C {devices/opin.sym} -240 -300 0 0 {name=p3 lab=Y0_N}
C {devices/opin.sym} -240 -280 0 0 {name=p4 lab=Y1_N}
C {devices/opin.sym} -240 -260 0 0 {name=p5 lab=Y2_N}
C {devices/opin.sym} -240 -240 0 0 {name=p6 lab=Y3_N}
C {devices/iopin.sym} -240 -220 0 0 {name=p7 lab=VVDD}
C {devices/iopin.sym} -240 -200 0 0 {name=p8 lab=VSS}
T {address complements} -220 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 40 0 0 {name=M1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 10 0 0 {name=l1 lab=VVDD}
C {devices/lab_pin.sym} -120 40 0 0 {name=l2 lab=A0}
C {devices/lab_pin.sym} -80 70 0 0 {name=l3 lab=a0b}
C {devices/lab_pin.sym} -80 40 0 0 {name=l4 lab=VVDD}
C {sky130_fd_pr/nfet_01v8.sym} 260 40 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 10 0 0 {name=l5 lab=a0b}
C {devices/lab_pin.sym} 240 40 0 0 {name=l6 lab=A0}
C {devices/lab_pin.sym} 280 70 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 280 40 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 620 40 0 0 {name=M3 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 10 0 0 {name=l9 lab=VVDD}
C {devices/lab_pin.sym} 600 40 0 0 {name=l10 lab=A1}
C {devices/lab_pin.sym} 640 70 0 0 {name=l11 lab=a1b}
C {devices/lab_pin.sym} 640 40 0 0 {name=l12 lab=VVDD}
C {sky130_fd_pr/nfet_01v8.sym} 980 40 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 10 0 0 {name=l13 lab=a1b}
C {devices/lab_pin.sym} 960 40 0 0 {name=l14 lab=A1}
C {devices/lab_pin.sym} 1000 70 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 1000 40 0 0 {name=l16 lab=VSS}
T {nand2 per line} -220 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 240 0 0 {name=M5 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 210 0 0 {name=l17 lab=VVDD}
C {devices/lab_pin.sym} -120 240 0 0 {name=l18 lab=a1b}
C {devices/lab_pin.sym} -80 270 0 0 {name=l19 lab=Y0_N}
C {devices/lab_pin.sym} -80 240 0 0 {name=l20 lab=VVDD}
C {sky130_fd_pr/pfet_01v8.sym} 260 240 0 0 {name=M6 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 210 0 0 {name=l21 lab=VVDD}
C {devices/lab_pin.sym} 240 240 0 0 {name=l22 lab=a0b}
C {devices/lab_pin.sym} 280 270 0 0 {name=l23 lab=Y0_N}
C {devices/lab_pin.sym} 280 240 0 0 {name=l24 lab=VVDD}
C {sky130_fd_pr/nfet_01v8.sym} 620 240 0 0 {name=M7 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 210 0 0 {name=l25 lab=Y0_N}
C {devices/lab_pin.sym} 600 240 0 0 {name=l26 lab=a1b}
C {devices/lab_pin.sym} 640 270 0 0 {name=l27 lab=Y0_N_s1}
C {devices/lab_pin.sym} 640 240 0 0 {name=l28 lab=VSS}
T {drives four rows and the line} 660 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 240 0 0 {name=M8 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 210 0 0 {name=l29 lab=Y0_N_s1}
C {devices/lab_pin.sym} 960 240 0 0 {name=l30 lab=a0b}
C {devices/lab_pin.sym} 1000 270 0 0 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 1000 240 0 0 {name=l32 lab=VSS}
C {devices/capa.sym} 1340 240 0 0 {name=C1 m=1 value=5f}
C {devices/lab_pin.sym} 1340 210 0 0 {name=l33 lab=Y0_N}
C {devices/lab_pin.sym} 1340 270 0 0 {name=l34 lab=VSS}
T {predecoded line across four rows} 1380 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 240 0 0 {name=M9 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 210 0 0 {name=l35 lab=VVDD}
C {devices/lab_pin.sym} 1680 240 0 0 {name=l36 lab=a1b}
C {devices/lab_pin.sym} 1720 270 0 0 {name=l37 lab=Y1_N}
C {devices/lab_pin.sym} 1720 240 0 0 {name=l38 lab=VVDD}
C {sky130_fd_pr/pfet_01v8.sym} -100 440 0 0 {name=M10 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 410 0 0 {name=l39 lab=VVDD}
C {devices/lab_pin.sym} -120 440 0 0 {name=l40 lab=A0}
C {devices/lab_pin.sym} -80 470 0 0 {name=l41 lab=Y1_N}
C {devices/lab_pin.sym} -80 440 0 0 {name=l42 lab=VVDD}
C {sky130_fd_pr/nfet_01v8.sym} 260 440 0 0 {name=M11 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 410 0 0 {name=l43 lab=Y1_N}
C {devices/lab_pin.sym} 240 440 0 0 {name=l44 lab=a1b}
C {devices/lab_pin.sym} 280 470 0 0 {name=l45 lab=Y1_N_s1}
C {devices/lab_pin.sym} 280 440 0 0 {name=l46 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 620 440 0 0 {name=M12 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 410 0 0 {name=l47 lab=Y1_N_s1}
C {devices/lab_pin.sym} 600 440 0 0 {name=l48 lab=A0}
C {devices/lab_pin.sym} 640 470 0 0 {name=l49 lab=VSS}
C {devices/lab_pin.sym} 640 440 0 0 {name=l50 lab=VSS}
C {devices/capa.sym} 980 440 0 0 {name=C2 m=1 value=5f}
C {devices/lab_pin.sym} 980 410 0 0 {name=l51 lab=Y1_N}
C {devices/lab_pin.sym} 980 470 0 0 {name=l52 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1340 440 0 0 {name=M13 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1360 410 0 0 {name=l53 lab=VVDD}
C {devices/lab_pin.sym} 1320 440 0 0 {name=l54 lab=A1}
C {devices/lab_pin.sym} 1360 470 0 0 {name=l55 lab=Y2_N}
C {devices/lab_pin.sym} 1360 440 0 0 {name=l56 lab=VVDD}
C {sky130_fd_pr/pfet_01v8.sym} 1700 440 0 0 {name=M14 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 410 0 0 {name=l57 lab=VVDD}
C {devices/lab_pin.sym} 1680 440 0 0 {name=l58 lab=a0b}
C {devices/lab_pin.sym} 1720 470 0 0 {name=l59 lab=Y2_N}
C {devices/lab_pin.sym} 1720 440 0 0 {name=l60 lab=VVDD}
C {sky130_fd_pr/nfet_01v8.sym} -100 640 0 0 {name=M15 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 610 0 0 {name=l61 lab=Y2_N}
C {devices/lab_pin.sym} -120 640 0 0 {name=l62 lab=A1}
C {devices/lab_pin.sym} -80 670 0 0 {name=l63 lab=Y2_N_s1}
C {devices/lab_pin.sym} -80 640 0 0 {name=l64 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 260 640 0 0 {name=M16 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 610 0 0 {name=l65 lab=Y2_N_s1}
C {devices/lab_pin.sym} 240 640 0 0 {name=l66 lab=a0b}
C {devices/lab_pin.sym} 280 670 0 0 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 280 640 0 0 {name=l68 lab=VSS}
C {devices/capa.sym} 620 640 0 0 {name=C3 m=1 value=5f}
C {devices/lab_pin.sym} 620 610 0 0 {name=l69 lab=Y2_N}
C {devices/lab_pin.sym} 620 670 0 0 {name=l70 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 980 640 0 0 {name=M17 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 610 0 0 {name=l71 lab=VVDD}
C {devices/lab_pin.sym} 960 640 0 0 {name=l72 lab=A1}
C {devices/lab_pin.sym} 1000 670 0 0 {name=l73 lab=Y3_N}
C {devices/lab_pin.sym} 1000 640 0 0 {name=l74 lab=VVDD}
C {sky130_fd_pr/pfet_01v8.sym} 1340 640 0 0 {name=M18 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1360 610 0 0 {name=l75 lab=VVDD}
C {devices/lab_pin.sym} 1320 640 0 0 {name=l76 lab=A0}
C {devices/lab_pin.sym} 1360 670 0 0 {name=l77 lab=Y3_N}
C {devices/lab_pin.sym} 1360 640 0 0 {name=l78 lab=VVDD}
C {sky130_fd_pr/nfet_01v8.sym} 1700 640 0 0 {name=M19 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 610 0 0 {name=l79 lab=Y3_N}
C {devices/lab_pin.sym} 1680 640 0 0 {name=l80 lab=A1}
C {devices/lab_pin.sym} 1720 670 0 0 {name=l81 lab=Y3_N_s1}
C {devices/lab_pin.sym} 1720 640 0 0 {name=l82 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -100 840 0 0 {name=M20 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 810 0 0 {name=l83 lab=Y3_N_s1}
C {devices/lab_pin.sym} -120 840 0 0 {name=l84 lab=A0}
C {devices/lab_pin.sym} -80 870 0 0 {name=l85 lab=VSS}
C {devices/lab_pin.sym} -80 840 0 0 {name=l86 lab=VSS}
C {devices/capa.sym} 260 840 0 0 {name=C4 m=1 value=5f}
C {devices/lab_pin.sym} 260 810 0 0 {name=l87 lab=Y3_N}
C {devices/lab_pin.sym} 260 870 0 0 {name=l88 lab=VSS}
