.subckt column WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_N WE DATA SAE OUT OUTB VVDD VDD VSS
xpre bl blb PRE_N VVDD precharge

* 16 cells, each with its own 0.45 fF of bitline wire
xcell0 bl blb WL0 VDD VSS bitcell
xcell1 bl blb WL1 VDD VSS bitcell
xcell2 bl blb WL2 VDD VSS bitcell
xcell3 bl blb WL3 VDD VSS bitcell
xcell4 bl blb WL4 VDD VSS bitcell
xcell5 bl blb WL5 VDD VSS bitcell
xcell6 bl blb WL6 VDD VSS bitcell
xcell7 bl blb WL7 VDD VSS bitcell
xcell8 bl blb WL8 VDD VSS bitcell
xcell9 bl blb WL9 VDD VSS bitcell
xcell10 bl blb WL10 VDD VSS bitcell
xcell11 bl blb WL11 VDD VSS bitcell
xcell12 bl blb WL12 VDD VSS bitcell
xcell13 bl blb WL13 VDD VSS bitcell
xcell14 bl blb WL14 VDD VSS bitcell
xcell15 bl blb WL15 VDD VSS bitcell

xwd bl blb DATA WE VSS wdriver
xsa bl blb SAE OUT OUTB VVDD VSS senseamp

* bitline wire past the array, through precharge, write driver and sense amplifier (about 12 um of met1)
cbl bl VSS 1.5f
cblb blb VSS 1.5f
* coupling of the two bitlines run side by side over the column
cblx bl blb 1.6f

* sense outputs to the output latch
cout OUT VSS 1f
coutb OUTB VSS 1f

* control rails across one column pitch
cpre PRE_N VSS 0.3f
cwe WE VSS 0.3f
csae SAE VSS 0.3f
cdata DATA VSS 1f
.ends column
