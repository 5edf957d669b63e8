v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {two-stage header with clamp} -260 -300 0 0 0.3 0.3 {}
C {devices/iopin.sym} -240 -240 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -240 -220 0 0 {name=p2 lab=VVDD}
C {devices/ipin.sym} -240 -200 0 0 {name=p3 lab=SLEEP}
C {devices/iopin.sym} -240 -180 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 60 -200 0 0 {name=M1 L=0.25 W=16 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.01812 nrs=0.01812 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 -230 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 40 -200 0 0 {name=l2 lab=SLEEP}
C {devices/lab_pin.sym} 80 -170 0 0 {name=l3 lab=sleep_n}
C {devices/lab_pin.sym} 80 -200 0 0 {name=l4 lab=VDD}
T {input inverter, fast fall turns the main stage off} 0 -150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 -200 0 0 {name=M2 L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 -230 0 0 {name=l5 lab=sleep_n}
C {devices/lab_pin.sym} 300 -200 0 0 {name=l6 lab=SLEEP}
C {devices/lab_pin.sym} 340 -170 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 340 -200 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 580 -200 0 0 {name=M3 L=0.25 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.04833 nrs=0.04833 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 600 -230 0 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 560 -200 0 0 {name=l10 lab=sleep_n}
C {devices/lab_pin.sym} 600 -170 0 0 {name=l11 lab=weak_g}
C {devices/lab_pin.sym} 600 -200 0 0 {name=l12 lab=VDD}
T {weak gate driver, strong off, slow on} 520 -150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 -200 0 0 {name=M4 L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 -230 0 0 {name=l13 lab=weak_g}
C {devices/lab_pin.sym} 820 -200 0 0 {name=l14 lab=sleep_n}
C {devices/lab_pin.sym} 860 -170 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 860 -200 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -200 0 0 {name=M5 L=0.25 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -230 0 0 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 1080 -200 0 0 {name=l18 lab=sleep_n}
C {devices/lab_pin.sym} 1120 -170 0 0 {name=l19 lab=d1}
C {devices/lab_pin.sym} 1120 -200 0 0 {name=l20 lab=VDD}
T {delay chain, long channels} 1040 -150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 -200 0 0 {name=M6 L=0.25 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 -230 0 0 {name=l21 lab=d1}
C {devices/lab_pin.sym} 1340 -200 0 0 {name=l22 lab=sleep_n}
C {devices/lab_pin.sym} 1380 -170 0 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 1380 -200 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 60 20 0 0 {name=M7 L=0.25 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 -10 0 0 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 40 20 0 0 {name=l26 lab=d1}
C {devices/lab_pin.sym} 80 50 0 0 {name=l27 lab=d2}
C {devices/lab_pin.sym} 80 20 0 0 {name=l28 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 320 20 0 0 {name=M8 L=0.25 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 -10 0 0 {name=l29 lab=d2}
C {devices/lab_pin.sym} 300 20 0 0 {name=l30 lab=d1}
C {devices/lab_pin.sym} 340 50 0 0 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 340 20 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 580 20 0 0 {name=M9 L=0.25 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 600 -10 0 0 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 560 20 0 0 {name=l34 lab=d2}
C {devices/lab_pin.sym} 600 50 0 0 {name=l35 lab=d3}
C {devices/lab_pin.sym} 600 20 0 0 {name=l36 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 840 20 0 0 {name=M10 L=0.25 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 -10 0 0 {name=l37 lab=d3}
C {devices/lab_pin.sym} 820 20 0 0 {name=l38 lab=d2}
C {devices/lab_pin.sym} 860 50 0 0 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 860 20 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1100 20 0 0 {name=M11 L=0.25 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -10 0 0 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 1080 20 0 0 {name=l42 lab=d3}
C {devices/lab_pin.sym} 1120 50 0 0 {name=l43 lab=awake}
C {devices/lab_pin.sym} 1120 20 0 0 {name=l44 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1360 20 0 0 {name=M12 L=0.25 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 -10 0 0 {name=l45 lab=awake}
C {devices/lab_pin.sym} 1340 20 0 0 {name=l46 lab=d3}
C {devices/lab_pin.sym} 1380 50 0 0 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 1380 20 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 60 240 0 0 {name=M13 L=0.25 W=60 nf=6 mult=1 ad=17.4 as=17.4 pd=120.6 ps=120.6 nrd=0.004833 nrs=0.004833 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 210 0 0 {name=l49 lab=VDD}
C {devices/lab_pin.sym} 40 240 0 0 {name=l50 lab=sleep_n}
C {devices/lab_pin.sym} 80 270 0 0 {name=l51 lab=main_g}
C {devices/lab_pin.sym} 80 240 0 0 {name=l52 lab=VDD}
T {nand pull-up turns the main stage off at once} 0 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 240 0 0 {name=M14 L=0.25 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 210 0 0 {name=l53 lab=VDD}
C {devices/lab_pin.sym} 300 240 0 0 {name=l54 lab=awake}
C {devices/lab_pin.sym} 340 270 0 0 {name=l55 lab=main_g}
C {devices/lab_pin.sym} 340 240 0 0 {name=l56 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 580 240 0 0 {name=M15 L=0.15 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.04833 nrs=0.04833 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 600 210 0 0 {name=l57 lab=main_g}
C {devices/lab_pin.sym} 560 240 0 0 {name=l58 lab=awake}
C {devices/lab_pin.sym} 600 270 0 0 {name=l59 lab=nand_x}
C {devices/lab_pin.sym} 600 240 0 0 {name=l60 lab=VSS}
T {narrow pull-down ramps the main gate} 520 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 240 0 0 {name=M16 L=0.15 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.04833 nrs=0.04833 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 210 0 0 {name=l61 lab=nand_x}
C {devices/lab_pin.sym} 820 240 0 0 {name=l62 lab=sleep_n}
C {devices/lab_pin.sym} 860 270 0 0 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 860 240 0 0 {name=l64 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1100 240 0 0 {name=M17 L=1 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 210 0 0 {name=l65 lab=VDD}
C {devices/lab_pin.sym} 1080 240 0 0 {name=l66 lab=awake}
C {devices/lab_pin.sym} 1120 270 0 0 {name=l67 lab=nor_x}
C {devices/lab_pin.sym} 1120 240 0 0 {name=l68 lab=VDD}
T {clamp on only after the delay} 1040 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 240 0 0 {name=M18 L=1 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 210 0 0 {name=l69 lab=nor_x}
C {devices/lab_pin.sym} 1340 240 0 0 {name=l70 lab=sleep_n}
C {devices/lab_pin.sym} 1380 270 0 0 {name=l71 lab=clamp_g}
C {devices/lab_pin.sym} 1380 240 0 0 {name=l72 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 60 460 0 0 {name=M19 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 430 0 0 {name=l73 lab=clamp_g}
C {devices/lab_pin.sym} 40 460 0 0 {name=l74 lab=sleep_n}
C {devices/lab_pin.sym} 80 490 0 0 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 80 460 0 0 {name=l76 lab=VSS}
T {clamp off first at wake} 0 510 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 460 0 0 {name=M20 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 430 0 0 {name=l77 lab=clamp_g}
C {devices/lab_pin.sym} 300 460 0 0 {name=l78 lab=awake}
C {devices/lab_pin.sym} 340 490 0 0 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 340 460 0 0 {name=l80 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 580 460 0 0 {name=M21 L=0.25 W=120 nf=12 mult=1 ad=34.8 as=34.8 pd=240.6 ps=240.6 nrd=0.002417 nrs=0.002417 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 600 430 0 0 {name=l81 lab=VDD}
C {devices/lab_pin.sym} 560 460 0 0 {name=l82 lab=weak_g}
C {devices/lab_pin.sym} 600 490 0 0 {name=l83 lab=VVDD}
C {devices/lab_pin.sym} 600 460 0 0 {name=l84 lab=VDD}
T {weak stage charges most of the rail} 520 510 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 460 0 0 {name=M22 L=0.25 W=800 nf=80 mult=1 ad=232 as=232 pd=1601 ps=1601 nrd=0.0003625 nrs=0.0003625 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 430 0 0 {name=l85 lab=VDD}
C {devices/lab_pin.sym} 820 460 0 0 {name=l86 lab=main_g}
C {devices/lab_pin.sym} 860 490 0 0 {name=l87 lab=VVDD}
C {devices/lab_pin.sym} 860 460 0 0 {name=l88 lab=VDD}
T {main stage for the access drop} 780 510 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 460 0 0 {name=M23 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 430 0 0 {name=l89 lab=VVDD}
C {devices/lab_pin.sym} 1080 460 0 0 {name=l90 lab=clamp_g}
C {devices/lab_pin.sym} 1120 490 0 0 {name=l91 lab=VSS}
C {devices/lab_pin.sym} 1120 460 0 0 {name=l92 lab=VSS}
T {weak clamp collapses the rail} 1040 510 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 460 0 0 {name=M24 L=2 W=150 nf=30 mult=1 ad=43.5 as=43.5 pd=300.6 ps=300.6 nrd=0.001933 nrs=0.001933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 430 0 0 {name=l93 lab=VSS}
C {devices/lab_pin.sym} 1340 460 0 0 {name=l94 lab=VVDD}
C {devices/lab_pin.sym} 1380 490 0 0 {name=l95 lab=VSS}
C {devices/lab_pin.sym} 1380 460 0 0 {name=l96 lab=VSS}
T {gate decoupling on VVDD} 1300 510 0 0 0.15 0.15 {}
