vicrep power at 50 MHz split by block
* the power deck on a copy of the macro top whose blocks each draw through their
* own 0 V sense source, averaged over the same four cycles

.include build/blocks/vicrep.spice
.include benches/iadj.inc

vsup vsup 0 {vdd}
rsup vsup vdec 1
cdec vdec 0 100p
vpin vdec vddm 0

viadj1 iadj1 0 {iadj1}
viadj2 iadj2 0 {iadj2}
viadj3 iadj3 0 {iadj3}
viadj4 iadj4 0 {iadj4}

xdut clk cen wen a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 q0 q1 q2 q3 q4 q5
+ q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 pd rdy iadj1 iadj2 iadj3 iadj4 vddm 0 vicrep

.include build/stimulus/power.spice
.include build/blocks/measures.spice

.save i(vpin) v(vddm)
.meas tran power_w avg par('v(vddm)*i(vpin)') from={t_cycle2} to={t_cycle5 + 20e-9}
.meas tran power_uw param='1e6*power_w'

.tran 100p {tstop}
.end
