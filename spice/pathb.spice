.include readpath.spice
.include ../build/netlist/dbd_wired.spice
.include ../build/netlist/dbd_stacked_wired.spice

* the read front with a second replica row on the same WLOFF_REPLICA, so that both
* drivers start from one cycle flop, one control block and one decoder
.subckt pathb_front CLK CEN WEN A0 RDY ISO DATA WLSUM WLSUM_REF PRE_N SAE_RAW SAE WE WL OUT OUTB VVDD VDD VSS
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

* one replica row for each driver
xreplica wloff_replica ISO WLSUM VVDD VSS replica_row
xreplica_ref wloff_replica ISO WLSUM_REF VVDD VSS replica_row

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
.ends pathb_front

* the gates of ctrl that SAE_RAW drives in a read (WEN_Q high, ISO low), with the SAE
* stage and its 16 sense amplifiers, so the reference's SAE sees the same load
.subckt sae_copy SAE_RAW SAE VVDD VSS
csae_raw SAE_RAW VSS 3f

* wordline-off gate
xoffb_p1 offb_s1 ext1 VVDD VVDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xoffb_p2 offb SAE_RAW offb_s1 VVDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xoffb_p3 offb VVDD offb_s1 VVDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xoffb_n1 offb SAE_RAW offb_s2 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xoffb_n2 offb_s2 VVDD VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xoffb_n3 offb ext1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
* offb's gate load in ctrl (stop, WLOFF and WLOFF_REPLICA drivers), gate area only
xoffb_lp VVDD offb VVDD VVDD sky130_fd_pr__pfet_01v8 w=15.84 l=0.15 ad=0 as=0 pd=0 ps=0 nrd=0.0183 nrs=0.0183
xoffb_ln VSS offb VSS VSS sky130_fd_pr__nfet_01v8 w=8.84 l=0.15 ad=0 as=0 pd=0 ps=0 nrd=0.0328 nrs=0.0328

* write-extension chain
xext0_p ext0 SAE_RAW VVDD VVDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xext0_n ext0 SAE_RAW VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58
xext1_p ext1 ext0 VVDD VVDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xext1_n ext1 ext0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58
* ext1's gate load in ctrl (the extb gate), gate area only
xext1_lp VVDD ext1 VVDD VVDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0 as=0 pd=0 ps=0 nrd=0.3452 nrs=0.3452
xext1_ln VSS ext1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0 as=0 pd=0 ps=0 nrd=0.6905 nrs=0.6905

* SAE stage
xsaeb_p1 saeb SAE_RAW VVDD VVDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967
xsaeb_p2 saeb VVDD VVDD VVDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967
xsaeb_n1 saeb SAE_RAW saeb_s1 VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483 nrs=0.0483
xsaeb_n2 saeb_s1 VVDD VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483 nrs=0.0483
xsae_p SAE saeb VVDD VVDD sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 nrd=0.0121 nrs=0.0121
xsae_n SAE saeb VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483 nrs=0.0483
csae SAE VSS 15.3f
* the cycle flop's reset gate on SAE, gate area only
xrn_p VVDD SAE VVDD VVDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0 as=0 pd=0 ps=0 nrd=0.145 nrs=0.145
xrn_n VSS SAE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0 as=0 pd=0 ps=0 nrd=0.6905 nrs=0.6905

* 16 sense amplifiers on SAE
xsa0 VVDD VVDD SAE sa0 sab0 VVDD VSS senseamp
xsa1 VVDD VVDD SAE sa1 sab1 VVDD VSS senseamp
xsa2 VVDD VVDD SAE sa2 sab2 VVDD VSS senseamp
xsa3 VVDD VVDD SAE sa3 sab3 VVDD VSS senseamp
xsa4 VVDD VVDD SAE sa4 sab4 VVDD VSS senseamp
xsa5 VVDD VVDD SAE sa5 sab5 VVDD VSS senseamp
xsa6 VVDD VVDD SAE sa6 sab6 VVDD VSS senseamp
xsa7 VVDD VVDD SAE sa7 sab7 VVDD VSS senseamp
xsa8 VVDD VVDD SAE sa8 sab8 VVDD VSS senseamp
xsa9 VVDD VVDD SAE sa9 sab9 VVDD VSS senseamp
xsa10 VVDD VVDD SAE sa10 sab10 VVDD VSS senseamp
xsa11 VVDD VVDD SAE sa11 sab11 VVDD VSS senseamp
xsa12 VVDD VVDD SAE sa12 sab12 VVDD VSS senseamp
xsa13 VVDD VVDD SAE sa13 sab13 VVDD VSS senseamp
xsa14 VVDD VVDD SAE sa14 sab14 VVDD VSS senseamp
xsa15 VVDD VVDD SAE sa15 sab15 VVDD VSS senseamp
.ends sae_copy

* both cores in schematic with the drawn core's wire, total coupling from its extraction:
* the dummy bitline wire (20.8 fF on DBL, 10.5 fF on DBLB, 1.7 fF between them, less the
* cells' own 0.45 fF each) and 13.0 fF on WLSUM; the drivers' inner wire is in their
* wired copies
.subckt pathb_core WLSUM IADJ1 IADJ2 IADJ3 IADJ4 PRE_N SAE_RAW VVDD VDD VSS
xdbd dbl WLSUM IADJ1 IADJ2 IADJ3 IADJ4 PRE_N SAE_RAW VVDD VSS dbd_wired
xcol dbl dblb PRE_N VVDD VDD VSS dummy_column
cwlsum WLSUM VSS 13.0f
cbl dbl VSS 11.9f
cblb dblb VSS 1.6f
cblx dbl dblb 1.7f
.ends pathb_core

.subckt pathb_core_stacked WLSUM IADJ1 IADJ2 IADJ3 IADJ4 PRE_N SAE_RAW VVDD VDD VSS
xdbd dbl WLSUM IADJ1 IADJ2 IADJ3 IADJ4 PRE_N SAE_RAW VVDD VSS dbd_stacked_wired
xcol dbl dblb PRE_N VVDD VDD VSS dummy_column
cwlsum WLSUM VSS 13.0f
cbl dbl VSS 11.9f
cblb dblb VSS 1.6f
cblx dbl dblb 1.7f
.ends pathb_core_stacked

* the proposed core times the read through ctrl; the stacked one fires its own SAE copy
.subckt pathb_pair CLK CEN WEN A0 RDY ISO DATA IADJ1 IADJ2 IADJ3 IADJ4 SAE SAE_REF WE WL OUT OUTB VDD VSS
xheader VDD vvdd VSS VSS header
xfront CLK CEN WEN A0 RDY ISO DATA wlsum wlsum_ref pre_n sae_raw SAE WE WL OUT OUTB vvdd VDD VSS pathb_front
xcore wlsum IADJ1 IADJ2 IADJ3 IADJ4 pre_n sae_raw vvdd VDD VSS pathb_core
xcore_ref wlsum_ref IADJ1 IADJ2 IADJ3 IADJ4 pre_n sae_raw_ref vvdd VDD VSS pathb_core_stacked
xsae_ref sae_raw_ref SAE_REF vvdd VSS sae_copy
.ends pathb_pair
