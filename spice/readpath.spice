.include decoder.spice
.include dummy_column.spice
.include column.spice

.subckt readfront CLK CEN WEN A0 RDY ISO DATA WLSUM PRE_N SAE_RAW SAE WE WL OUT OUTB VVDD VDD VSS
* local clock, then the registers and the cycle flop on its output
xclkbuf CLK clkl VVDD VSS clkbuf
cw_clk_pin CLK VSS 2f
xreg_wen WEN clkl VVDD wenq wenqn VVDD VSS dff
xreg_a0 A0 clkl VVDD a0q a0qn VVDD VSS dff
* clock pins of the other 19 registers and the clock wire
cw_clk clkl VSS 58f

xctrl clkl CEN wenq RDY ISO SAE_RAW wlcopy PRE_N wloff wloff_replica WE SAE busy iso_fb VVDD VSS ctrl
* SAE_RAW run from the replica core to the control block
csae_raw SAE_RAW VSS 3f

* row 0: both of its predecoded lines fall together, so one predecoder feeds both
xpa a0q VSS pa0 pa1 pa2 pa3 VVDD VSS predecoder
xsrc wloff wlsrc VVDD VSS wlsource
xrow pa0 pa0 wlsrc wloff ISO WL VVDD VSS wlrow
* the other 15 rows on the source and WLOFF, six of them also on the two lines
xrowld0 pa0 VVDD wlsrc wloff ISO wlld0 VVDD VSS wlrow
xrowld1 pa0 VVDD wlsrc wloff ISO wlld1 VVDD VSS wlrow
xrowld2 pa0 VVDD wlsrc wloff ISO wlld2 VVDD VSS wlrow
xrowld3 pa0 VVDD wlsrc wloff ISO wlld3 VVDD VSS wlrow
xrowld4 pa0 VVDD wlsrc wloff ISO wlld4 VVDD VSS wlrow
xrowld5 pa0 VVDD wlsrc wloff ISO wlld5 VVDD VSS wlrow
xrowld6 VVDD VVDD wlsrc wloff ISO wlld6 VVDD VSS wlrow
xrowld7 VVDD VVDD wlsrc wloff ISO wlld7 VVDD VSS wlrow
xrowld8 VVDD VVDD wlsrc wloff ISO wlld8 VVDD VSS wlrow
xrowld9 VVDD VVDD wlsrc wloff ISO wlld9 VVDD VSS wlrow
xrowld10 VVDD VVDD wlsrc wloff ISO wlld10 VVDD VSS wlrow
xrowld11 VVDD VVDD wlsrc wloff ISO wlld11 VVDD VSS wlrow
xrowld12 VVDD VVDD wlsrc wloff ISO wlld12 VVDD VSS wlrow
xrowld13 VVDD VVDD wlsrc wloff ISO wlld13 VVDD VSS wlrow
xrowld14 VVDD VVDD wlsrc wloff ISO wlld14 VVDD VSS wlrow
xcopy wlsrc wloff ISO wlcopy VVDD VSS copy_row
xreplica wloff_replica ISO WLSUM VVDD VSS replica_row

* the other 15 cells of row 0, bitlines precharged
xrowcell0 VVDD VVDD WL VDD VSS bitcell
xrowcell1 VVDD VVDD WL VDD VSS bitcell
xrowcell2 VVDD VVDD WL VDD VSS bitcell
xrowcell3 VVDD VVDD WL VDD VSS bitcell
xrowcell4 VVDD VVDD WL VDD VSS bitcell
xrowcell5 VVDD VVDD WL VDD VSS bitcell
xrowcell6 VVDD VVDD WL VDD VSS bitcell
xrowcell7 VVDD VVDD WL VDD VSS bitcell
xrowcell8 VVDD VVDD WL VDD VSS bitcell
xrowcell9 VVDD VVDD WL VDD VSS bitcell
xrowcell10 VVDD VVDD WL VDD VSS bitcell
xrowcell11 VVDD VVDD WL VDD VSS bitcell
xrowcell12 VVDD VVDD WL VDD VSS bitcell
xrowcell13 VVDD VVDD WL VDD VSS bitcell
xrowcell14 VVDD VVDD WL VDD VSS bitcell
xcol WL VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS PRE_N WE DATA SAE OUT OUTB VVDD VDD VSS column

* the other 15 sense amplifiers on SAE
xsald0 VVDD VVDD SAE sald0 saldb0 VVDD VSS senseamp
xsald1 VVDD VVDD SAE sald1 saldb1 VVDD VSS senseamp
xsald2 VVDD VVDD SAE sald2 saldb2 VVDD VSS senseamp
xsald3 VVDD VVDD SAE sald3 saldb3 VVDD VSS senseamp
xsald4 VVDD VVDD SAE sald4 saldb4 VVDD VSS senseamp
xsald5 VVDD VVDD SAE sald5 saldb5 VVDD VSS senseamp
xsald6 VVDD VVDD SAE sald6 saldb6 VVDD VSS senseamp
xsald7 VVDD VVDD SAE sald7 saldb7 VVDD VSS senseamp
xsald8 VVDD VVDD SAE sald8 saldb8 VVDD VSS senseamp
xsald9 VVDD VVDD SAE sald9 saldb9 VVDD VSS senseamp
xsald10 VVDD VVDD SAE sald10 saldb10 VVDD VSS senseamp
xsald11 VVDD VVDD SAE sald11 saldb11 VVDD VSS senseamp
xsald12 VVDD VVDD SAE sald12 saldb12 VVDD VSS senseamp
xsald13 VVDD VVDD SAE sald13 saldb13 VVDD VSS senseamp
xsald14 VVDD VVDD SAE sald14 saldb14 VVDD VSS senseamp
.ends readfront

* the gated rail comes through the header, on, as in the macro
.subckt readpath CLK CEN WEN A0 RDY ISO DATA IADJ1 IADJ2 IADJ3 IADJ4 SAE WE WL OUT OUTB VDD VSS
xheader VDD vvdd VSS VSS header
xfront CLK CEN WEN A0 RDY ISO DATA wlsum pre_n sae_raw SAE WE WL OUT OUTB vvdd VDD VSS readfront
xcore wlsum IADJ1 IADJ2 IADJ3 IADJ4 pre_n sae_raw vvdd VDD VSS rcore
.ends readpath
