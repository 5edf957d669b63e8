.subckt decoder A0 A1 A2 A3 WLEN ISO WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 WLSUM VVDD VSS
xpa A0 A1 WLEN pa0 pa1 pa2 pa3 VVDD VSS predecoder
xpb A2 A3 WLEN pb0 pb1 pb2 pb3 VVDD VSS predecoder

* row k = 8*A3 + 4*A2 + 2*A1 + A0
xrow0 pa0 pb0 ISO WL0 VVDD VSS wlrow
xrow1 pa1 pb0 ISO WL1 VVDD VSS wlrow
xrow2 pa2 pb0 ISO WL2 VVDD VSS wlrow
xrow3 pa3 pb0 ISO WL3 VVDD VSS wlrow
xrow4 pa0 pb1 ISO WL4 VVDD VSS wlrow
xrow5 pa1 pb1 ISO WL5 VVDD VSS wlrow
xrow6 pa2 pb1 ISO WL6 VVDD VSS wlrow
xrow7 pa3 pb1 ISO WL7 VVDD VSS wlrow
xrow8 pa0 pb2 ISO WL8 VVDD VSS wlrow
xrow9 pa1 pb2 ISO WL9 VVDD VSS wlrow
xrow10 pa2 pb2 ISO WL10 VVDD VSS wlrow
xrow11 pa3 pb2 ISO WL11 VVDD VSS wlrow
xrow12 pa0 pb3 ISO WL12 VVDD VSS wlrow
xrow13 pa1 pb3 ISO WL13 VVDD VSS wlrow
xrow14 pa2 pb3 ISO WL14 VVDD VSS wlrow
xrow15 pa3 pb3 ISO WL15 VVDD VSS wlrow

xreplica WLEN ISO WLSUM VVDD VSS replica_row
.ends decoder

.subckt replica_row WLEN ISO WLSUM VVDD VSS
* address inputs low, so y0 follows the enable
xpre VSS VSS WLEN y0 y1 y2 y3 VVDD VSS predecoder
xrow y0 y0 ISO WLSUM VVDD VSS wlrow

* a real predecoded line drives four rows
xload0 y0 VVDD ISO nc0 VVDD VSS wlrow
xload1 y0 VVDD ISO nc1 VVDD VSS wlrow

* 32 pass gates, half on a high storage node and half on a low one
xpg0 VSS WLSUM VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpg1 VVDD WLSUM VVDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpg2 VSS WLSUM VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpg3 VVDD WLSUM VVDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpg4 VSS WLSUM VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpg5 VVDD WLSUM VVDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpg6 VSS WLSUM VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpg7 VVDD WLSUM VVDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpg8 VSS WLSUM VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpg9 VVDD WLSUM VVDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpg10 VSS WLSUM VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpg11 VVDD WLSUM VVDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpg12 VSS WLSUM VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpg13 VVDD WLSUM VVDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpg14 VSS WLSUM VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpg15 VVDD WLSUM VVDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpg16 VSS WLSUM VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpg17 VVDD WLSUM VVDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpg18 VSS WLSUM VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpg19 VVDD WLSUM VVDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpg20 VSS WLSUM VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpg21 VVDD WLSUM VVDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpg22 VSS WLSUM VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpg23 VVDD WLSUM VVDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpg24 VSS WLSUM VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpg25 VVDD WLSUM VVDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpg26 VSS WLSUM VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpg27 VVDD WLSUM VVDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpg28 VSS WLSUM VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpg29 VVDD WLSUM VVDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpg30 VSS WLSUM VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpg31 VVDD WLSUM VVDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* row wire, 0.35 fF a cell as in the bitcell
cwire WLSUM VSS 5.6f
.ends replica_row
