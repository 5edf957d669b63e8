v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {output latch and Q driver on VDD} -260 -360 0 0 0.3 0.3 {}
C {devices/ipin.sym} -240 -300 0 0 {name=p1 lab=OUT}
C {devices/ipin.sym} -240 -280 0 0 {name=p2 lab=OUTB}
C {devices/ipin.sym} -240 -260 0 0 {name=p3 lab=ISO}
C {devices/opin.sym} -240 -240 0 0 {name=p4 lab=Q}
C {devices/iopin.sym} -240 -220 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -240 -200 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -100 40 0 0 {name=M1 L=0.25 W=2.5 nf=1 mult=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 10 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -120 40 0 0 {name=l2 lab=ISO}
C {devices/lab_pin.sym} -80 70 0 0 {name=l3 lab=XR}
C {devices/lab_pin.sym} -80 40 0 0 {name=l4 lab=VDD}
T {clear = nor(OUT, ISO)} -60 90 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 40 0 0 {name=M2 L=0.25 W=2.5 nf=1 mult=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 10 0 0 {name=l5 lab=XR}
C {devices/lab_pin.sym} 240 40 0 0 {name=l6 lab=OUT}
C {devices/lab_pin.sym} 280 70 0 0 {name=l7 lab=CLR}
C {devices/lab_pin.sym} 280 40 0 0 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 620 40 0 0 {name=M3 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 10 0 0 {name=l9 lab=CLR}
C {devices/lab_pin.sym} 600 40 0 0 {name=l10 lab=OUT}
C {devices/lab_pin.sym} 640 70 0 0 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 640 40 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -100 280 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 250 0 0 {name=l13 lab=CLR}
C {devices/lab_pin.sym} -120 280 0 0 {name=l14 lab=ISO}
C {devices/lab_pin.sym} -80 310 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} -80 280 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 260 280 0 0 {name=M5 L=0.25 W=2.5 nf=1 mult=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 250 0 0 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 240 280 0 0 {name=l18 lab=ISO}
C {devices/lab_pin.sym} 280 310 0 0 {name=l19 lab=XS}
C {devices/lab_pin.sym} 280 280 0 0 {name=l20 lab=VDD}
T {set = nor(OUTB, ISO)} 300 330 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 280 0 0 {name=M6 L=0.25 W=2.5 nf=1 mult=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 nrd=0.116 nrs=0.116 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 250 0 0 {name=l21 lab=XS}
C {devices/lab_pin.sym} 600 280 0 0 {name=l22 lab=OUTB}
C {devices/lab_pin.sym} 640 310 0 0 {name=l23 lab=SET}
C {devices/lab_pin.sym} 640 280 0 0 {name=l24 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -100 520 0 0 {name=M7 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 490 0 0 {name=l25 lab=SET}
C {devices/lab_pin.sym} -120 520 0 0 {name=l26 lab=OUTB}
C {devices/lab_pin.sym} -80 550 0 0 {name=l27 lab=VSS}
C {devices/lab_pin.sym} -80 520 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 260 520 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 490 0 0 {name=l29 lab=SET}
C {devices/lab_pin.sym} 240 520 0 0 {name=l30 lab=ISO}
C {devices/lab_pin.sym} 280 550 0 0 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 280 520 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 620 520 0 0 {name=M9 L=0.25 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 490 0 0 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 600 520 0 0 {name=l34 lab=SET}
C {devices/lab_pin.sym} 640 550 0 0 {name=l35 lab=SETN}
C {devices/lab_pin.sym} 640 520 0 0 {name=l36 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -100 760 0 0 {name=M10 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 730 0 0 {name=l37 lab=SETN}
C {devices/lab_pin.sym} -120 760 0 0 {name=l38 lab=SET}
C {devices/lab_pin.sym} -80 790 0 0 {name=l39 lab=VSS}
C {devices/lab_pin.sym} -80 760 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 260 760 0 0 {name=M11 L=0.25 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 730 0 0 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 240 760 0 0 {name=l42 lab=SETN}
C {devices/lab_pin.sym} 280 790 0 0 {name=l43 lab=Q}
C {devices/lab_pin.sym} 280 760 0 0 {name=l44 lab=VDD}
T {Q driver, off in hold} 300 810 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 760 0 0 {name=M12 L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 730 0 0 {name=l45 lab=Q}
C {devices/lab_pin.sym} 600 760 0 0 {name=l46 lab=CLR}
C {devices/lab_pin.sym} 640 790 0 0 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 640 760 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -100 1000 0 0 {name=M13 L=0.25 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 970 0 0 {name=l49 lab=VDD}
C {devices/lab_pin.sym} -120 1000 0 0 {name=l50 lab=Q}
C {devices/lab_pin.sym} -80 1030 0 0 {name=l51 lab=QK}
C {devices/lab_pin.sym} -80 1000 0 0 {name=l52 lab=VDD}
T {keeper holds Q while both driver halves are off} -60 1050 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 1000 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 970 0 0 {name=l53 lab=QK}
C {devices/lab_pin.sym} 240 1000 0 0 {name=l54 lab=Q}
C {devices/lab_pin.sym} 280 1030 0 0 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 280 1000 0 0 {name=l56 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 620 1000 0 0 {name=M15 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 970 0 0 {name=l57 lab=VDD}
C {devices/lab_pin.sym} 600 1000 0 0 {name=l58 lab=QK}
C {devices/lab_pin.sym} 640 1030 0 0 {name=l59 lab=Q}
C {devices/lab_pin.sym} 640 1000 0 0 {name=l60 lab=VDD}
T {long feedback devices, the driver overrides them} 660 1050 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 1240 0 0 {name=M16 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 1210 0 0 {name=l61 lab=Q}
C {devices/lab_pin.sym} -120 1240 0 0 {name=l62 lab=QK}
C {devices/lab_pin.sym} -80 1270 0 0 {name=l63 lab=VSS}
C {devices/lab_pin.sym} -80 1240 0 0 {name=l64 lab=VSS}
C {devices/capa.sym} 260 1240 0 0 {name=C1 m=1 value=1f}
C {devices/lab_pin.sym} 260 1210 0 0 {name=l65 lab=Q}
C {devices/lab_pin.sym} 260 1270 0 0 {name=l66 lab=VSS}
T {Q wire to the macro pin} 300 1290 0 0 0.15 0.15 {}
