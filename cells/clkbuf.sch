v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {local clock buffer, on the gated rail with the flops} -260 -400 0 0 0.3 0.3 {}
C {devices/ipin.sym} -240 -340 0 0 {name=p1 lab=CLK}
C {devices/opin.sym} -240 -320 0 0 {name=p2 lab=CLKL}
C {devices/iopin.sym} -240 -300 0 0 {name=p3 lab=VVDD}
C {devices/iopin.sym} -240 -280 0 0 {name=p4 lab=VSS}
T {input stage, the only gate on the pin} -220 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 40 0 0 {name=M1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 10 0 0 {name=l1 lab=VVDD}
C {devices/lab_pin.sym} -120 40 0 0 {name=l2 lab=CLK}
C {devices/lab_pin.sym} -80 70 0 0 {name=l3 lab=clkb}
C {devices/lab_pin.sym} -80 40 0 0 {name=l4 lab=VVDD}
T {small, about 3 fF on the pin} -60 90 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 40 0 0 {name=M2 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0.2302 nrs=0.2302 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 10 0 0 {name=l5 lab=clkb}
C {devices/lab_pin.sym} 240 40 0 0 {name=l6 lab=CLK}
C {devices/lab_pin.sym} 280 70 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 280 40 0 0 {name=l8 lab=VSS}
T {wider nfet for the timed rising edge} 300 90 0 0 0.15 0.15 {}
T {output stage, 22 flop clock inputs and the clock wire} -220 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 240 0 0 {name=M3 L=0.15 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 210 0 0 {name=l9 lab=VVDD}
C {devices/lab_pin.sym} -120 240 0 0 {name=l10 lab=clkb}
C {devices/lab_pin.sym} -80 270 0 0 {name=l11 lab=CLKL}
C {devices/lab_pin.sym} -80 240 0 0 {name=l12 lab=VVDD}
T {about 0.2 ns rise into 70 fF at ss_cold} -60 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 240 0 0 {name=M4 L=0.15 W=1.26 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0.2302 nrs=0.2302 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 210 0 0 {name=l13 lab=CLKL}
C {devices/lab_pin.sym} 240 240 0 0 {name=l14 lab=clkb}
C {devices/lab_pin.sym} 280 270 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 280 240 0 0 {name=l16 lab=VSS}
T {narrow, the falling edge is not timed} 300 290 0 0 0.15 0.15 {}
