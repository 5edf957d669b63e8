v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {self-timed cycle control} -260 -400 0 0 0.3 0.3 {}
C {devices/ipin.sym} -240 -340 0 0 {name=p1 lab=CLK}
C {devices/ipin.sym} -240 -320 0 0 {name=p2 lab=CEN}
C {devices/ipin.sym} -240 -300 0 0 {name=p3 lab=WEN_Q}
C {devices/ipin.sym} -240 -280 0 0 {name=p4 lab=RDY}
C {devices/ipin.sym} -240 -260 0 0 {name=p5 lab=ISO}
C {devices/ipin.sym} -240 -240 0 0 {name=p6 lab=SAE_RAW}
C {devices/ipin.sym} -240 -220 0 0 {name=p7 lab=WLCOPY}
C {devices/opin.sym} -240 -200 0 0 {name=p8 lab=PRE_N}
C {devices/opin.sym} -240 -180 0 0 {name=p9 lab=WLOFF}
C {devices/opin.sym} -240 -160 0 0 {name=p10 lab=WLOFF_REPLICA}
C {devices/opin.sym} -240 -140 0 0 {name=p11 lab=WE}
C {devices/opin.sym} -240 -120 0 0 {name=p12 lab=SAE}
C {devices/opin.sym} -240 -100 0 0 {name=p13 lab=BUSY}
C {devices/opin.sym} -240 -80 0 0 {name=p14 lab=ISO_FB}
C {devices/iopin.sym} -240 -60 0 0 {name=p15 lab=VVDD}
C {devices/iopin.sym} -240 -40 0 0 {name=p16 lab=VSS}
T {cycle flop on the register clock, D is RDY and not CEN} -220 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 40 0 0 {name=M1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 10 0 0 {name=l1 lab=VVDD}
C {devices/lab_pin.sym} -120 40 0 0 {name=l2 lab=RDY}
C {devices/lab_pin.sym} -80 70 0 0 {name=l3 lab=rdyb}
C {devices/lab_pin.sym} -80 40 0 0 {name=l4 lab=VVDD}
C {sky130_fd_pr/nfet_01v8.sym} 260 40 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 10 0 0 {name=l5 lab=rdyb}
C {devices/lab_pin.sym} 240 40 0 0 {name=l6 lab=RDY}
C {devices/lab_pin.sym} 280 70 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 280 40 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 620 40 0 0 {name=M3 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 10 0 0 {name=l9 lab=VVDD}
C {devices/lab_pin.sym} 600 40 0 0 {name=l10 lab=CEN}
C {devices/lab_pin.sym} 640 70 0 0 {name=l11 lab=cyc_d_s1}
C {devices/lab_pin.sym} 640 40 0 0 {name=l12 lab=VVDD}
T {CEN pin on gates only} 660 90 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 40 0 0 {name=M4 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 10 0 0 {name=l13 lab=cyc_d_s1}
C {devices/lab_pin.sym} 960 40 0 0 {name=l14 lab=rdyb}
C {devices/lab_pin.sym} 1000 70 0 0 {name=l15 lab=cyc_d}
C {devices/lab_pin.sym} 1000 40 0 0 {name=l16 lab=VVDD}
C {sky130_fd_pr/nfet_01v8.sym} 1340 40 0 0 {name=M5 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1360 10 0 0 {name=l17 lab=cyc_d}
C {devices/lab_pin.sym} 1320 40 0 0 {name=l18 lab=CEN}
C {devices/lab_pin.sym} 1360 70 0 0 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 1360 40 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1700 40 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 10 0 0 {name=l21 lab=cyc_d}
C {devices/lab_pin.sym} 1680 40 0 0 {name=l22 lab=rdyb}
C {devices/lab_pin.sym} 1720 70 0 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 1720 40 0 0 {name=l24 lab=VSS}
C {cells/cycflop.sym} -100 240 0 0 {name=x1}
C {devices/lab_pin.sym} -180 240 0 0 {name=l25 lab=cyc_d}
C {devices/lab_pin.sym} -180 260 0 0 {name=l26 lab=CLK}
C {devices/lab_pin.sym} -180 280 0 0 {name=l27 lab=rn}
C {devices/lab_pin.sym} -20 240 0 0 {name=l28 lab=BUSY}
C {devices/lab_pin.sym} -20 260 0 0 {name=l29 lab=busyn}
C {devices/lab_pin.sym} -20 280 0 0 {name=l30 lab=VVDD}
C {devices/lab_pin.sym} -20 300 0 0 {name=l31 lab=VSS}
T {wordline enable delay} -220 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 440 0 0 {name=M7 L=0.2 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 410 0 0 {name=l32 lab=VVDD}
C {devices/lab_pin.sym} -120 440 0 0 {name=l33 lab=BUSY}
C {devices/lab_pin.sym} -80 470 0 0 {name=l34 lab=dly1}
C {devices/lab_pin.sym} -80 440 0 0 {name=l35 lab=VVDD}
C {sky130_fd_pr/nfet_01v8.sym} 260 440 0 0 {name=M8 L=0.2 W=1.26 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0.2302 nrs=0.2302 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 410 0 0 {name=l36 lab=dly1}
C {devices/lab_pin.sym} 240 440 0 0 {name=l37 lab=BUSY}
C {devices/lab_pin.sym} 280 470 0 0 {name=l38 lab=VSS}
C {devices/lab_pin.sym} 280 440 0 0 {name=l39 lab=VSS}
T {wide and long for mismatch, at the delay of minimum stages, so run is still set before the tap} 300 490 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 440 0 0 {name=M9 L=0.2 W=2.52 nf=1 mult=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 nrd=0.1151 nrs=0.1151 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 410 0 0 {name=l40 lab=VVDD}
C {devices/lab_pin.sym} 600 440 0 0 {name=l41 lab=dly1}
C {devices/lab_pin.sym} 640 470 0 0 {name=l42 lab=dly2}
C {devices/lab_pin.sym} 640 440 0 0 {name=l43 lab=VVDD}
C {sky130_fd_pr/nfet_01v8.sym} 980 440 0 0 {name=M10 L=0.2 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 410 0 0 {name=l44 lab=dly2}
C {devices/lab_pin.sym} 960 440 0 0 {name=l45 lab=dly1}
C {devices/lab_pin.sym} 1000 470 0 0 {name=l46 lab=VSS}
C {devices/lab_pin.sym} 1000 440 0 0 {name=l47 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1340 440 0 0 {name=M11 L=0.2 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1360 410 0 0 {name=l48 lab=VVDD}
C {devices/lab_pin.sym} 1320 440 0 0 {name=l49 lab=dly2}
C {devices/lab_pin.sym} 1360 470 0 0 {name=l50 lab=dly3}
C {devices/lab_pin.sym} 1360 440 0 0 {name=l51 lab=VVDD}
C {sky130_fd_pr/nfet_01v8.sym} 1700 440 0 0 {name=M12 L=0.2 W=1.26 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0.2302 nrs=0.2302 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 410 0 0 {name=l52 lab=dly3}
C {devices/lab_pin.sym} 1680 440 0 0 {name=l53 lab=dly2}
C {devices/lab_pin.sym} 1720 470 0 0 {name=l54 lab=VSS}
C {devices/lab_pin.sym} 1720 440 0 0 {name=l55 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -100 640 0 0 {name=M13 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 610 0 0 {name=l56 lab=VVDD}
C {devices/lab_pin.sym} -120 640 0 0 {name=l57 lab=dly3}
C {devices/lab_pin.sym} -80 670 0 0 {name=l58 lab=wlen_lead}
C {devices/lab_pin.sym} -80 640 0 0 {name=l59 lab=VVDD}
T {replica launch} -60 690 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 640 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 610 0 0 {name=l60 lab=wlen_lead}
C {devices/lab_pin.sym} 240 640 0 0 {name=l61 lab=dly3}
C {devices/lab_pin.sym} 280 670 0 0 {name=l62 lab=VSS}
C {devices/lab_pin.sym} 280 640 0 0 {name=l63 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 620 640 0 0 {name=M15 L=0.295 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 610 0 0 {name=l64 lab=VVDD}
C {devices/lab_pin.sym} 600 640 0 0 {name=l65 lab=wlen_lead}
C {devices/lab_pin.sym} 640 670 0 0 {name=l66 lab=dly5}
C {devices/lab_pin.sym} 640 640 0 0 {name=l67 lab=VVDD}
T {lead for g1, g2, trip and SAE; long devices scale like g1 and g2, and wide ones keep its mismatch to 6 ps at ss_cold} 660 690 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 640 0 0 {name=M16 L=0.29 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 610 0 0 {name=l68 lab=dly5}
C {devices/lab_pin.sym} 960 640 0 0 {name=l69 lab=wlen_lead}
C {devices/lab_pin.sym} 1000 670 0 0 {name=l70 lab=VSS}
C {devices/lab_pin.sym} 1000 640 0 0 {name=l71 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1340 640 0 0 {name=M17 L=0.29 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1360 610 0 0 {name=l72 lab=VVDD}
C {devices/lab_pin.sym} 1320 640 0 0 {name=l73 lab=dly5}
C {devices/lab_pin.sym} 1360 670 0 0 {name=l74 lab=dly6}
C {devices/lab_pin.sym} 1360 640 0 0 {name=l75 lab=VVDD}
C {sky130_fd_pr/nfet_01v8.sym} 1700 640 0 0 {name=M18 L=0.29 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 610 0 0 {name=l76 lab=dly6}
C {devices/lab_pin.sym} 1680 640 0 0 {name=l77 lab=dly5}
C {devices/lab_pin.sym} 1720 670 0 0 {name=l78 lab=VSS}
C {devices/lab_pin.sym} 1720 640 0 0 {name=l79 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -100 840 0 0 {name=M19 L=0.295 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 810 0 0 {name=l80 lab=VVDD}
C {devices/lab_pin.sym} -120 840 0 0 {name=l81 lab=dly6}
C {devices/lab_pin.sym} -80 870 0 0 {name=l82 lab=dly7}
C {devices/lab_pin.sym} -80 840 0 0 {name=l83 lab=VVDD}
C {sky130_fd_pr/nfet_01v8.sym} 260 840 0 0 {name=M20 L=0.29 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 810 0 0 {name=l84 lab=dly7}
C {devices/lab_pin.sym} 240 840 0 0 {name=l85 lab=dly6}
C {devices/lab_pin.sym} 280 870 0 0 {name=l86 lab=VSS}
C {devices/lab_pin.sym} 280 840 0 0 {name=l87 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 620 840 0 0 {name=M21 L=0.295 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 810 0 0 {name=l88 lab=VVDD}
C {devices/lab_pin.sym} 600 840 0 0 {name=l89 lab=dly7}
C {devices/lab_pin.sym} 640 870 0 0 {name=l90 lab=wlen}
C {devices/lab_pin.sym} 640 840 0 0 {name=l91 lab=VVDD}
T {row enable, after the address has settled} 660 890 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 840 0 0 {name=M22 L=0.29 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 810 0 0 {name=l92 lab=wlen}
C {devices/lab_pin.sym} 960 840 0 0 {name=l93 lab=dly7}
C {devices/lab_pin.sym} 1000 870 0 0 {name=l94 lab=VSS}
C {devices/lab_pin.sym} 1000 840 0 0 {name=l95 lab=VSS}
T {start pulse, from BUSY until dly7 falls} -220 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 1040 0 0 {name=M23 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 1010 0 0 {name=l96 lab=VVDD}
C {devices/lab_pin.sym} -120 1040 0 0 {name=l97 lab=BUSY}
C {devices/lab_pin.sym} -80 1070 0 0 {name=l98 lab=start_n}
C {devices/lab_pin.sym} -80 1040 0 0 {name=l99 lab=VVDD}
C {sky130_fd_pr/pfet_01v8.sym} 260 1040 0 0 {name=M24 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1010 0 0 {name=l100 lab=VVDD}
C {devices/lab_pin.sym} 240 1040 0 0 {name=l101 lab=dly7}
C {devices/lab_pin.sym} 280 1070 0 0 {name=l102 lab=start_n}
C {devices/lab_pin.sym} 280 1040 0 0 {name=l103 lab=VVDD}
C {sky130_fd_pr/nfet_01v8.sym} 620 1040 0 0 {name=M25 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 1010 0 0 {name=l104 lab=start_n}
C {devices/lab_pin.sym} 600 1040 0 0 {name=l105 lab=BUSY}
C {devices/lab_pin.sym} 640 1070 0 0 {name=l106 lab=start_n_s1}
C {devices/lab_pin.sym} 640 1040 0 0 {name=l107 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 980 1040 0 0 {name=M26 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 1010 0 0 {name=l108 lab=start_n_s1}
C {devices/lab_pin.sym} 960 1040 0 0 {name=l109 lab=dly7}
C {devices/lab_pin.sym} 1000 1070 0 0 {name=l110 lab=VSS}
C {devices/lab_pin.sym} 1000 1040 0 0 {name=l111 lab=VSS}
T {read or write end for the wordlines, off the SAE load} -220 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 1240 0 0 {name=M27 L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 1210 0 0 {name=l112 lab=VVDD}
C {devices/lab_pin.sym} -120 1240 0 0 {name=l113 lab=ext1}
C {devices/lab_pin.sym} -80 1270 0 0 {name=l114 lab=offb_s1}
C {devices/lab_pin.sym} -80 1240 0 0 {name=l115 lab=VVDD}
C {sky130_fd_pr/pfet_01v8.sym} 260 1240 0 0 {name=M28 L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1210 0 0 {name=l116 lab=offb_s1}
C {devices/lab_pin.sym} 240 1240 0 0 {name=l117 lab=SAE_RAW}
C {devices/lab_pin.sym} 280 1270 0 0 {name=l118 lab=offb}
C {devices/lab_pin.sym} 280 1240 0 0 {name=l119 lab=VVDD}
C {sky130_fd_pr/pfet_01v8.sym} 620 1240 0 0 {name=M29 L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 1210 0 0 {name=l120 lab=offb_s1}
C {devices/lab_pin.sym} 600 1240 0 0 {name=l121 lab=WEN_Q}
C {devices/lab_pin.sym} 640 1270 0 0 {name=l122 lab=offb}
C {devices/lab_pin.sym} 640 1240 0 0 {name=l123 lab=VVDD}
C {sky130_fd_pr/nfet_01v8.sym} 980 1240 0 0 {name=M30 L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 1210 0 0 {name=l124 lab=offb}
C {devices/lab_pin.sym} 960 1240 0 0 {name=l125 lab=SAE_RAW}
C {devices/lab_pin.sym} 1000 1270 0 0 {name=l126 lab=offb_s2}
C {devices/lab_pin.sym} 1000 1240 0 0 {name=l127 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1340 1240 0 0 {name=M31 L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1360 1210 0 0 {name=l128 lab=offb_s2}
C {devices/lab_pin.sym} 1320 1240 0 0 {name=l129 lab=WEN_Q}
C {devices/lab_pin.sym} 1360 1270 0 0 {name=l130 lab=VSS}
C {devices/lab_pin.sym} 1360 1240 0 0 {name=l131 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1240 0 0 {name=M32 L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 1210 0 0 {name=l132 lab=offb}
C {devices/lab_pin.sym} 1680 1240 0 0 {name=l133 lab=ext1}
C {devices/lab_pin.sym} 1720 1270 0 0 {name=l134 lab=VSS}
C {devices/lab_pin.sym} 1720 1240 0 0 {name=l135 lab=VSS}
T {write end} 1740 1290 0 0 0.15 0.15 {}
T {run latch, cleared at the read end or by the extension on a write} -220 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 1440 0 0 {name=M33 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 1410 0 0 {name=l136 lab=VVDD}
C {devices/lab_pin.sym} -120 1440 0 0 {name=l137 lab=offb}
C {devices/lab_pin.sym} -80 1470 0 0 {name=l138 lab=stop}
C {devices/lab_pin.sym} -80 1440 0 0 {name=l139 lab=VVDD}
C {sky130_fd_pr/pfet_01v8.sym} 260 1440 0 0 {name=M34 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1410 0 0 {name=l140 lab=VVDD}
C {devices/lab_pin.sym} 240 1440 0 0 {name=l141 lab=extb}
C {devices/lab_pin.sym} 280 1470 0 0 {name=l142 lab=stop}
C {devices/lab_pin.sym} 280 1440 0 0 {name=l143 lab=VVDD}
C {sky130_fd_pr/pfet_01v8.sym} 620 1440 0 0 {name=M35 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 1410 0 0 {name=l144 lab=VVDD}
C {devices/lab_pin.sym} 600 1440 0 0 {name=l145 lab=run}
C {devices/lab_pin.sym} 640 1470 0 0 {name=l146 lab=stop}
C {devices/lab_pin.sym} 640 1440 0 0 {name=l147 lab=VVDD}
C {sky130_fd_pr/nfet_01v8.sym} 980 1440 0 0 {name=M36 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 1410 0 0 {name=l148 lab=stop}
C {devices/lab_pin.sym} 960 1440 0 0 {name=l149 lab=run}
C {devices/lab_pin.sym} 1000 1470 0 0 {name=l150 lab=stop_s1}
C {devices/lab_pin.sym} 1000 1440 0 0 {name=l151 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1340 1440 0 0 {name=M37 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1360 1410 0 0 {name=l152 lab=stop_s1}
C {devices/lab_pin.sym} 1320 1440 0 0 {name=l153 lab=offb}
C {devices/lab_pin.sym} 1360 1470 0 0 {name=l154 lab=stop_s2}
C {devices/lab_pin.sym} 1360 1440 0 0 {name=l155 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1440 0 0 {name=M38 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 1410 0 0 {name=l156 lab=stop_s2}
C {devices/lab_pin.sym} 1680 1440 0 0 {name=l157 lab=extb}
C {devices/lab_pin.sym} 1720 1470 0 0 {name=l158 lab=VSS}
C {devices/lab_pin.sym} 1720 1440 0 0 {name=l159 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -100 1640 0 0 {name=M39 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 1610 0 0 {name=l160 lab=VVDD}
C {devices/lab_pin.sym} -120 1640 0 0 {name=l161 lab=stop}
C {devices/lab_pin.sym} -80 1670 0 0 {name=l162 lab=run}
C {devices/lab_pin.sym} -80 1640 0 0 {name=l163 lab=VVDD}
C {sky130_fd_pr/pfet_01v8.sym} 260 1640 0 0 {name=M40 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1610 0 0 {name=l164 lab=VVDD}
C {devices/lab_pin.sym} 240 1640 0 0 {name=l165 lab=start_n}
C {devices/lab_pin.sym} 280 1670 0 0 {name=l166 lab=run}
C {devices/lab_pin.sym} 280 1640 0 0 {name=l167 lab=VVDD}
C {sky130_fd_pr/nfet_01v8.sym} 620 1640 0 0 {name=M41 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 1610 0 0 {name=l168 lab=run}
C {devices/lab_pin.sym} 600 1640 0 0 {name=l169 lab=stop}
C {devices/lab_pin.sym} 640 1670 0 0 {name=l170 lab=run_s1}
C {devices/lab_pin.sym} 640 1640 0 0 {name=l171 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 980 1640 0 0 {name=M42 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 1610 0 0 {name=l172 lab=run_s1}
C {devices/lab_pin.sym} 960 1640 0 0 {name=l173 lab=start_n}
C {devices/lab_pin.sym} 1000 1670 0 0 {name=l174 lab=VSS}
C {devices/lab_pin.sym} 1000 1640 0 0 {name=l175 lab=VSS}
T {row source gate: enable, latch, and the read or write end} -220 1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 1840 0 0 {name=M43 L=0.15 W=10 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 1810 0 0 {name=l176 lab=VVDD}
C {devices/lab_pin.sym} -120 1840 0 0 {name=l177 lab=offb}
C {devices/lab_pin.sym} -80 1870 0 0 {name=l178 lab=WLOFF}
C {devices/lab_pin.sym} -80 1840 0 0 {name=l179 lab=VVDD}
T {three stages from SAE_RAW to the wordline} -60 1890 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 1840 0 0 {name=M44 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1810 0 0 {name=l180 lab=VVDD}
C {devices/lab_pin.sym} 240 1840 0 0 {name=l181 lab=run}
C {devices/lab_pin.sym} 280 1870 0 0 {name=l182 lab=WLOFF}
C {devices/lab_pin.sym} 280 1840 0 0 {name=l183 lab=VVDD}
C {sky130_fd_pr/pfet_01v8.sym} 620 1840 0 0 {name=M45 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 1810 0 0 {name=l184 lab=VVDD}
C {devices/lab_pin.sym} 600 1840 0 0 {name=l185 lab=wlen}
C {devices/lab_pin.sym} 640 1870 0 0 {name=l186 lab=WLOFF}
C {devices/lab_pin.sym} 640 1840 0 0 {name=l187 lab=VVDD}
C {sky130_fd_pr/nfet_01v8.sym} 980 1840 0 0 {name=M46 L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 1810 0 0 {name=l188 lab=WLOFF}
C {devices/lab_pin.sym} 960 1840 0 0 {name=l189 lab=wlen}
C {devices/lab_pin.sym} 1000 1870 0 0 {name=l190 lab=WLOFF_s1}
C {devices/lab_pin.sym} 1000 1840 0 0 {name=l191 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1340 1840 0 0 {name=M47 L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1360 1810 0 0 {name=l192 lab=WLOFF_s1}
C {devices/lab_pin.sym} 1320 1840 0 0 {name=l193 lab=run}
C {devices/lab_pin.sym} 1360 1870 0 0 {name=l194 lab=WLOFF_s2}
C {devices/lab_pin.sym} 1360 1840 0 0 {name=l195 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1840 0 0 {name=M48 L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 1810 0 0 {name=l196 lab=WLOFF_s2}
C {devices/lab_pin.sym} 1680 1840 0 0 {name=l197 lab=offb}
C {devices/lab_pin.sym} 1720 1870 0 0 {name=l198 lab=VSS}
C {devices/lab_pin.sym} 1720 1840 0 0 {name=l199 lab=VSS}
C {devices/capa.sym} -100 2040 0 0 {name=C1 m=1 value=5f}
C {devices/lab_pin.sym} -100 2010 0 0 {name=l200 lab=WLOFF}
C {devices/lab_pin.sym} -100 2070 0 0 {name=l201 lab=VSS}
T {WLOFF wire along 17 rows} -60 2090 0 0 0.15 0.15 {}
T {replica source gate, half size for one row} -220 2160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 2240 0 0 {name=M49 L=0.15 W=5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 2210 0 0 {name=l202 lab=VVDD}
C {devices/lab_pin.sym} -120 2240 0 0 {name=l203 lab=offb}
C {devices/lab_pin.sym} -80 2270 0 0 {name=l204 lab=WLOFF_REPLICA}
C {devices/lab_pin.sym} -80 2240 0 0 {name=l205 lab=VVDD}
C {sky130_fd_pr/pfet_01v8.sym} 260 2240 0 0 {name=M50 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 2210 0 0 {name=l206 lab=VVDD}
C {devices/lab_pin.sym} 240 2240 0 0 {name=l207 lab=run}
C {devices/lab_pin.sym} 280 2270 0 0 {name=l208 lab=WLOFF_REPLICA}
C {devices/lab_pin.sym} 280 2240 0 0 {name=l209 lab=VVDD}
C {sky130_fd_pr/pfet_01v8.sym} 620 2240 0 0 {name=M51 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 2210 0 0 {name=l210 lab=VVDD}
C {devices/lab_pin.sym} 600 2240 0 0 {name=l211 lab=wlen_lead}
C {devices/lab_pin.sym} 640 2270 0 0 {name=l212 lab=WLOFF_REPLICA}
C {devices/lab_pin.sym} 640 2240 0 0 {name=l213 lab=VVDD}
C {sky130_fd_pr/nfet_01v8.sym} 980 2240 0 0 {name=M52 L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 2210 0 0 {name=l214 lab=WLOFF_REPLICA}
C {devices/lab_pin.sym} 960 2240 0 0 {name=l215 lab=wlen_lead}
C {devices/lab_pin.sym} 1000 2270 0 0 {name=l216 lab=WLOFF_REPLICA_s1}
C {devices/lab_pin.sym} 1000 2240 0 0 {name=l217 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1340 2240 0 0 {name=M53 L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1360 2210 0 0 {name=l218 lab=WLOFF_REPLICA_s1}
C {devices/lab_pin.sym} 1320 2240 0 0 {name=l219 lab=run}
C {devices/lab_pin.sym} 1360 2270 0 0 {name=l220 lab=WLOFF_REPLICA_s2}
C {devices/lab_pin.sym} 1360 2240 0 0 {name=l221 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1700 2240 0 0 {name=M54 L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 2210 0 0 {name=l222 lab=WLOFF_REPLICA_s2}
C {devices/lab_pin.sym} 1680 2240 0 0 {name=l223 lab=offb}
C {devices/lab_pin.sym} 1720 2270 0 0 {name=l224 lab=VSS}
C {devices/lab_pin.sym} 1720 2240 0 0 {name=l225 lab=VSS}
T {precharge off from the start pulse until the row copy has fallen} -220 2360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 2440 0 0 {name=M55 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 2410 0 0 {name=l226 lab=VVDD}
C {devices/lab_pin.sym} -120 2440 0 0 {name=l227 lab=WLCOPY}
C {devices/lab_pin.sym} -80 2470 0 0 {name=l228 lab=copy_n}
C {devices/lab_pin.sym} -80 2440 0 0 {name=l229 lab=VVDD}
C {sky130_fd_pr/nfet_01v8.sym} 260 2440 0 0 {name=M56 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 2410 0 0 {name=l230 lab=copy_n}
C {devices/lab_pin.sym} 240 2440 0 0 {name=l231 lab=WLCOPY}
C {devices/lab_pin.sym} 280 2470 0 0 {name=l232 lab=VSS}
C {devices/lab_pin.sym} 280 2440 0 0 {name=l233 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 620 2440 0 0 {name=M57 L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 2410 0 0 {name=l234 lab=VVDD}
C {devices/lab_pin.sym} 600 2440 0 0 {name=l235 lab=start_n}
C {devices/lab_pin.sym} 640 2470 0 0 {name=l236 lab=PRE_N}
C {devices/lab_pin.sym} 640 2440 0 0 {name=l237 lab=VVDD}
C {sky130_fd_pr/pfet_01v8.sym} 980 2440 0 0 {name=M58 L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 2410 0 0 {name=l238 lab=VVDD}
C {devices/lab_pin.sym} 960 2440 0 0 {name=l239 lab=stop}
C {devices/lab_pin.sym} 1000 2470 0 0 {name=l240 lab=PRE_N}
C {devices/lab_pin.sym} 1000 2440 0 0 {name=l241 lab=VVDD}
C {sky130_fd_pr/pfet_01v8.sym} 1340 2440 0 0 {name=M59 L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1360 2410 0 0 {name=l242 lab=VVDD}
C {devices/lab_pin.sym} 1320 2440 0 0 {name=l243 lab=copy_n}
C {devices/lab_pin.sym} 1360 2470 0 0 {name=l244 lab=PRE_N}
C {devices/lab_pin.sym} 1360 2440 0 0 {name=l245 lab=VVDD}
C {sky130_fd_pr/nfet_01v8.sym} 1700 2440 0 0 {name=M60 L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 2410 0 0 {name=l246 lab=PRE_N}
C {devices/lab_pin.sym} 1680 2440 0 0 {name=l247 lab=copy_n}
C {devices/lab_pin.sym} 1720 2470 0 0 {name=l248 lab=PRE_N_s1}
C {devices/lab_pin.sym} 1720 2440 0 0 {name=l249 lab=VSS}
T {release by the copy, last of the three} 1740 2490 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 2640 0 0 {name=M61 L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 2610 0 0 {name=l250 lab=PRE_N_s1}
C {devices/lab_pin.sym} -120 2640 0 0 {name=l251 lab=stop}
C {devices/lab_pin.sym} -80 2670 0 0 {name=l252 lab=PRE_N_s2}
C {devices/lab_pin.sym} -80 2640 0 0 {name=l253 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 260 2640 0 0 {name=M62 L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 2610 0 0 {name=l254 lab=PRE_N_s2}
C {devices/lab_pin.sym} 240 2640 0 0 {name=l255 lab=start_n}
C {devices/lab_pin.sym} 280 2670 0 0 {name=l256 lab=VSS}
C {devices/lab_pin.sym} 280 2640 0 0 {name=l257 lab=VSS}
C {devices/capa.sym} 620 2640 0 0 {name=C2 m=1 value=20f}
C {devices/lab_pin.sym} 620 2610 0 0 {name=l258 lab=PRE_N}
C {devices/lab_pin.sym} 620 2670 0 0 {name=l259 lab=VSS}
T {PRE_N wire across 17 columns} 660 2690 0 0 0.15 0.15 {}
T {write pulse while precharge is off} -220 2760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 2840 0 0 {name=M63 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 2810 0 0 {name=l260 lab=VVDD}
C {devices/lab_pin.sym} -120 2840 0 0 {name=l261 lab=WEN_Q}
C {devices/lab_pin.sym} -80 2870 0 0 {name=l262 lab=wenb}
C {devices/lab_pin.sym} -80 2840 0 0 {name=l263 lab=VVDD}
C {sky130_fd_pr/nfet_01v8.sym} 260 2840 0 0 {name=M64 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 2810 0 0 {name=l264 lab=wenb}
C {devices/lab_pin.sym} 240 2840 0 0 {name=l265 lab=WEN_Q}
C {devices/lab_pin.sym} 280 2870 0 0 {name=l266 lab=VSS}
C {devices/lab_pin.sym} 280 2840 0 0 {name=l267 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 620 2840 0 0 {name=M65 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 2810 0 0 {name=l268 lab=VVDD}
C {devices/lab_pin.sym} 600 2840 0 0 {name=l269 lab=wenb}
C {devices/lab_pin.sym} 640 2870 0 0 {name=l270 lab=web}
C {devices/lab_pin.sym} 640 2840 0 0 {name=l271 lab=VVDD}
C {sky130_fd_pr/pfet_01v8.sym} 980 2840 0 0 {name=M66 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 2810 0 0 {name=l272 lab=VVDD}
C {devices/lab_pin.sym} 960 2840 0 0 {name=l273 lab=PRE_N}
C {devices/lab_pin.sym} 1000 2870 0 0 {name=l274 lab=web}
C {devices/lab_pin.sym} 1000 2840 0 0 {name=l275 lab=VVDD}
C {sky130_fd_pr/nfet_01v8.sym} 1340 2840 0 0 {name=M67 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1360 2810 0 0 {name=l276 lab=web}
C {devices/lab_pin.sym} 1320 2840 0 0 {name=l277 lab=PRE_N}
C {devices/lab_pin.sym} 1360 2870 0 0 {name=l278 lab=web_s1}
C {devices/lab_pin.sym} 1360 2840 0 0 {name=l279 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1700 2840 0 0 {name=M68 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 2810 0 0 {name=l280 lab=web_s1}
C {devices/lab_pin.sym} 1680 2840 0 0 {name=l281 lab=wenb}
C {devices/lab_pin.sym} 1720 2870 0 0 {name=l282 lab=web_s2}
C {devices/lab_pin.sym} 1720 2840 0 0 {name=l283 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -100 3040 0 0 {name=M69 L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 3010 0 0 {name=l284 lab=VVDD}
C {devices/lab_pin.sym} -120 3040 0 0 {name=l285 lab=web}
C {devices/lab_pin.sym} -80 3070 0 0 {name=l286 lab=WE}
C {devices/lab_pin.sym} -80 3040 0 0 {name=l287 lab=VVDD}
T {16 write drivers} -60 3090 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 3040 0 0 {name=M70 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 3010 0 0 {name=l288 lab=WE}
C {devices/lab_pin.sym} 240 3040 0 0 {name=l289 lab=web}
C {devices/lab_pin.sym} 280 3070 0 0 {name=l290 lab=VSS}
C {devices/lab_pin.sym} 280 3040 0 0 {name=l291 lab=VSS}
C {devices/capa.sym} 620 3040 0 0 {name=C3 m=1 value=15f}
C {devices/lab_pin.sym} 620 3010 0 0 {name=l292 lab=WE}
C {devices/lab_pin.sym} 620 3070 0 0 {name=l293 lab=VSS}
T {WE wire across 16 columns} 660 3090 0 0 0.15 0.15 {}
T {sense enable, one sized stage, off for writes} -220 3160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 3240 0 0 {name=M71 L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 3210 0 0 {name=l294 lab=VVDD}
C {devices/lab_pin.sym} -120 3240 0 0 {name=l295 lab=SAE_RAW}
C {devices/lab_pin.sym} -80 3270 0 0 {name=l296 lab=saeb}
C {devices/lab_pin.sym} -80 3240 0 0 {name=l297 lab=VVDD}
C {sky130_fd_pr/pfet_01v8.sym} 260 3240 0 0 {name=M72 L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 3210 0 0 {name=l298 lab=VVDD}
C {devices/lab_pin.sym} 240 3240 0 0 {name=l299 lab=WEN_Q}
C {devices/lab_pin.sym} 280 3270 0 0 {name=l300 lab=saeb}
C {devices/lab_pin.sym} 280 3240 0 0 {name=l301 lab=VVDD}
C {sky130_fd_pr/nfet_01v8.sym} 620 3240 0 0 {name=M73 L=0.15 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 3210 0 0 {name=l302 lab=saeb}
C {devices/lab_pin.sym} 600 3240 0 0 {name=l303 lab=SAE_RAW}
C {devices/lab_pin.sym} 640 3270 0 0 {name=l304 lab=saeb_s1}
C {devices/lab_pin.sym} 640 3240 0 0 {name=l305 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 980 3240 0 0 {name=M74 L=0.15 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 3210 0 0 {name=l306 lab=saeb_s1}
C {devices/lab_pin.sym} 960 3240 0 0 {name=l307 lab=WEN_Q}
C {devices/lab_pin.sym} 1000 3270 0 0 {name=l308 lab=VSS}
C {devices/lab_pin.sym} 1000 3240 0 0 {name=l309 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1340 3240 0 0 {name=M75 L=0.15 W=24 nf=1 mult=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 nrd=0.0121 nrs=0.0121 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1360 3210 0 0 {name=l310 lab=VVDD}
C {devices/lab_pin.sym} 1320 3240 0 0 {name=l311 lab=saeb}
C {devices/lab_pin.sym} 1360 3270 0 0 {name=l312 lab=SAE}
C {devices/lab_pin.sym} 1360 3240 0 0 {name=l313 lab=VVDD}
T {16 sense amplifiers, about 150 fF with the wire} 1380 3290 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 3240 0 0 {name=M76 L=0.15 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 3210 0 0 {name=l314 lab=SAE}
C {devices/lab_pin.sym} 1680 3240 0 0 {name=l315 lab=saeb}
C {devices/lab_pin.sym} 1720 3270 0 0 {name=l316 lab=VSS}
C {devices/lab_pin.sym} 1720 3240 0 0 {name=l317 lab=VSS}
C {devices/capa.sym} -100 3440 0 0 {name=C4 m=1 value=15f}
C {devices/lab_pin.sym} -100 3410 0 0 {name=l318 lab=SAE}
C {devices/lab_pin.sym} -100 3470 0 0 {name=l319 lab=VSS}
T {SAE wire across 16 columns} -60 3490 0 0 0.15 0.15 {}
T {write extension} -220 3560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 3640 0 0 {name=M77 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 3610 0 0 {name=l320 lab=VVDD}
C {devices/lab_pin.sym} -120 3640 0 0 {name=l321 lab=SAE_RAW}
C {devices/lab_pin.sym} -80 3670 0 0 {name=l322 lab=ext0}
C {devices/lab_pin.sym} -80 3640 0 0 {name=l323 lab=VVDD}
T {two stages past the trip let the wordline flip a cell at fs_cold} -60 3690 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 3640 0 0 {name=M78 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 3610 0 0 {name=l324 lab=ext0}
C {devices/lab_pin.sym} 240 3640 0 0 {name=l325 lab=SAE_RAW}
C {devices/lab_pin.sym} 280 3670 0 0 {name=l326 lab=VSS}
C {devices/lab_pin.sym} 280 3640 0 0 {name=l327 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 620 3640 0 0 {name=M79 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 3610 0 0 {name=l328 lab=VVDD}
C {devices/lab_pin.sym} 600 3640 0 0 {name=l329 lab=ext0}
C {devices/lab_pin.sym} 640 3670 0 0 {name=l330 lab=ext1}
C {devices/lab_pin.sym} 640 3640 0 0 {name=l331 lab=VVDD}
C {sky130_fd_pr/nfet_01v8.sym} 980 3640 0 0 {name=M80 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 3610 0 0 {name=l332 lab=ext1}
C {devices/lab_pin.sym} 960 3640 0 0 {name=l333 lab=ext0}
C {devices/lab_pin.sym} 1000 3670 0 0 {name=l334 lab=VSS}
C {devices/lab_pin.sym} 1000 3640 0 0 {name=l335 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1340 3640 0 0 {name=M81 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1360 3610 0 0 {name=l336 lab=VVDD}
C {devices/lab_pin.sym} 1320 3640 0 0 {name=l337 lab=iso_in}
C {devices/lab_pin.sym} 1360 3670 0 0 {name=l338 lab=extb_s1}
C {devices/lab_pin.sym} 1360 3640 0 0 {name=l339 lab=VVDD}
T {ISO also sets the latch, so a wake starts with the rows off} 1380 3690 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 3640 0 0 {name=M82 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 3610 0 0 {name=l340 lab=extb_s1}
C {devices/lab_pin.sym} 1680 3640 0 0 {name=l341 lab=ext1}
C {devices/lab_pin.sym} 1720 3670 0 0 {name=l342 lab=extb}
C {devices/lab_pin.sym} 1720 3640 0 0 {name=l343 lab=VVDD}
C {sky130_fd_pr/nfet_01v8.sym} -100 3840 0 0 {name=M83 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 3810 0 0 {name=l344 lab=extb}
C {devices/lab_pin.sym} -120 3840 0 0 {name=l345 lab=ext1}
C {devices/lab_pin.sym} -80 3870 0 0 {name=l346 lab=VSS}
C {devices/lab_pin.sym} -80 3840 0 0 {name=l347 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 260 3840 0 0 {name=M84 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 3810 0 0 {name=l348 lab=extb}
C {devices/lab_pin.sym} 240 3840 0 0 {name=l349 lab=iso_in}
C {devices/lab_pin.sym} 280 3870 0 0 {name=l350 lab=VSS}
C {devices/lab_pin.sym} 280 3840 0 0 {name=l351 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 620 3840 0 0 {name=M85 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 3810 0 0 {name=l352 lab=VVDD}
C {devices/lab_pin.sym} 600 3840 0 0 {name=l353 lab=extb}
C {devices/lab_pin.sym} 640 3870 0 0 {name=l354 lab=sae_dly}
C {devices/lab_pin.sym} 640 3840 0 0 {name=l355 lab=VVDD}
C {sky130_fd_pr/nfet_01v8.sym} 980 3840 0 0 {name=M86 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 3810 0 0 {name=l356 lab=sae_dly}
C {devices/lab_pin.sym} 960 3840 0 0 {name=l357 lab=extb}
C {devices/lab_pin.sym} 1000 3870 0 0 {name=l358 lab=VSS}
C {devices/lab_pin.sym} 1000 3840 0 0 {name=l359 lab=VSS}
T {cycle flop reset: SAE on a read, the extension on a write, and ISO} -220 3960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 4040 0 0 {name=M87 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 4010 0 0 {name=l360 lab=VVDD}
C {devices/lab_pin.sym} -120 4040 0 0 {name=l361 lab=iso_in}
C {devices/lab_pin.sym} -80 4070 0 0 {name=l362 lab=rn_s1}
C {devices/lab_pin.sym} -80 4040 0 0 {name=l363 lab=VVDD}
C {sky130_fd_pr/pfet_01v8.sym} 260 4040 0 0 {name=M88 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 4010 0 0 {name=l364 lab=rn_s1}
C {devices/lab_pin.sym} 240 4040 0 0 {name=l365 lab=sae_dly}
C {devices/lab_pin.sym} 280 4070 0 0 {name=l366 lab=rn_s2}
C {devices/lab_pin.sym} 280 4040 0 0 {name=l367 lab=VVDD}
C {sky130_fd_pr/pfet_01v8.sym} 620 4040 0 0 {name=M89 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 4010 0 0 {name=l368 lab=rn_s2}
C {devices/lab_pin.sym} 600 4040 0 0 {name=l369 lab=SAE}
C {devices/lab_pin.sym} 640 4070 0 0 {name=l370 lab=rn}
C {devices/lab_pin.sym} 640 4040 0 0 {name=l371 lab=VVDD}
C {sky130_fd_pr/nfet_01v8.sym} 980 4040 0 0 {name=M90 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 4010 0 0 {name=l372 lab=rn}
C {devices/lab_pin.sym} 960 4040 0 0 {name=l373 lab=SAE}
C {devices/lab_pin.sym} 1000 4070 0 0 {name=l374 lab=VSS}
C {devices/lab_pin.sym} 1000 4040 0 0 {name=l375 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1340 4040 0 0 {name=M91 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1360 4010 0 0 {name=l376 lab=rn}
C {devices/lab_pin.sym} 1320 4040 0 0 {name=l377 lab=sae_dly}
C {devices/lab_pin.sym} 1360 4070 0 0 {name=l378 lab=VSS}
C {devices/lab_pin.sym} 1360 4040 0 0 {name=l379 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1700 4040 0 0 {name=M92 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 4010 0 0 {name=l380 lab=rn}
C {devices/lab_pin.sym} 1680 4040 0 0 {name=l381 lab=iso_in}
C {devices/lab_pin.sym} 1720 4070 0 0 {name=l382 lab=VSS}
C {devices/lab_pin.sym} 1720 4040 0 0 {name=l383 lab=VSS}
T {isolation seen here, returned to the sequencer} -220 4160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 4240 0 0 {name=M93 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 4210 0 0 {name=l384 lab=VVDD}
C {devices/lab_pin.sym} -120 4240 0 0 {name=l385 lab=ISO}
C {devices/lab_pin.sym} -80 4270 0 0 {name=l386 lab=isob}
C {devices/lab_pin.sym} -80 4240 0 0 {name=l387 lab=VVDD}
C {sky130_fd_pr/nfet_01v8.sym} 260 4240 0 0 {name=M94 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 4210 0 0 {name=l388 lab=isob}
C {devices/lab_pin.sym} 240 4240 0 0 {name=l389 lab=ISO}
C {devices/lab_pin.sym} 280 4270 0 0 {name=l390 lab=VSS}
C {devices/lab_pin.sym} 280 4240 0 0 {name=l391 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 620 4240 0 0 {name=M95 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 4210 0 0 {name=l392 lab=VVDD}
C {devices/lab_pin.sym} 600 4240 0 0 {name=l393 lab=isob}
C {devices/lab_pin.sym} 640 4270 0 0 {name=l394 lab=iso_in}
C {devices/lab_pin.sym} 640 4240 0 0 {name=l395 lab=VVDD}
C {sky130_fd_pr/nfet_01v8.sym} 980 4240 0 0 {name=M96 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 4210 0 0 {name=l396 lab=iso_in}
C {devices/lab_pin.sym} 960 4240 0 0 {name=l397 lab=isob}
C {devices/lab_pin.sym} 1000 4270 0 0 {name=l398 lab=VSS}
C {devices/lab_pin.sym} 1000 4240 0 0 {name=l399 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1340 4240 0 0 {name=M97 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1360 4210 0 0 {name=l400 lab=VVDD}
C {devices/lab_pin.sym} 1320 4240 0 0 {name=l401 lab=iso_in}
C {devices/lab_pin.sym} 1360 4270 0 0 {name=l402 lab=isofb_b}
C {devices/lab_pin.sym} 1360 4240 0 0 {name=l403 lab=VVDD}
C {sky130_fd_pr/nfet_01v8.sym} 1700 4240 0 0 {name=M98 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 4210 0 0 {name=l404 lab=isofb_b}
C {devices/lab_pin.sym} 1680 4240 0 0 {name=l405 lab=iso_in}
C {devices/lab_pin.sym} 1720 4270 0 0 {name=l406 lab=VSS}
C {devices/lab_pin.sym} 1720 4240 0 0 {name=l407 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -100 4440 0 0 {name=M99 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 4410 0 0 {name=l408 lab=VVDD}
C {devices/lab_pin.sym} -120 4440 0 0 {name=l409 lab=isofb_b}
C {devices/lab_pin.sym} -80 4470 0 0 {name=l410 lab=ISO_FB}
C {devices/lab_pin.sym} -80 4440 0 0 {name=l411 lab=VVDD}
C {sky130_fd_pr/nfet_01v8.sym} 260 4440 0 0 {name=M100 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 4410 0 0 {name=l412 lab=ISO_FB}
C {devices/lab_pin.sym} 240 4440 0 0 {name=l413 lab=isofb_b}
C {devices/lab_pin.sym} 280 4470 0 0 {name=l414 lab=VSS}
C {devices/lab_pin.sym} 280 4440 0 0 {name=l415 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2060 2840 0 0 {name=M101 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2080 2810 0 0 {name=l416 lab=VVDD}
C {devices/lab_pin.sym} 2040 2840 0 0 {name=l417 lab=extb}
C {devices/lab_pin.sym} 2080 2870 0 0 {name=l418 lab=web}
C {devices/lab_pin.sym} 2080 2840 0 0 {name=l419 lab=VVDD}
T {WE ends with the write extension, ahead of precharge} 2100 2890 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2420 2840 0 0 {name=M102 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2440 2810 0 0 {name=l420 lab=web_s2}
C {devices/lab_pin.sym} 2400 2840 0 0 {name=l421 lab=extb}
C {devices/lab_pin.sym} 2440 2870 0 0 {name=l422 lab=VSS}
C {devices/lab_pin.sym} 2440 2840 0 0 {name=l423 lab=VSS}
