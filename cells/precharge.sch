v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bitline precharge and equalise} -260 -360 0 0 0.3 0.3 {}
C {devices/iopin.sym} -240 -300 0 0 {name=p1 lab=BL}
C {devices/iopin.sym} -240 -280 0 0 {name=p2 lab=BLB}
C {devices/ipin.sym} -240 -260 0 0 {name=p3 lab=PRE_N}
C {devices/iopin.sym} -240 -240 0 0 {name=p4 lab=VVDD}
C {sky130_fd_pr/pfet_01v8.sym} -100 40 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 10 0 0 {name=l1 lab=VVDD}
C {devices/lab_pin.sym} -120 40 0 0 {name=l2 lab=PRE_N}
C {devices/lab_pin.sym} -80 70 0 0 {name=l3 lab=BL}
C {devices/lab_pin.sym} -80 40 0 0 {name=l4 lab=VVDD}
T {restores a full-swing write within 0.3 ns at ss_cold} -60 90 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 40 0 0 {name=M2 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 10 0 0 {name=l5 lab=VVDD}
C {devices/lab_pin.sym} 240 40 0 0 {name=l6 lab=PRE_N}
C {devices/lab_pin.sym} 280 70 0 0 {name=l7 lab=BLB}
C {devices/lab_pin.sym} 280 40 0 0 {name=l8 lab=VVDD}
C {sky130_fd_pr/pfet_01v8.sym} 620 40 0 0 {name=M3 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 10 0 0 {name=l9 lab=BLB}
C {devices/lab_pin.sym} 600 40 0 0 {name=l10 lab=PRE_N}
C {devices/lab_pin.sym} 640 70 0 0 {name=l11 lab=BL}
C {devices/lab_pin.sym} 640 40 0 0 {name=l12 lab=VVDD}
T {equaliser, half width} 660 90 0 0 0.15 0.15 {}
