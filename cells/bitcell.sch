v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {6T cell, logic rules} -260 -260 0 0 0.3 0.3 {}
T {pull-down 0.64 against pass gate 0.42 gives a cell ratio of 1.5 for read margin} 140 50 0 0 0.2 0.2 {}
T {pull-up at L 0.25: off leakage at ff_hot is 4 pA instead of 57 nA} 140 -130 0 0 0.2 0.2 {}
T {pass gate at minimum width sets the read current} 140 -250 0 0 0.2 0.2 {}
T {bitline wire and the shared bitline contact from the drawn column; wordline wire across its 5.6 um width} 140 200 0 0 0.2 0.2 {}
C {devices/iopin.sym} -240 -200 0 0 {name=p1 lab=BL}
C {devices/iopin.sym} -240 -180 0 0 {name=p2 lab=BLB}
C {devices/ipin.sym} -240 -160 0 0 {name=p3 lab=WL}
C {devices/iopin.sym} -240 -140 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -240 -120 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -100 -220 0 0 {name=M1 L=0.15 W=0.42 nf=1 mult=1 ad=0.0672 as=0.1218 pd=0.74 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -120 -220 0 0 {name=l1 lab=WL}
C {devices/lab_pin.sym} -80 -250 0 0 {name=l2 lab=BL}
C {devices/lab_pin.sym} -80 -190 0 0 {name=l3 lab=Q}
C {devices/lab_pin.sym} -80 -220 0 0 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 60 -220 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 ad=0.0672 as=0.1218 pd=0.74 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 40 -220 0 0 {name=l5 lab=WL}
C {devices/lab_pin.sym} 80 -250 0 0 {name=l6 lab=BLB}
C {devices/lab_pin.sym} 80 -190 0 0 {name=l7 lab=QB}
C {devices/lab_pin.sym} 80 -220 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -100 -100 0 0 {name=M3 L=0.25 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -120 -100 0 0 {name=l9 lab=QB}
C {devices/lab_pin.sym} -80 -130 0 0 {name=l10 lab=VDD}
C {devices/lab_pin.sym} -80 -70 0 0 {name=l11 lab=Q}
C {devices/lab_pin.sym} -80 -100 0 0 {name=l12 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 60 -100 0 0 {name=M4 L=0.25 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 40 -100 0 0 {name=l13 lab=Q}
C {devices/lab_pin.sym} 80 -130 0 0 {name=l14 lab=VDD}
C {devices/lab_pin.sym} 80 -70 0 0 {name=l15 lab=QB}
C {devices/lab_pin.sym} 80 -100 0 0 {name=l16 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -100 20 0 0 {name=M5 L=0.15 W=0.64 nf=1 mult=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0.45 nrs=0.45 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -120 20 0 0 {name=l17 lab=QB}
C {devices/lab_pin.sym} -80 -10 0 0 {name=l18 lab=Q}
C {devices/lab_pin.sym} -80 50 0 0 {name=l19 lab=VSS}
C {devices/lab_pin.sym} -80 20 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 60 20 0 0 {name=M6 L=0.15 W=0.64 nf=1 mult=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nrd=0.45 nrs=0.45 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 40 20 0 0 {name=l21 lab=Q}
C {devices/lab_pin.sym} 80 -10 0 0 {name=l22 lab=QB}
C {devices/lab_pin.sym} 80 50 0 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 80 20 0 0 {name=l24 lab=VSS}
C {devices/capa.sym} -100 160 0 0 {name=C1 m=1 value=0.45f}
C {devices/lab_pin.sym} -100 130 0 0 {name=l25 lab=BL}
C {devices/lab_pin.sym} -100 190 0 0 {name=l26 lab=VSS}
C {devices/capa.sym} 0 160 0 0 {name=C2 m=1 value=0.45f}
C {devices/lab_pin.sym} 0 130 0 0 {name=l27 lab=BLB}
C {devices/lab_pin.sym} 0 190 0 0 {name=l28 lab=VSS}
C {devices/capa.sym} 100 160 0 0 {name=C3 m=1 value=0.35f}
C {devices/lab_pin.sym} 100 130 0 0 {name=l29 lab=WL}
C {devices/lab_pin.sym} 100 190 0 0 {name=l30 lab=VSS}
