v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {write driver} -260 -360 0 0 0.3 0.3 {}
C {devices/iopin.sym} -240 -300 0 0 {name=p1 lab=BL}
C {devices/iopin.sym} -240 -280 0 0 {name=p2 lab=BLB}
C {devices/ipin.sym} -240 -260 0 0 {name=p3 lab=DATA}
C {devices/ipin.sym} -240 -240 0 0 {name=p4 lab=WE}
C {devices/iopin.sym} -240 -220 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -100 40 0 0 {name=M1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 10 0 0 {name=l1 lab=WE}
C {devices/lab_pin.sym} -120 40 0 0 {name=l2 lab=DATA}
C {devices/lab_pin.sym} -80 70 0 0 {name=l3 lab=DATAB}
C {devices/lab_pin.sym} -80 40 0 0 {name=l4 lab=WE}
T {complement supplied by the WE pulse: no supply pin, no static current, DATAB is low outside the pulse} -60 90 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 40 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 10 0 0 {name=l5 lab=DATAB}
C {devices/lab_pin.sym} 240 40 0 0 {name=l6 lab=DATA}
C {devices/lab_pin.sym} 280 70 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 280 40 0 0 {name=l8 lab=VSS}
C {devices/capa.sym} 620 40 0 0 {name=C1 m=1 value=0.2f}
C {devices/lab_pin.sym} 620 10 0 0 {name=l9 lab=DATAB}
C {devices/lab_pin.sym} 620 70 0 0 {name=l10 lab=VSS}
T {wire} 660 90 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 280 0 0 {name=M3 L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 250 0 0 {name=l11 lab=BL}
C {devices/lab_pin.sym} -120 280 0 0 {name=l12 lab=WE}
C {devices/lab_pin.sym} -80 310 0 0 {name=l13 lab=XBL}
C {devices/lab_pin.sym} -80 280 0 0 {name=l14 lab=VSS}
T {DATA=0 pulls BL low} -60 330 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 280 0 0 {name=M4 L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 250 0 0 {name=l15 lab=XBL}
C {devices/lab_pin.sym} 240 280 0 0 {name=l16 lab=DATAB}
C {devices/lab_pin.sym} 280 310 0 0 {name=l17 lab=VSS}
C {devices/lab_pin.sym} 280 280 0 0 {name=l18 lab=VSS}
C {devices/capa.sym} 620 280 0 0 {name=C2 m=1 value=0.1f}
C {devices/lab_pin.sym} 620 250 0 0 {name=l19 lab=XBL}
C {devices/lab_pin.sym} 620 310 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -100 520 0 0 {name=M5 L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 490 0 0 {name=l21 lab=BLB}
C {devices/lab_pin.sym} -120 520 0 0 {name=l22 lab=WE}
C {devices/lab_pin.sym} -80 550 0 0 {name=l23 lab=XBLB}
C {devices/lab_pin.sym} -80 520 0 0 {name=l24 lab=VSS}
T {DATA=1 pulls BLB low} -60 570 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 520 0 0 {name=M6 L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 490 0 0 {name=l25 lab=XBLB}
C {devices/lab_pin.sym} 240 520 0 0 {name=l26 lab=DATA}
C {devices/lab_pin.sym} 280 550 0 0 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 280 520 0 0 {name=l28 lab=VSS}
C {devices/capa.sym} 620 520 0 0 {name=C3 m=1 value=0.1f}
C {devices/lab_pin.sym} 620 490 0 0 {name=l29 lab=XBLB}
C {devices/lab_pin.sym} 620 550 0 0 {name=l30 lab=VSS}
