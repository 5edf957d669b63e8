.subckt rcore WLSUM IADJ1 IADJ2 IADJ3 IADJ4 PRE_N SAE_RAW VVDD VDD VSS
xdbd dbl WLSUM IADJ1 IADJ2 IADJ3 IADJ4 PRE_N SAE_RAW VVDD VSS dbd

* dummy column: the bitline load of a real column, precharged from the gated rail like it
xpre dbl dblb PRE_N VVDD precharge
xcell0 dbl dblb VSS VDD VSS bitcell
xcell1 dbl dblb VSS VDD VSS bitcell
xcell2 dbl dblb VSS VDD VSS bitcell
xcell3 dbl dblb VSS VDD VSS bitcell
xcell4 dbl dblb VSS VDD VSS bitcell
xcell5 dbl dblb VSS VDD VSS bitcell
xcell6 dbl dblb VSS VDD VSS bitcell
xcell7 dbl dblb VSS VDD VSS bitcell
xcell8 dbl dblb VSS VDD VSS bitcell
xcell9 dbl dblb VSS VDD VSS bitcell
xcell10 dbl dblb VSS VDD VSS bitcell
xcell11 dbl dblb VSS VDD VSS bitcell
xcell12 dbl dblb VSS VDD VSS bitcell
xcell13 dbl dblb VSS VDD VSS bitcell
xcell14 dbl dblb VSS VDD VSS bitcell
xcell15 dbl dblb VSS VDD VSS bitcell
* drains of an idle write driver, as a real column's bitlines see them
xwd0 dbl VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xwd1 dblb VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsa dbl dblb VSS sa_out sa_outb VVDD VSS senseamp
.ends rcore
