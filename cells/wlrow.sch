v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {row select and wordline driver} -260 -400 0 0 0.3 0.3 {}
C {devices/ipin.sym} -240 -340 0 0 {name=p1 lab=PA_N}
C {devices/ipin.sym} -240 -320 0 0 {name=p2 lab=PB_N}
C {devices/ipin.sym} -240 -300 0 0 {name=p3 lab=WLSRC}
C {devices/ipin.sym} -240 -280 0 0 {name=p4 lab=WLOFF}
C {devices/ipin.sym} -240 -260 0 0 {name=p5 lab=ISO}
C {devices/opin.sym} -240 -240 0 0 {name=p6 lab=WL}
C {devices/iopin.sym} -240 -220 0 0 {name=p7 lab=VVDD}
C {devices/iopin.sym} -240 -200 0 0 {name=p8 lab=VSS}
T {row select} -220 -40 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/pfet_01v8.sym} 1340 40 0 0 {name=M5 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1360 10 0 0 {name=l17 lab=VVDD}
C {devices/lab_pin.sym} 1320 40 0 0 {name=l18 lab=sel}
C {devices/lab_pin.sym} 1360 70 0 0 {name=l19 lab=wlb}
C {devices/lab_pin.sym} 1360 40 0 0 {name=l20 lab=VVDD}
C {sky130_fd_pr/nfet_01v8.sym} 1700 40 0 0 {name=M6 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 10 0 0 {name=l21 lab=wlb}
C {devices/lab_pin.sym} 1680 40 0 0 {name=l22 lab=sel}
C {devices/lab_pin.sym} 1720 70 0 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 1720 40 0 0 {name=l24 lab=VSS}
T {last stage on the shared gated source} -220 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 240 0 0 {name=M7 L=0.15 W=6 nf=2 mult=1 ad=0.87 as=1.74 pd=6.58 ps=13.16 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 210 0 0 {name=l25 lab=WL}
C {devices/lab_pin.sym} -120 240 0 0 {name=l26 lab=wlb}
C {devices/lab_pin.sym} -80 270 0 0 {name=l27 lab=WLSRC}
C {devices/lab_pin.sym} -80 240 0 0 {name=l28 lab=VVDD}
T {folded, the shared diffusion on the source rail} -60 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 240 0 0 {name=M8 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 210 0 0 {name=l29 lab=WL}
C {devices/lab_pin.sym} 240 240 0 0 {name=l30 lab=wlb}
C {devices/lab_pin.sym} 280 270 0 0 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 280 240 0 0 {name=l32 lab=VSS}
T {holds an unselected row low} 300 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 240 0 0 {name=M9 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 210 0 0 {name=l33 lab=WL}
C {devices/lab_pin.sym} 600 240 0 0 {name=l34 lab=WLOFF}
C {devices/lab_pin.sym} 640 270 0 0 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 640 240 0 0 {name=l36 lab=VSS}
T {WLOFF pull-down} 660 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 240 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 210 0 0 {name=l37 lab=WL}
C {devices/lab_pin.sym} 960 240 0 0 {name=l38 lab=ISO}
C {devices/lab_pin.sym} 1000 270 0 0 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 1000 240 0 0 {name=l40 lab=VSS}
T {clamp held by ISO in power-down} 1020 290 0 0 0.15 0.15 {}
