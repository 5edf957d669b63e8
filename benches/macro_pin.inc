* the macro behind the supply vsup: 1 ohm, 100 pF of chip decoupling, and vpin
* measuring the macro's own VDD pin
.include spice/vicrep.spice
.include benches/iadj.inc

rsup vsup vdec 1
cdec vdec 0 100p
vpin vdec vddm 0

* replica branches tied for the supply band
viadj1 iadj1 0 {iadj1}
viadj2 iadj2 0 {iadj2}
viadj3 iadj3 0 {iadj3}
viadj4 iadj4 0 {iadj4}

xdut clk cen wen a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 q0 q1 q2 q3 q4 q5
+ q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 pd rdy iadj1 iadj2 iadj3 iadj4 vddm 0 vicrep

.save i(vpin) v(vddm) v(xdut.vvdd)
