v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {latch sense amplifier, bitlines isolated at SAE} -260 -360 0 0 0.3 0.3 {}
C {devices/iopin.sym} -240 -300 0 0 {name=p1 lab=BL}
C {devices/iopin.sym} -240 -280 0 0 {name=p2 lab=BLB}
C {devices/ipin.sym} -240 -260 0 0 {name=p3 lab=SAE}
C {devices/opin.sym} -240 -240 0 0 {name=p4 lab=OUT}
C {devices/opin.sym} -240 -220 0 0 {name=p5 lab=OUTB}
C {devices/iopin.sym} -240 -200 0 0 {name=p6 lab=VVDD}
C {devices/iopin.sym} -240 -180 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -100 40 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 10 0 0 {name=l1 lab=BL}
C {devices/lab_pin.sym} -120 40 0 0 {name=l2 lab=SAE}
C {devices/lab_pin.sym} -80 70 0 0 {name=l3 lab=SL}
C {devices/lab_pin.sym} -80 40 0 0 {name=l4 lab=VVDD}
T {isolation, on while SAE is low} -60 90 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 40 0 0 {name=M2 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 10 0 0 {name=l5 lab=BLB}
C {devices/lab_pin.sym} 240 40 0 0 {name=l6 lab=SAE}
C {devices/lab_pin.sym} 280 70 0 0 {name=l7 lab=SLB}
C {devices/lab_pin.sym} 280 40 0 0 {name=l8 lab=VVDD}
C {sky130_fd_pr/nfet_01v8.sym} 620 40 0 0 {name=M7 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 10 0 0 {name=l9 lab=TAIL}
C {devices/lab_pin.sym} 600 40 0 0 {name=l10 lab=SAE}
C {devices/lab_pin.sym} 640 70 0 0 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 640 40 0 0 {name=l12 lab=VSS}
T {tail} 660 90 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 280 0 0 {name=M3 L=0.3 W=2.5 nf=1 mult=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 250 0 0 {name=l13 lab=SL}
C {devices/lab_pin.sym} -120 280 0 0 {name=l14 lab=SLB}
C {devices/lab_pin.sym} -80 310 0 0 {name=l15 lab=TAIL}
C {devices/lab_pin.sym} -80 280 0 0 {name=l16 lab=VSS}
T {n pair, long for offset} -60 330 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 280 0 0 {name=M4 L=0.3 W=2.5 nf=1 mult=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 250 0 0 {name=l17 lab=SLB}
C {devices/lab_pin.sym} 240 280 0 0 {name=l18 lab=SL}
C {devices/lab_pin.sym} 280 310 0 0 {name=l19 lab=TAIL}
C {devices/lab_pin.sym} 280 280 0 0 {name=l20 lab=VSS}
C {devices/capa.sym} 620 280 0 0 {name=C1 m=1 value=0.2f}
C {devices/lab_pin.sym} 620 250 0 0 {name=l21 lab=SL}
C {devices/lab_pin.sym} 620 310 0 0 {name=l22 lab=VSS}
T {latch wire} 660 330 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 520 0 0 {name=M5 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 490 0 0 {name=l23 lab=VVDD}
C {devices/lab_pin.sym} -120 520 0 0 {name=l24 lab=SLB}
C {devices/lab_pin.sym} -80 550 0 0 {name=l25 lab=SL}
C {devices/lab_pin.sym} -80 520 0 0 {name=l26 lab=VVDD}
T {p pair} -60 570 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 520 0 0 {name=M6 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 490 0 0 {name=l27 lab=VVDD}
C {devices/lab_pin.sym} 240 520 0 0 {name=l28 lab=SL}
C {devices/lab_pin.sym} 280 550 0 0 {name=l29 lab=SLB}
C {devices/lab_pin.sym} 280 520 0 0 {name=l30 lab=VVDD}
C {devices/capa.sym} 620 520 0 0 {name=C2 m=1 value=0.2f}
C {devices/lab_pin.sym} 620 490 0 0 {name=l31 lab=SLB}
C {devices/lab_pin.sym} 620 550 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -100 760 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 730 0 0 {name=l33 lab=SLN}
C {devices/lab_pin.sym} -120 760 0 0 {name=l34 lab=SL}
C {devices/lab_pin.sym} -80 790 0 0 {name=l35 lab=VSS}
C {devices/lab_pin.sym} -80 760 0 0 {name=l36 lab=VSS}
T {small first buffer keeps latch load low} -60 810 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 760 0 0 {name=M9 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 730 0 0 {name=l37 lab=VVDD}
C {devices/lab_pin.sym} 240 760 0 0 {name=l38 lab=SL}
C {devices/lab_pin.sym} 280 790 0 0 {name=l39 lab=SLN}
C {devices/lab_pin.sym} 280 760 0 0 {name=l40 lab=VVDD}
C {sky130_fd_pr/nfet_01v8.sym} 620 760 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 730 0 0 {name=l41 lab=SLBN}
C {devices/lab_pin.sym} 600 760 0 0 {name=l42 lab=SLB}
C {devices/lab_pin.sym} 640 790 0 0 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 640 760 0 0 {name=l44 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -100 1000 0 0 {name=M11 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 970 0 0 {name=l45 lab=VVDD}
C {devices/lab_pin.sym} -120 1000 0 0 {name=l46 lab=SLB}
C {devices/lab_pin.sym} -80 1030 0 0 {name=l47 lab=SLBN}
C {devices/lab_pin.sym} -80 1000 0 0 {name=l48 lab=VVDD}
C {sky130_fd_pr/nfet_01v8.sym} 260 1000 0 0 {name=M12 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 970 0 0 {name=l49 lab=OUT}
C {devices/lab_pin.sym} 240 1000 0 0 {name=l50 lab=SLN}
C {devices/lab_pin.sym} 280 1030 0 0 {name=l51 lab=XO}
C {devices/lab_pin.sym} 280 1000 0 0 {name=l52 lab=VSS}
T {nand with SAE: the latch follows the bitlines while SAE is low, so a write must not reach OUT} 300 1050 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 1000 0 0 {name=M16 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 970 0 0 {name=l53 lab=XO}
C {devices/lab_pin.sym} 600 1000 0 0 {name=l54 lab=SAE}
C {devices/lab_pin.sym} 640 1030 0 0 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 640 1000 0 0 {name=l56 lab=VSS}
T {foot shared by both outputs} 660 1050 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 1240 0 0 {name=M13 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 1210 0 0 {name=l57 lab=VVDD}
C {devices/lab_pin.sym} -120 1240 0 0 {name=l58 lab=SLN}
C {devices/lab_pin.sym} -80 1270 0 0 {name=l59 lab=OUT}
C {devices/lab_pin.sym} -80 1240 0 0 {name=l60 lab=VVDD}
C {sky130_fd_pr/pfet_01v8.sym} 260 1240 0 0 {name=M17 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1210 0 0 {name=l61 lab=VVDD}
C {devices/lab_pin.sym} 240 1240 0 0 {name=l62 lab=SAE}
C {devices/lab_pin.sym} 280 1270 0 0 {name=l63 lab=OUT}
C {devices/lab_pin.sym} 280 1240 0 0 {name=l64 lab=VVDD}
C {sky130_fd_pr/nfet_01v8.sym} 620 1240 0 0 {name=M14 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 1210 0 0 {name=l65 lab=OUTB}
C {devices/lab_pin.sym} 600 1240 0 0 {name=l66 lab=SLBN}
C {devices/lab_pin.sym} 640 1270 0 0 {name=l67 lab=XO}
C {devices/lab_pin.sym} 640 1240 0 0 {name=l68 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -100 1480 0 0 {name=M15 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 1450 0 0 {name=l69 lab=VVDD}
C {devices/lab_pin.sym} -120 1480 0 0 {name=l70 lab=SLBN}
C {devices/lab_pin.sym} -80 1510 0 0 {name=l71 lab=OUTB}
C {devices/lab_pin.sym} -80 1480 0 0 {name=l72 lab=VVDD}
C {sky130_fd_pr/pfet_01v8.sym} 260 1480 0 0 {name=M19 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1450 0 0 {name=l73 lab=VVDD}
C {devices/lab_pin.sym} 240 1480 0 0 {name=l74 lab=SAE}
C {devices/lab_pin.sym} 280 1510 0 0 {name=l75 lab=OUTB}
C {devices/lab_pin.sym} 280 1480 0 0 {name=l76 lab=VVDD}
