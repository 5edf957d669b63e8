v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rail detector: rc filter and schmitt trigger} -260 -300 0 0 0.3 0.3 {}
C {devices/ipin.sym} -240 -240 0 0 {name=p1 lab=VVDD}
C {devices/ipin.sym} -240 -220 0 0 {name=p2 lab=PD}
C {devices/opin.sym} -240 -200 0 0 {name=p3 lab=PGOOD}
C {devices/iopin.sym} -240 -180 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -240 -160 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 60 -200 0 0 {name=R1 W=0.35 L=18 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 60 -230 0 0 {name=l1 lab=VVDD}
C {devices/lab_pin.sym} 60 -170 0 0 {name=l2 lab=filt}
C {devices/lab_pin.sym} 40 -200 0 0 {name=l3 lab=VSS}
T {filter resistor, linear poly} 0 -150 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 -200 0 0 {name=C1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 320 -230 0 0 {name=l4 lab=filt}
C {devices/lab_pin.sym} 320 -170 0 0 {name=l5 lab=VSS}
T {filter capacitor, linear mim} 260 -150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 580 -200 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 600 -230 0 0 {name=l6 lab=filt}
C {devices/lab_pin.sym} 560 -200 0 0 {name=l7 lab=PD}
C {devices/lab_pin.sym} 600 -170 0 0 {name=l8 lab=VSS}
C {devices/lab_pin.sym} 600 -200 0 0 {name=l9 lab=VSS}
T {PD empties the filter within a short pulse} 520 -150 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 -200 0 0 {name=M2 L=0.25 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 -230 0 0 {name=l10 lab=VDD}
C {devices/lab_pin.sym} 820 -200 0 0 {name=l11 lab=filt}
C {devices/lab_pin.sym} 860 -170 0 0 {name=l12 lab=up}
C {devices/lab_pin.sym} 860 -200 0 0 {name=l13 lab=VDD}
T {schmitt pull-up stack} 780 -150 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -200 0 0 {name=M3 L=0.25 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -230 0 0 {name=l14 lab=up}
C {devices/lab_pin.sym} 1080 -200 0 0 {name=l15 lab=filt}
C {devices/lab_pin.sym} 1120 -170 0 0 {name=l16 lab=trip_n}
C {devices/lab_pin.sym} 1120 -200 0 0 {name=l17 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1360 -200 0 0 {name=M4 L=0.25 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 -230 0 0 {name=l18 lab=up}
C {devices/lab_pin.sym} 1340 -200 0 0 {name=l19 lab=trip_n}
C {devices/lab_pin.sym} 1380 -170 0 0 {name=l20 lab=VSS}
C {devices/lab_pin.sym} 1380 -200 0 0 {name=l21 lab=VDD}
T {falling threshold feedback} 1300 -150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 20 0 0 {name=M5 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 -10 0 0 {name=l22 lab=trip_n}
C {devices/lab_pin.sym} 40 20 0 0 {name=l23 lab=filt}
C {devices/lab_pin.sym} 80 50 0 0 {name=l24 lab=down}
C {devices/lab_pin.sym} 80 20 0 0 {name=l25 lab=VSS}
T {schmitt pull-down stack} 0 70 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 20 0 0 {name=M6 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 -10 0 0 {name=l26 lab=down}
C {devices/lab_pin.sym} 300 20 0 0 {name=l27 lab=filt}
C {devices/lab_pin.sym} 340 50 0 0 {name=l28 lab=VSS}
C {devices/lab_pin.sym} 340 20 0 0 {name=l29 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 580 20 0 0 {name=M7 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 600 -10 0 0 {name=l30 lab=VDD}
C {devices/lab_pin.sym} 560 20 0 0 {name=l31 lab=trip_n}
C {devices/lab_pin.sym} 600 50 0 0 {name=l32 lab=down}
C {devices/lab_pin.sym} 600 20 0 0 {name=l33 lab=VSS}
T {feedback lifts the rising threshold above 0.6 VDD} 520 70 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 20 0 0 {name=M8 L=0.25 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 -10 0 0 {name=l34 lab=VDD}
C {devices/lab_pin.sym} 820 20 0 0 {name=l35 lab=PD}
C {devices/lab_pin.sym} 860 50 0 0 {name=l36 lab=nor_x}
C {devices/lab_pin.sym} 860 20 0 0 {name=l37 lab=VDD}
T {output nor, PD forces PGOOD low} 780 70 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 20 0 0 {name=M9 L=0.25 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -10 0 0 {name=l38 lab=nor_x}
C {devices/lab_pin.sym} 1080 20 0 0 {name=l39 lab=trip_n}
C {devices/lab_pin.sym} 1120 50 0 0 {name=l40 lab=PGOOD}
C {devices/lab_pin.sym} 1120 20 0 0 {name=l41 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1360 20 0 0 {name=M10 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 -10 0 0 {name=l42 lab=PGOOD}
C {devices/lab_pin.sym} 1340 20 0 0 {name=l43 lab=trip_n}
C {devices/lab_pin.sym} 1380 50 0 0 {name=l44 lab=VSS}
C {devices/lab_pin.sym} 1380 20 0 0 {name=l45 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 60 240 0 0 {name=M11 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 210 0 0 {name=l46 lab=PGOOD}
C {devices/lab_pin.sym} 40 240 0 0 {name=l47 lab=PD}
C {devices/lab_pin.sym} 80 270 0 0 {name=l48 lab=VSS}
C {devices/lab_pin.sym} 80 240 0 0 {name=l49 lab=VSS}
