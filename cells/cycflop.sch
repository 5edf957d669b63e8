v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cycle flop: the register flop with its clock pair, slave and output wide for mismatch and long so that BUSY never leads the registers, because WE and PRE_N rise on BUSY and need WEN_Q settled} -260 -400 0 0 0.3 0.3 {}
C {devices/ipin.sym} -240 -340 0 0 {name=p1 lab=D}
C {devices/ipin.sym} -240 -320 0 0 {name=p2 lab=CLK}
C {devices/ipin.sym} -240 -300 0 0 {name=p3 lab=RN}
C {devices/opin.sym} -240 -280 0 0 {name=p4 lab=Q}
C {devices/opin.sym} -240 -260 0 0 {name=p5 lab=QN}
C {devices/iopin.sym} -240 -240 0 0 {name=p6 lab=VVDD}
C {devices/iopin.sym} -240 -220 0 0 {name=p7 lab=VSS}
T {local clock pair} -220 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 40 0 0 {name=M1 L=0.3 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 10 0 0 {name=l1 lab=VVDD}
C {devices/lab_pin.sym} -120 40 0 0 {name=l2 lab=CLK}
C {devices/lab_pin.sym} -80 70 0 0 {name=l3 lab=clkb}
C {devices/lab_pin.sym} -80 40 0 0 {name=l4 lab=VVDD}
T {CLK to BUSY is common to both race paths} -60 90 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 40 0 0 {name=M2 L=0.3 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 10 0 0 {name=l5 lab=clkb}
C {devices/lab_pin.sym} 240 40 0 0 {name=l6 lab=CLK}
C {devices/lab_pin.sym} 280 70 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 280 40 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 620 40 0 0 {name=M3 L=0.3 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 10 0 0 {name=l9 lab=VVDD}
C {devices/lab_pin.sym} 600 40 0 0 {name=l10 lab=clkb}
C {devices/lab_pin.sym} 640 70 0 0 {name=l11 lab=clki}
C {devices/lab_pin.sym} 640 40 0 0 {name=l12 lab=VVDD}
C {sky130_fd_pr/nfet_01v8.sym} 980 40 0 0 {name=M4 L=0.3 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 10 0 0 {name=l13 lab=clki}
C {devices/lab_pin.sym} 960 40 0 0 {name=l14 lab=clkb}
C {devices/lab_pin.sym} 1000 70 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 1000 40 0 0 {name=l16 lab=VSS}
T {master, transparent while CLK is low} -220 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 240 0 0 {name=M5 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 210 0 0 {name=l17 lab=VVDD}
C {devices/lab_pin.sym} -120 240 0 0 {name=l18 lab=D}
C {devices/lab_pin.sym} -80 270 0 0 {name=l19 lab=ma_p}
C {devices/lab_pin.sym} -80 240 0 0 {name=l20 lab=VVDD}
T {wide, the pfet stack sets the setup for a falling D} -60 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 240 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 210 0 0 {name=l21 lab=ma_p}
C {devices/lab_pin.sym} 240 240 0 0 {name=l22 lab=clki}
C {devices/lab_pin.sym} 280 270 0 0 {name=l23 lab=ma}
C {devices/lab_pin.sym} 280 240 0 0 {name=l24 lab=VVDD}
T {D drives gates only. A transmission gate here let a pin held high feed the collapsed VVDD through its pfet drain} 300 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 240 0 0 {name=M7 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 210 0 0 {name=l25 lab=ma}
C {devices/lab_pin.sym} 600 240 0 0 {name=l26 lab=clkb}
C {devices/lab_pin.sym} 640 270 0 0 {name=l27 lab=ma_n}
C {devices/lab_pin.sym} 640 240 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 980 240 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 210 0 0 {name=l29 lab=ma_n}
C {devices/lab_pin.sym} 960 240 0 0 {name=l30 lab=D}
C {devices/lab_pin.sym} 1000 270 0 0 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 1000 240 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -100 440 0 0 {name=M9 L=0.15 W=0.64 nf=1 mult=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0.4531 nrs=0.4531 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 410 0 0 {name=l33 lab=VVDD}
C {devices/lab_pin.sym} -120 440 0 0 {name=l34 lab=ma}
C {devices/lab_pin.sym} -80 470 0 0 {name=l35 lab=mb}
C {devices/lab_pin.sym} -80 440 0 0 {name=l36 lab=VVDD}
T {drives the slave input} -60 490 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 440 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 410 0 0 {name=l37 lab=mb}
C {devices/lab_pin.sym} 240 440 0 0 {name=l38 lab=ma}
C {devices/lab_pin.sym} 280 470 0 0 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 280 440 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 620 440 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 410 0 0 {name=l41 lab=VVDD}
C {devices/lab_pin.sym} 600 440 0 0 {name=l42 lab=mb}
C {devices/lab_pin.sym} 640 470 0 0 {name=l43 lab=mf}
C {devices/lab_pin.sym} 640 440 0 0 {name=l44 lab=VVDD}
T {keeper nand, reset sets ma high} 660 490 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 440 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 410 0 0 {name=l45 lab=VVDD}
C {devices/lab_pin.sym} 960 440 0 0 {name=l46 lab=RN}
C {devices/lab_pin.sym} 1000 470 0 0 {name=l47 lab=mf}
C {devices/lab_pin.sym} 1000 440 0 0 {name=l48 lab=VVDD}
C {sky130_fd_pr/nfet_01v8.sym} -100 640 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 610 0 0 {name=l49 lab=mf}
C {devices/lab_pin.sym} -120 640 0 0 {name=l50 lab=mb}
C {devices/lab_pin.sym} -80 670 0 0 {name=l51 lab=mf_s}
C {devices/lab_pin.sym} -80 640 0 0 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 260 640 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 610 0 0 {name=l53 lab=mf_s}
C {devices/lab_pin.sym} 240 640 0 0 {name=l54 lab=RN}
C {devices/lab_pin.sym} 280 670 0 0 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 280 640 0 0 {name=l56 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 620 640 0 0 {name=M15 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 610 0 0 {name=l57 lab=ma}
C {devices/lab_pin.sym} 600 640 0 0 {name=l58 lab=clki}
C {devices/lab_pin.sym} 640 670 0 0 {name=l59 lab=mf}
C {devices/lab_pin.sym} 640 640 0 0 {name=l60 lab=VSS}
T {keeper closes while CLK is high} 660 690 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 640 0 0 {name=M16 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 610 0 0 {name=l61 lab=ma}
C {devices/lab_pin.sym} 960 640 0 0 {name=l62 lab=clkb}
C {devices/lab_pin.sym} 1000 670 0 0 {name=l63 lab=mf}
C {devices/lab_pin.sym} 1000 640 0 0 {name=l64 lab=VVDD}
T {slave, transparent while CLK is high} -220 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 840 0 0 {name=M17 L=0.3 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 810 0 0 {name=l65 lab=VVDD}
C {devices/lab_pin.sym} -120 840 0 0 {name=l66 lab=mb}
C {devices/lab_pin.sym} -80 870 0 0 {name=l67 lab=sc_p}
C {devices/lab_pin.sym} -80 840 0 0 {name=l68 lab=VVDD}
T {wide, the nfet stack times BUSY rising} -60 890 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 840 0 0 {name=M18 L=0.3 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 810 0 0 {name=l69 lab=sc_p}
C {devices/lab_pin.sym} 240 840 0 0 {name=l70 lab=clkb}
C {devices/lab_pin.sym} 280 870 0 0 {name=l71 lab=sc}
C {devices/lab_pin.sym} 280 840 0 0 {name=l72 lab=VVDD}
C {sky130_fd_pr/nfet_01v8.sym} 620 840 0 0 {name=M19 L=0.3 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 810 0 0 {name=l73 lab=sc}
C {devices/lab_pin.sym} 600 840 0 0 {name=l74 lab=clki}
C {devices/lab_pin.sym} 640 870 0 0 {name=l75 lab=sc_n}
C {devices/lab_pin.sym} 640 840 0 0 {name=l76 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 980 840 0 0 {name=M20 L=0.3 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 810 0 0 {name=l77 lab=sc_n}
C {devices/lab_pin.sym} 960 840 0 0 {name=l78 lab=mb}
C {devices/lab_pin.sym} 1000 870 0 0 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 1000 840 0 0 {name=l80 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -100 1040 0 0 {name=M21 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 1010 0 0 {name=l81 lab=VVDD}
C {devices/lab_pin.sym} -120 1040 0 0 {name=l82 lab=Q}
C {devices/lab_pin.sym} -80 1070 0 0 {name=l83 lab=sf}
C {devices/lab_pin.sym} -80 1040 0 0 {name=l84 lab=VVDD}
T {keeper nand, reset clears Q} -60 1090 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 1040 0 0 {name=M22 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1010 0 0 {name=l85 lab=VVDD}
C {devices/lab_pin.sym} 240 1040 0 0 {name=l86 lab=RN}
C {devices/lab_pin.sym} 280 1070 0 0 {name=l87 lab=sf}
C {devices/lab_pin.sym} 280 1040 0 0 {name=l88 lab=VVDD}
C {sky130_fd_pr/nfet_01v8.sym} 620 1040 0 0 {name=M23 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 1010 0 0 {name=l89 lab=sf}
C {devices/lab_pin.sym} 600 1040 0 0 {name=l90 lab=Q}
C {devices/lab_pin.sym} 640 1070 0 0 {name=l91 lab=sf_s}
C {devices/lab_pin.sym} 640 1040 0 0 {name=l92 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 980 1040 0 0 {name=M24 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 1010 0 0 {name=l93 lab=sf_s}
C {devices/lab_pin.sym} 960 1040 0 0 {name=l94 lab=RN}
C {devices/lab_pin.sym} 1000 1070 0 0 {name=l95 lab=VSS}
C {devices/lab_pin.sym} 1000 1040 0 0 {name=l96 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -100 1240 0 0 {name=M25 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 1210 0 0 {name=l97 lab=sc}
C {devices/lab_pin.sym} -120 1240 0 0 {name=l98 lab=clkb}
C {devices/lab_pin.sym} -80 1270 0 0 {name=l99 lab=sf}
C {devices/lab_pin.sym} -80 1240 0 0 {name=l100 lab=VSS}
T {keeper closes while CLK is low} -60 1290 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 1240 0 0 {name=M26 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1210 0 0 {name=l101 lab=sc}
C {devices/lab_pin.sym} 240 1240 0 0 {name=l102 lab=clki}
C {devices/lab_pin.sym} 280 1270 0 0 {name=l103 lab=sf}
C {devices/lab_pin.sym} 280 1240 0 0 {name=l104 lab=VVDD}
C {sky130_fd_pr/pfet_01v8.sym} 620 1240 0 0 {name=M31 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 1210 0 0 {name=l121 lab=VVDD}
C {devices/lab_pin.sym} 600 1240 0 0 {name=l122 lab=RN}
C {devices/lab_pin.sym} 640 1270 0 0 {name=l123 lab=sc}
C {devices/lab_pin.sym} 640 1240 0 0 {name=l124 lab=VVDD}
T {reset pull-up on the slave node: without it the reset reached sc through the master or the 0.42 um keeper, and BUSY fell 0.9 to 1.5 ns after RN at fs_cold, later the nearer CLK fell to the reset; it only fights the nfet stack until mb falls} 660 1290 0 0 0.15 0.15 {}
T {outputs} -220 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 1440 0 0 {name=M27 L=0.3 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 1410 0 0 {name=l105 lab=VVDD}
C {devices/lab_pin.sym} -120 1440 0 0 {name=l106 lab=sc}
C {devices/lab_pin.sym} -80 1470 0 0 {name=l107 lab=Q}
C {devices/lab_pin.sym} -80 1440 0 0 {name=l108 lab=VVDD}
T {drives BUSY and the delay chain} -60 1490 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 1440 0 0 {name=M28 L=0.3 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1410 0 0 {name=l109 lab=Q}
C {devices/lab_pin.sym} 240 1440 0 0 {name=l110 lab=sc}
C {devices/lab_pin.sym} 280 1470 0 0 {name=l111 lab=VSS}
C {devices/lab_pin.sym} 280 1440 0 0 {name=l112 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 620 1440 0 0 {name=M29 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 1410 0 0 {name=l113 lab=VVDD}
C {devices/lab_pin.sym} 600 1440 0 0 {name=l114 lab=Q}
C {devices/lab_pin.sym} 640 1470 0 0 {name=l115 lab=QN}
C {devices/lab_pin.sym} 640 1440 0 0 {name=l116 lab=VVDD}
C {sky130_fd_pr/nfet_01v8.sym} 980 1440 0 0 {name=M30 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 1410 0 0 {name=l117 lab=QN}
C {devices/lab_pin.sym} 960 1440 0 0 {name=l118 lab=Q}
C {devices/lab_pin.sym} 1000 1470 0 0 {name=l119 lab=VSS}
C {devices/lab_pin.sym} 1000 1440 0 0 {name=l120 lab=VSS}
