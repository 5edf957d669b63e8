.subckt decoder A0 A1 A2 A3 WLOFF WLOFF_REPLICA ISO WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12
+ WL13 WL14 WL15 WLSUM WLCOPY VVDD VSS
xpa A0 A1 pa0 pa1 pa2 pa3 VVDD VSS predecoder
xpb A2 A3 pb0 pb1 pb2 pb3 VVDD VSS predecoder

* one gated source for the last stage of every row, so WLOFF switches one large gate and
* 17 small pull-downs instead of a series device in each of 16 rows
xsrc WLOFF wlsrc VVDD VSS wlsource

* row k = 8*A3 + 4*A2 + 2*A1 + A0
xrow0 pa0 pb0 wlsrc WLOFF ISO WL0 VVDD VSS wlrow
xrow1 pa1 pb0 wlsrc WLOFF ISO WL1 VVDD VSS wlrow
xrow2 pa2 pb0 wlsrc WLOFF ISO WL2 VVDD VSS wlrow
xrow3 pa3 pb0 wlsrc WLOFF ISO WL3 VVDD VSS wlrow
xrow4 pa0 pb1 wlsrc WLOFF ISO WL4 VVDD VSS wlrow
xrow5 pa1 pb1 wlsrc WLOFF ISO WL5 VVDD VSS wlrow
xrow6 pa2 pb1 wlsrc WLOFF ISO WL6 VVDD VSS wlrow
xrow7 pa3 pb1 wlsrc WLOFF ISO WL7 VVDD VSS wlrow
xrow8 pa0 pb2 wlsrc WLOFF ISO WL8 VVDD VSS wlrow
xrow9 pa1 pb2 wlsrc WLOFF ISO WL9 VVDD VSS wlrow
xrow10 pa2 pb2 wlsrc WLOFF ISO WL10 VVDD VSS wlrow
xrow11 pa3 pb2 wlsrc WLOFF ISO WL11 VVDD VSS wlrow
xrow12 pa0 pb3 wlsrc WLOFF ISO WL12 VVDD VSS wlrow
xrow13 pa1 pb3 wlsrc WLOFF ISO WL13 VVDD VSS wlrow
xrow14 pa2 pb3 wlsrc WLOFF ISO WL14 VVDD VSS wlrow
xrow15 pa3 pb3 wlsrc WLOFF ISO WL15 VVDD VSS wlrow

xcopy wlsrc WLOFF ISO WLCOPY VVDD VSS copy_row
xreplica WLOFF_REPLICA ISO WLSUM VVDD VSS replica_row
.ends decoder

.subckt wlsource WLOFF SRC VVDD VSS
xm1 SRC WLOFF VVDD VVDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xm2 SRC WLOFF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* rail wire along 17 rows
csrc SRC VSS 4f
.ends wlsource

* the real source drives the selected row and the copy, this one the replica row alone,
* so its devices are half as wide and its rail carries half the row diffusions
.subckt replica_source WLOFF SRC VVDD VSS
xm1 SRC WLOFF VVDD VVDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xm2 SRC WLOFF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* rail diffusions of eight unselected rows
xjn0 SRC VVDD VSS VVDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xjn1 SRC VVDD VSS VVDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xjn2 SRC VVDD VSS VVDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xjn3 SRC VVDD VSS VVDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xjn4 SRC VVDD VSS VVDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xjn5 SRC VVDD VSS VVDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xjn6 SRC VVDD VSS VVDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xjn7 SRC VVDD VSS VVDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
csrc SRC VSS 2f
.ends replica_source

.subckt replica_row WLOFF ISO WLSUM VVDD VSS
xsrc WLOFF src VVDD VSS replica_source
xrow VSS VSS src WLOFF ISO WLSUM VVDD VSS wlrow
xload WLSUM VVDD VSS replica_load
.ends replica_row

* a real row selected every cycle on the real source, whose fall releases precharge
.subckt copy_row SRC WLOFF ISO WLCOPY VVDD VSS
xrow VSS VSS SRC WLOFF ISO WLCOPY VVDD VSS wlrow
xload WLCOPY VVDD VSS wordline_load
.ends copy_row

.subckt wordline_load WL VVDD VSS
* 32 pass gates, half on a high storage node and half on a low one
xpg0 VSS WL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpg1 VVDD WL VVDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpg2 VSS WL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpg3 VVDD WL VVDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpg4 VSS WL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpg5 VVDD WL VVDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpg6 VSS WL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpg7 VVDD WL VVDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpg8 VSS WL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpg9 VVDD WL VVDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpg10 VSS WL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpg11 VVDD WL VVDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpg12 VSS WL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpg13 VVDD WL VVDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpg14 VSS WL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpg15 VVDD WL VVDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpg16 VSS WL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpg17 VVDD WL VVDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpg18 VSS WL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpg19 VVDD WL VVDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpg20 VSS WL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpg21 VVDD WL VVDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpg22 VSS WL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpg23 VVDD WL VVDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpg24 VSS WL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpg25 VVDD WL VVDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpg26 VSS WL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpg27 VVDD WL VVDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpg28 VSS WL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpg29 VVDD WL VVDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpg30 VSS WL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpg31 VVDD WL VVDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* row wire, 0.35 fF a cell as in the bitcell
cwire WL VSS 5.6f
.ends wordline_load

.subckt replica_load WL VVDD VSS
* the core's five g1 inputs and its WLSUM wire weigh about as much as 20 pass gates
* and the row wire, so the replica wordline carries the other 12 and rises with a real one
xpg0 VSS WL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpg1 VVDD WL VVDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpg2 VSS WL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpg3 VVDD WL VVDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpg4 VSS WL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpg5 VVDD WL VVDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpg6 VSS WL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpg7 VVDD WL VVDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpg8 VSS WL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpg9 VVDD WL VVDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpg10 VSS WL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpg11 VVDD WL VVDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends replica_load
