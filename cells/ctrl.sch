v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {self-timed cycle control} -260 -400 0 0 0.3 0.3 {}
C {devices/ipin.sym} -240 -340 0 0 {name=p1 lab=CLK}
C {devices/ipin.sym} -240 -320 0 0 {name=p2 lab=CEN_Q}
C {devices/ipin.sym} -240 -300 0 0 {name=p3 lab=WEN_Q}
C {devices/ipin.sym} -240 -280 0 0 {name=p4 lab=RDY}
C {devices/ipin.sym} -240 -260 0 0 {name=p5 lab=ISO}
C {devices/ipin.sym} -240 -240 0 0 {name=p6 lab=SAE_RAW}
C {devices/opin.sym} -240 -220 0 0 {name=p7 lab=PRE_N}
C {devices/opin.sym} -240 -200 0 0 {name=p8 lab=WLEN}
C {devices/opin.sym} -240 -180 0 0 {name=p9 lab=WE}
C {devices/opin.sym} -240 -160 0 0 {name=p10 lab=SAE}
C {devices/opin.sym} -240 -140 0 0 {name=p11 lab=BUSY}
C {devices/opin.sym} -240 -120 0 0 {name=p12 lab=ISO_FB}
C {devices/iopin.sym} -240 -100 0 0 {name=p13 lab=VVDD}
C {devices/iopin.sym} -240 -80 0 0 {name=p14 lab=VSS}
T {cycle flop on the register clock} -220 -40 0 0 0.2 0.2 {}
C {cells/dff.sym} -100 40 0 0 {name=x1}
C {devices/lab_pin.sym} -180 40 0 0 {name=l1 lab=RDY}
C {devices/lab_pin.sym} -180 60 0 0 {name=l2 lab=CLK}
C {devices/lab_pin.sym} -180 80 0 0 {name=l3 lab=rn}
C {devices/lab_pin.sym} -20 40 0 0 {name=l4 lab=arm}
C {devices/lab_pin.sym} -20 60 0 0 {name=l5 lab=armn}
C {devices/lab_pin.sym} -20 80 0 0 {name=l6 lab=VVDD}
C {devices/lab_pin.sym} -20 100 0 0 {name=l7 lab=VSS}
T {RDY sampled with CEN} -60 90 0 0 0.15 0.15 {}
T {access and precharge release} -220 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 240 0 0 {name=M1 L=0.15 W=2.0 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 210 0 0 {name=l8 lab=VVDD}
C {devices/lab_pin.sym} -120 240 0 0 {name=l9 lab=CEN_Q}
C {devices/lab_pin.sym} -80 270 0 0 {name=l10 lab=BUSY_s1}
C {devices/lab_pin.sym} -80 240 0 0 {name=l11 lab=VVDD}
C {sky130_fd_pr/pfet_01v8.sym} 260 240 0 0 {name=M2 L=0.15 W=2.0 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 210 0 0 {name=l12 lab=BUSY_s1}
C {devices/lab_pin.sym} 240 240 0 0 {name=l13 lab=armn}
C {devices/lab_pin.sym} 280 270 0 0 {name=l14 lab=BUSY}
C {devices/lab_pin.sym} 280 240 0 0 {name=l15 lab=VVDD}
C {sky130_fd_pr/nfet_01v8.sym} 620 240 0 0 {name=M3 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 210 0 0 {name=l16 lab=BUSY}
C {devices/lab_pin.sym} 600 240 0 0 {name=l17 lab=armn}
C {devices/lab_pin.sym} 640 270 0 0 {name=l18 lab=VSS}
C {devices/lab_pin.sym} 640 240 0 0 {name=l19 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 980 240 0 0 {name=M4 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 210 0 0 {name=l20 lab=BUSY}
C {devices/lab_pin.sym} 960 240 0 0 {name=l21 lab=CEN_Q}
C {devices/lab_pin.sym} 1000 270 0 0 {name=l22 lab=VSS}
C {devices/lab_pin.sym} 1000 240 0 0 {name=l23 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1340 240 0 0 {name=M5 L=0.15 W=2.0 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1360 210 0 0 {name=l24 lab=VVDD}
C {devices/lab_pin.sym} 1320 240 0 0 {name=l25 lab=BUSY}
C {devices/lab_pin.sym} 1360 270 0 0 {name=l26 lab=busyb}
C {devices/lab_pin.sym} 1360 240 0 0 {name=l27 lab=VVDD}
C {sky130_fd_pr/nfet_01v8.sym} 1700 240 0 0 {name=M6 L=0.15 W=2.0 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 210 0 0 {name=l28 lab=busyb}
C {devices/lab_pin.sym} 1680 240 0 0 {name=l29 lab=BUSY}
C {devices/lab_pin.sym} 1720 270 0 0 {name=l30 lab=VSS}
C {devices/lab_pin.sym} 1720 240 0 0 {name=l31 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -100 440 0 0 {name=M7 L=0.15 W=8.0 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 410 0 0 {name=l32 lab=VVDD}
C {devices/lab_pin.sym} -120 440 0 0 {name=l33 lab=busyb}
C {devices/lab_pin.sym} -80 470 0 0 {name=l34 lab=PRE_N}
C {devices/lab_pin.sym} -80 440 0 0 {name=l35 lab=VVDD}
T {17 precharge gates and the row wire} -60 490 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 440 0 0 {name=M8 L=0.15 W=4.0 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 410 0 0 {name=l36 lab=PRE_N}
C {devices/lab_pin.sym} 240 440 0 0 {name=l37 lab=busyb}
C {devices/lab_pin.sym} 280 470 0 0 {name=l38 lab=VSS}
C {devices/lab_pin.sym} 280 440 0 0 {name=l39 lab=VSS}
C {devices/capa.sym} 620 440 0 0 {name=C1 m=1 value=20f}
C {devices/lab_pin.sym} 620 410 0 0 {name=l40 lab=PRE_N}
C {devices/lab_pin.sym} 620 470 0 0 {name=l41 lab=VSS}
T {PRE_N wire across 17 columns} 660 490 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 440 0 0 {name=M9 L=0.15 W=2.0 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 410 0 0 {name=l42 lab=VVDD}
C {devices/lab_pin.sym} 960 440 0 0 {name=l43 lab=PRE_N}
C {devices/lab_pin.sym} 1000 470 0 0 {name=l44 lab=pre_off_b}
C {devices/lab_pin.sym} 1000 440 0 0 {name=l45 lab=VVDD}
C {sky130_fd_pr/nfet_01v8.sym} 1340 440 0 0 {name=M10 L=0.15 W=1.0 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1360 410 0 0 {name=l46 lab=pre_off_b}
C {devices/lab_pin.sym} 1320 440 0 0 {name=l47 lab=PRE_N}
C {devices/lab_pin.sym} 1360 470 0 0 {name=l48 lab=VSS}
C {devices/lab_pin.sym} 1360 440 0 0 {name=l49 lab=VSS}
T {wordline enable, cut by SAE_RAW on a read} -220 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 640 0 0 {name=M11 L=0.15 W=3.0 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 610 0 0 {name=l50 lab=VVDD}
C {devices/lab_pin.sym} -120 640 0 0 {name=l51 lab=pre_off_b}
C {devices/lab_pin.sym} -80 670 0 0 {name=l52 lab=wlen_p}
C {devices/lab_pin.sym} -80 640 0 0 {name=l53 lab=VVDD}
T {aoi21} -60 690 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 640 0 0 {name=M12 L=0.15 W=3.0 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 610 0 0 {name=l54 lab=wlen_p}
C {devices/lab_pin.sym} 240 640 0 0 {name=l55 lab=SAE_RAW}
C {devices/lab_pin.sym} 280 670 0 0 {name=l56 lab=WLEN}
C {devices/lab_pin.sym} 280 640 0 0 {name=l57 lab=VVDD}
C {sky130_fd_pr/pfet_01v8.sym} 620 640 0 0 {name=M13 L=0.15 W=3.0 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 610 0 0 {name=l58 lab=wlen_p}
C {devices/lab_pin.sym} 600 640 0 0 {name=l59 lab=WEN_Q}
C {devices/lab_pin.sym} 640 670 0 0 {name=l60 lab=WLEN}
C {devices/lab_pin.sym} 640 640 0 0 {name=l61 lab=VVDD}
C {sky130_fd_pr/nfet_01v8.sym} 980 640 0 0 {name=M14 L=0.15 W=1.0 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 610 0 0 {name=l62 lab=WLEN}
C {devices/lab_pin.sym} 960 640 0 0 {name=l63 lab=pre_off_b}
C {devices/lab_pin.sym} 1000 670 0 0 {name=l64 lab=VSS}
C {devices/lab_pin.sym} 1000 640 0 0 {name=l65 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1340 640 0 0 {name=M15 L=0.15 W=1.0 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1360 610 0 0 {name=l66 lab=WLEN}
C {devices/lab_pin.sym} 1320 640 0 0 {name=l67 lab=SAE_RAW}
C {devices/lab_pin.sym} 1360 670 0 0 {name=l68 lab=wlen_n}
C {devices/lab_pin.sym} 1360 640 0 0 {name=l69 lab=VSS}
T {SAE_RAW next to the output} 1380 690 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 640 0 0 {name=M16 L=0.15 W=1.0 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 610 0 0 {name=l70 lab=wlen_n}
C {devices/lab_pin.sym} 1680 640 0 0 {name=l71 lab=WEN_Q}
C {devices/lab_pin.sym} 1720 670 0 0 {name=l72 lab=VSS}
C {devices/lab_pin.sym} 1720 640 0 0 {name=l73 lab=VSS}
C {devices/capa.sym} -100 840 0 0 {name=C2 m=1 value=5f}
C {devices/lab_pin.sym} -100 810 0 0 {name=l74 lab=WLEN}
C {devices/lab_pin.sym} -100 870 0 0 {name=l75 lab=VSS}
T {enable run to three predecoders} -60 890 0 0 0.15 0.15 {}
T {write pulse} -220 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 1040 0 0 {name=M17 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 1010 0 0 {name=l76 lab=VVDD}
C {devices/lab_pin.sym} -120 1040 0 0 {name=l77 lab=WEN_Q}
C {devices/lab_pin.sym} -80 1070 0 0 {name=l78 lab=wenb}
C {devices/lab_pin.sym} -80 1040 0 0 {name=l79 lab=VVDD}
C {sky130_fd_pr/nfet_01v8.sym} 260 1040 0 0 {name=M18 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1010 0 0 {name=l80 lab=wenb}
C {devices/lab_pin.sym} 240 1040 0 0 {name=l81 lab=WEN_Q}
C {devices/lab_pin.sym} 280 1070 0 0 {name=l82 lab=VSS}
C {devices/lab_pin.sym} 280 1040 0 0 {name=l83 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 620 1040 0 0 {name=M19 L=0.15 W=1.0 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 1010 0 0 {name=l84 lab=VVDD}
C {devices/lab_pin.sym} 600 1040 0 0 {name=l85 lab=BUSY}
C {devices/lab_pin.sym} 640 1070 0 0 {name=l86 lab=web}
C {devices/lab_pin.sym} 640 1040 0 0 {name=l87 lab=VVDD}
C {sky130_fd_pr/pfet_01v8.sym} 980 1040 0 0 {name=M20 L=0.15 W=1.0 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 1010 0 0 {name=l88 lab=VVDD}
C {devices/lab_pin.sym} 960 1040 0 0 {name=l89 lab=wenb}
C {devices/lab_pin.sym} 1000 1070 0 0 {name=l90 lab=web}
C {devices/lab_pin.sym} 1000 1040 0 0 {name=l91 lab=VVDD}
C {sky130_fd_pr/nfet_01v8.sym} 1340 1040 0 0 {name=M21 L=0.15 W=1.0 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1360 1010 0 0 {name=l92 lab=web}
C {devices/lab_pin.sym} 1320 1040 0 0 {name=l93 lab=BUSY}
C {devices/lab_pin.sym} 1360 1070 0 0 {name=l94 lab=web_s1}
C {devices/lab_pin.sym} 1360 1040 0 0 {name=l95 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1040 0 0 {name=M22 L=0.15 W=1.0 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 1010 0 0 {name=l96 lab=web_s1}
C {devices/lab_pin.sym} 1680 1040 0 0 {name=l97 lab=wenb}
C {devices/lab_pin.sym} 1720 1070 0 0 {name=l98 lab=VSS}
C {devices/lab_pin.sym} 1720 1040 0 0 {name=l99 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -100 1240 0 0 {name=M23 L=0.15 W=4.0 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 1210 0 0 {name=l100 lab=VVDD}
C {devices/lab_pin.sym} -120 1240 0 0 {name=l101 lab=web}
C {devices/lab_pin.sym} -80 1270 0 0 {name=l102 lab=WE}
C {devices/lab_pin.sym} -80 1240 0 0 {name=l103 lab=VVDD}
T {16 write drivers} -60 1290 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 1240 0 0 {name=M24 L=0.15 W=2.0 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1210 0 0 {name=l104 lab=WE}
C {devices/lab_pin.sym} 240 1240 0 0 {name=l105 lab=web}
C {devices/lab_pin.sym} 280 1270 0 0 {name=l106 lab=VSS}
C {devices/lab_pin.sym} 280 1240 0 0 {name=l107 lab=VSS}
C {devices/capa.sym} 620 1240 0 0 {name=C3 m=1 value=15f}
C {devices/lab_pin.sym} 620 1210 0 0 {name=l108 lab=WE}
C {devices/lab_pin.sym} 620 1270 0 0 {name=l109 lab=VSS}
T {WE wire across 16 columns} 660 1290 0 0 0.15 0.15 {}
T {sense enable, one sized stage, off for writes} -220 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 1440 0 0 {name=M25 L=0.15 W=2.0 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 1410 0 0 {name=l110 lab=VVDD}
C {devices/lab_pin.sym} -120 1440 0 0 {name=l111 lab=SAE_RAW}
C {devices/lab_pin.sym} -80 1470 0 0 {name=l112 lab=saeb}
C {devices/lab_pin.sym} -80 1440 0 0 {name=l113 lab=VVDD}
C {sky130_fd_pr/pfet_01v8.sym} 260 1440 0 0 {name=M26 L=0.15 W=2.0 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1410 0 0 {name=l114 lab=VVDD}
C {devices/lab_pin.sym} 240 1440 0 0 {name=l115 lab=WEN_Q}
C {devices/lab_pin.sym} 280 1470 0 0 {name=l116 lab=saeb}
C {devices/lab_pin.sym} 280 1440 0 0 {name=l117 lab=VVDD}
C {sky130_fd_pr/nfet_01v8.sym} 620 1440 0 0 {name=M27 L=0.15 W=3.0 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 1410 0 0 {name=l118 lab=saeb}
C {devices/lab_pin.sym} 600 1440 0 0 {name=l119 lab=SAE_RAW}
C {devices/lab_pin.sym} 640 1470 0 0 {name=l120 lab=saeb_s1}
C {devices/lab_pin.sym} 640 1440 0 0 {name=l121 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 980 1440 0 0 {name=M28 L=0.15 W=3.0 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 1410 0 0 {name=l122 lab=saeb_s1}
C {devices/lab_pin.sym} 960 1440 0 0 {name=l123 lab=WEN_Q}
C {devices/lab_pin.sym} 1000 1470 0 0 {name=l124 lab=VSS}
C {devices/lab_pin.sym} 1000 1440 0 0 {name=l125 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1340 1440 0 0 {name=M29 L=0.15 W=16.0 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1360 1410 0 0 {name=l126 lab=VVDD}
C {devices/lab_pin.sym} 1320 1440 0 0 {name=l127 lab=saeb}
C {devices/lab_pin.sym} 1360 1470 0 0 {name=l128 lab=SAE}
C {devices/lab_pin.sym} 1360 1440 0 0 {name=l129 lab=VVDD}
T {16 sense amplifiers, about 150 fF with the wire} 1380 1490 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1440 0 0 {name=M30 L=0.15 W=5.0 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 1410 0 0 {name=l130 lab=SAE}
C {devices/lab_pin.sym} 1680 1440 0 0 {name=l131 lab=saeb}
C {devices/lab_pin.sym} 1720 1470 0 0 {name=l132 lab=VSS}
C {devices/lab_pin.sym} 1720 1440 0 0 {name=l133 lab=VSS}
C {devices/capa.sym} -100 1640 0 0 {name=C4 m=1 value=15f}
C {devices/lab_pin.sym} -100 1610 0 0 {name=l134 lab=SAE}
C {devices/lab_pin.sym} -100 1670 0 0 {name=l135 lab=VSS}
T {SAE wire across 16 columns} -60 1690 0 0 0.15 0.15 {}
T {write extension} -220 1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 1840 0 0 {name=M31 L=0.6 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 1810 0 0 {name=l136 lab=VVDD}
C {devices/lab_pin.sym} -120 1840 0 0 {name=l137 lab=SAE_RAW}
C {devices/lab_pin.sym} -80 1870 0 0 {name=l138 lab=ext0}
C {devices/lab_pin.sym} -80 1840 0 0 {name=l139 lab=VVDD}
T {long devices: the extension lets the wordline flip a cell at fs_cold} -60 1890 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 1840 0 0 {name=M32 L=0.6 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1810 0 0 {name=l140 lab=ext0}
C {devices/lab_pin.sym} 240 1840 0 0 {name=l141 lab=SAE_RAW}
C {devices/lab_pin.sym} 280 1870 0 0 {name=l142 lab=VSS}
C {devices/lab_pin.sym} 280 1840 0 0 {name=l143 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 620 1840 0 0 {name=M33 L=0.6 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 1810 0 0 {name=l144 lab=VVDD}
C {devices/lab_pin.sym} 600 1840 0 0 {name=l145 lab=ext0}
C {devices/lab_pin.sym} 640 1870 0 0 {name=l146 lab=ext1}
C {devices/lab_pin.sym} 640 1840 0 0 {name=l147 lab=VVDD}
C {sky130_fd_pr/nfet_01v8.sym} 980 1840 0 0 {name=M34 L=0.6 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 1810 0 0 {name=l148 lab=ext1}
C {devices/lab_pin.sym} 960 1840 0 0 {name=l149 lab=ext0}
C {devices/lab_pin.sym} 1000 1870 0 0 {name=l150 lab=VSS}
C {devices/lab_pin.sym} 1000 1840 0 0 {name=l151 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1340 1840 0 0 {name=M35 L=0.6 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1360 1810 0 0 {name=l152 lab=VVDD}
C {devices/lab_pin.sym} 1320 1840 0 0 {name=l153 lab=ext1}
C {devices/lab_pin.sym} 1360 1870 0 0 {name=l154 lab=ext2}
C {devices/lab_pin.sym} 1360 1840 0 0 {name=l155 lab=VVDD}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1840 0 0 {name=M36 L=0.6 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 1810 0 0 {name=l156 lab=ext2}
C {devices/lab_pin.sym} 1680 1840 0 0 {name=l157 lab=ext1}
C {devices/lab_pin.sym} 1720 1870 0 0 {name=l158 lab=VSS}
C {devices/lab_pin.sym} 1720 1840 0 0 {name=l159 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -100 2040 0 0 {name=M37 L=0.6 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 2010 0 0 {name=l160 lab=VVDD}
C {devices/lab_pin.sym} -120 2040 0 0 {name=l161 lab=ext2}
C {devices/lab_pin.sym} -80 2070 0 0 {name=l162 lab=ext3}
C {devices/lab_pin.sym} -80 2040 0 0 {name=l163 lab=VVDD}
C {sky130_fd_pr/nfet_01v8.sym} 260 2040 0 0 {name=M38 L=0.6 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 2010 0 0 {name=l164 lab=ext3}
C {devices/lab_pin.sym} 240 2040 0 0 {name=l165 lab=ext2}
C {devices/lab_pin.sym} 280 2070 0 0 {name=l166 lab=VSS}
C {devices/lab_pin.sym} 280 2040 0 0 {name=l167 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 620 2040 0 0 {name=M39 L=0.6 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 2010 0 0 {name=l168 lab=VVDD}
C {devices/lab_pin.sym} 600 2040 0 0 {name=l169 lab=ext3}
C {devices/lab_pin.sym} 640 2070 0 0 {name=l170 lab=ext4}
C {devices/lab_pin.sym} 640 2040 0 0 {name=l171 lab=VVDD}
C {sky130_fd_pr/nfet_01v8.sym} 980 2040 0 0 {name=M40 L=0.6 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 2010 0 0 {name=l172 lab=ext4}
C {devices/lab_pin.sym} 960 2040 0 0 {name=l173 lab=ext3}
C {devices/lab_pin.sym} 1000 2070 0 0 {name=l174 lab=VSS}
C {devices/lab_pin.sym} 1000 2040 0 0 {name=l175 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1340 2040 0 0 {name=M41 L=0.6 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1360 2010 0 0 {name=l176 lab=VVDD}
C {devices/lab_pin.sym} 1320 2040 0 0 {name=l177 lab=ext4}
C {devices/lab_pin.sym} 1360 2070 0 0 {name=l178 lab=sae_dly}
C {devices/lab_pin.sym} 1360 2040 0 0 {name=l179 lab=VVDD}
C {sky130_fd_pr/nfet_01v8.sym} 1700 2040 0 0 {name=M42 L=0.6 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 2010 0 0 {name=l180 lab=sae_dly}
C {devices/lab_pin.sym} 1680 2040 0 0 {name=l181 lab=ext4}
C {devices/lab_pin.sym} 1720 2070 0 0 {name=l182 lab=VSS}
C {devices/lab_pin.sym} 1720 2040 0 0 {name=l183 lab=VSS}
T {cycle flop reset: SAE on a read, the extension on a write, and ISO} -220 2160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 2240 0 0 {name=M43 L=0.15 W=2.0 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 2210 0 0 {name=l184 lab=VVDD}
C {devices/lab_pin.sym} -120 2240 0 0 {name=l185 lab=iso_in}
C {devices/lab_pin.sym} -80 2270 0 0 {name=l186 lab=rn_s1}
C {devices/lab_pin.sym} -80 2240 0 0 {name=l187 lab=VVDD}
C {sky130_fd_pr/pfet_01v8.sym} 260 2240 0 0 {name=M44 L=0.15 W=2.0 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 2210 0 0 {name=l188 lab=rn_s1}
C {devices/lab_pin.sym} 240 2240 0 0 {name=l189 lab=sae_dly}
C {devices/lab_pin.sym} 280 2270 0 0 {name=l190 lab=rn_s2}
C {devices/lab_pin.sym} 280 2240 0 0 {name=l191 lab=VVDD}
C {sky130_fd_pr/pfet_01v8.sym} 620 2240 0 0 {name=M45 L=0.15 W=2.0 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 2210 0 0 {name=l192 lab=rn_s2}
C {devices/lab_pin.sym} 600 2240 0 0 {name=l193 lab=SAE}
C {devices/lab_pin.sym} 640 2270 0 0 {name=l194 lab=rn}
C {devices/lab_pin.sym} 640 2240 0 0 {name=l195 lab=VVDD}
C {sky130_fd_pr/nfet_01v8.sym} 980 2240 0 0 {name=M46 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 2210 0 0 {name=l196 lab=rn}
C {devices/lab_pin.sym} 960 2240 0 0 {name=l197 lab=SAE}
C {devices/lab_pin.sym} 1000 2270 0 0 {name=l198 lab=VSS}
C {devices/lab_pin.sym} 1000 2240 0 0 {name=l199 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1340 2240 0 0 {name=M47 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1360 2210 0 0 {name=l200 lab=rn}
C {devices/lab_pin.sym} 1320 2240 0 0 {name=l201 lab=sae_dly}
C {devices/lab_pin.sym} 1360 2270 0 0 {name=l202 lab=VSS}
C {devices/lab_pin.sym} 1360 2240 0 0 {name=l203 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1700 2240 0 0 {name=M48 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 2210 0 0 {name=l204 lab=rn}
C {devices/lab_pin.sym} 1680 2240 0 0 {name=l205 lab=iso_in}
C {devices/lab_pin.sym} 1720 2270 0 0 {name=l206 lab=VSS}
C {devices/lab_pin.sym} 1720 2240 0 0 {name=l207 lab=VSS}
T {isolation seen here, returned to the sequencer} -220 2360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 2440 0 0 {name=M49 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 2410 0 0 {name=l208 lab=VVDD}
C {devices/lab_pin.sym} -120 2440 0 0 {name=l209 lab=ISO}
C {devices/lab_pin.sym} -80 2470 0 0 {name=l210 lab=isob}
C {devices/lab_pin.sym} -80 2440 0 0 {name=l211 lab=VVDD}
C {sky130_fd_pr/nfet_01v8.sym} 260 2440 0 0 {name=M50 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 2410 0 0 {name=l212 lab=isob}
C {devices/lab_pin.sym} 240 2440 0 0 {name=l213 lab=ISO}
C {devices/lab_pin.sym} 280 2470 0 0 {name=l214 lab=VSS}
C {devices/lab_pin.sym} 280 2440 0 0 {name=l215 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 620 2440 0 0 {name=M51 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 2410 0 0 {name=l216 lab=VVDD}
C {devices/lab_pin.sym} 600 2440 0 0 {name=l217 lab=isob}
C {devices/lab_pin.sym} 640 2470 0 0 {name=l218 lab=iso_in}
C {devices/lab_pin.sym} 640 2440 0 0 {name=l219 lab=VVDD}
C {sky130_fd_pr/nfet_01v8.sym} 980 2440 0 0 {name=M52 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 2410 0 0 {name=l220 lab=iso_in}
C {devices/lab_pin.sym} 960 2440 0 0 {name=l221 lab=isob}
C {devices/lab_pin.sym} 1000 2470 0 0 {name=l222 lab=VSS}
C {devices/lab_pin.sym} 1000 2440 0 0 {name=l223 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1340 2440 0 0 {name=M53 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1360 2410 0 0 {name=l224 lab=VVDD}
C {devices/lab_pin.sym} 1320 2440 0 0 {name=l225 lab=iso_in}
C {devices/lab_pin.sym} 1360 2470 0 0 {name=l226 lab=isofb_b}
C {devices/lab_pin.sym} 1360 2440 0 0 {name=l227 lab=VVDD}
C {sky130_fd_pr/nfet_01v8.sym} 1700 2440 0 0 {name=M54 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 2410 0 0 {name=l228 lab=isofb_b}
C {devices/lab_pin.sym} 1680 2440 0 0 {name=l229 lab=iso_in}
C {devices/lab_pin.sym} 1720 2470 0 0 {name=l230 lab=VSS}
C {devices/lab_pin.sym} 1720 2440 0 0 {name=l231 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -100 2640 0 0 {name=M55 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 2610 0 0 {name=l232 lab=VVDD}
C {devices/lab_pin.sym} -120 2640 0 0 {name=l233 lab=isofb_b}
C {devices/lab_pin.sym} -80 2670 0 0 {name=l234 lab=ISO_FB}
C {devices/lab_pin.sym} -80 2640 0 0 {name=l235 lab=VVDD}
C {sky130_fd_pr/nfet_01v8.sym} 260 2640 0 0 {name=M56 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 2610 0 0 {name=l236 lab=ISO_FB}
C {devices/lab_pin.sym} 240 2640 0 0 {name=l237 lab=isofb_b}
C {devices/lab_pin.sym} 280 2670 0 0 {name=l238 lab=VSS}
C {devices/lab_pin.sym} 280 2640 0 0 {name=l239 lab=VSS}
