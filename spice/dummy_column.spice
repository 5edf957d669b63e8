* the bitline load of a real column, precharged from the gated rail like it
.subckt dummy_column DBL DBLB PRE_N VVDD VDD VSS
xpre DBL DBLB PRE_N VVDD precharge
xcell0 DBL DBLB VSS VDD VSS bitcell
xcell1 DBL DBLB VSS VDD VSS bitcell
xcell2 DBL DBLB VSS VDD VSS bitcell
xcell3 DBL DBLB VSS VDD VSS bitcell
xcell4 DBL DBLB VSS VDD VSS bitcell
xcell5 DBL DBLB VSS VDD VSS bitcell
xcell6 DBL DBLB VSS VDD VSS bitcell
xcell7 DBL DBLB VSS VDD VSS bitcell
xcell8 DBL DBLB VSS VDD VSS bitcell
xcell9 DBL DBLB VSS VDD VSS bitcell
xcell10 DBL DBLB VSS VDD VSS bitcell
xcell11 DBL DBLB VSS VDD VSS bitcell
xcell12 DBL DBLB VSS VDD VSS bitcell
xcell13 DBL DBLB VSS VDD VSS bitcell
xcell14 DBL DBLB VSS VDD VSS bitcell
xcell15 DBL DBLB VSS VDD VSS bitcell

* drains of an idle write driver, as a real column's bitlines see them
xwd0 DBL VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xwd1 DBLB VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsa DBL DBLB VSS sa_out sa_outb VVDD VSS senseamp
.ends dummy_column
