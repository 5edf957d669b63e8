v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {row select and wordline driver} -260 -400 0 0 0.3 0.3 {}
C {devices/ipin.sym} -240 -340 0 0 {name=p1 lab=PA_N}
C {devices/ipin.sym} -240 -320 0 0 {name=p2 lab=PB_N}
C {devices/ipin.sym} -240 -300 0 0 {name=p3 lab=ISO}
C {devices/opin.sym} -240 -280 0 0 {name=p4 lab=WL}
C {devices/iopin.sym} -240 -260 0 0 {name=p5 lab=VVDD}
C {devices/iopin.sym} -240 -240 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -100 40 0 0 {name=M1 L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 10 0 0 {name=l1 lab=VVDD}
C {devices/lab_pin.sym} -120 40 0 0 {name=l2 lab=PB_N}
C {devices/lab_pin.sym} -80 70 0 0 {name=l3 lab=sel_s1}
C {devices/lab_pin.sym} -80 40 0 0 {name=l4 lab=VVDD}
T {series pull-up twice the pull-down} -60 90 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 40 0 0 {name=M2 L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 10 0 0 {name=l5 lab=sel_s1}
C {devices/lab_pin.sym} 240 40 0 0 {name=l6 lab=PA_N}
C {devices/lab_pin.sym} 280 70 0 0 {name=l7 lab=sel}
C {devices/lab_pin.sym} 280 40 0 0 {name=l8 lab=VVDD}
C {sky130_fd_pr/nfet_01v8.sym} 620 40 0 0 {name=M3 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 10 0 0 {name=l9 lab=sel}
C {devices/lab_pin.sym} 600 40 0 0 {name=l10 lab=PA_N}
C {devices/lab_pin.sym} 640 70 0 0 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 640 40 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 980 40 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 10 0 0 {name=l13 lab=sel}
C {devices/lab_pin.sym} 960 40 0 0 {name=l14 lab=PB_N}
C {devices/lab_pin.sym} 1000 70 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 1000 40 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1340 40 0 0 {name=M5 L=0.15 W=2.0 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1360 10 0 0 {name=l17 lab=VVDD}
C {devices/lab_pin.sym} 1320 40 0 0 {name=l18 lab=sel}
C {devices/lab_pin.sym} 1360 70 0 0 {name=l19 lab=wlb}
C {devices/lab_pin.sym} 1360 40 0 0 {name=l20 lab=VVDD}
C {sky130_fd_pr/nfet_01v8.sym} 1700 40 0 0 {name=M6 L=0.15 W=1.0 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 10 0 0 {name=l21 lab=wlb}
C {devices/lab_pin.sym} 1680 40 0 0 {name=l22 lab=sel}
C {devices/lab_pin.sym} 1720 70 0 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 1720 40 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -100 240 0 0 {name=M7 L=0.15 W=6.0 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 210 0 0 {name=l25 lab=VVDD}
C {devices/lab_pin.sym} -120 240 0 0 {name=l26 lab=wlb}
C {devices/lab_pin.sym} -80 270 0 0 {name=l27 lab=WL}
C {devices/lab_pin.sym} -80 240 0 0 {name=l28 lab=VVDD}
T {32 pass gates and the row wire, about 35 fF} -60 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 240 0 0 {name=M8 L=0.15 W=2.0 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 210 0 0 {name=l29 lab=WL}
C {devices/lab_pin.sym} 240 240 0 0 {name=l30 lab=wlb}
C {devices/lab_pin.sym} 280 270 0 0 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 280 240 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 620 240 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 210 0 0 {name=l33 lab=WL}
C {devices/lab_pin.sym} 600 240 0 0 {name=l34 lab=ISO}
C {devices/lab_pin.sym} 640 270 0 0 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 640 240 0 0 {name=l36 lab=VSS}
T {clamp held by ISO in power-down} 660 290 0 0 0.15 0.15 {}
