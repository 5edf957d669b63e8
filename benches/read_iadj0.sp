vicrep read access and wake-up with IADJ 0000, the base replica branch alone
* the read bench and its pattern with every IADJ pin tied low in every supply band;
* the macro is fed as in benches/macro.inc, whose IADJ sources follow the band

.include spice/vicrep.spice

vsup vsup 0 {vdd}
rsup vsup vdec 1
cdec vdec 0 100p
vpin vdec vddm 0

* base branch alone
viadj1 iadj1 0 0
viadj2 iadj2 0 0
viadj3 iadj3 0 0
viadj4 iadj4 0 0

xdut clk cen wen a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 q0 q1 q2 q3 q4 q5
+ q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 pd rdy iadj1 iadj2 iadj3 iadj4 vddm 0 vicrep

.save i(vpin) v(vddm) v(xdut.vvdd)
.include build/stimulus/read.spice

.include benches/read_measures.inc

.tran 100p {tstop}
.end
