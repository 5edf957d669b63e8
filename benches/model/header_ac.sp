vicrep model block: capacitance of the header on the gated rail
* five headers, each with its rail biased at the middle of one step of the rail's rise
* (0.1, 0.3, 0.5, 0.7 and 0.875 of vdd) through a 1 mOhm sense resistor. The imaginary
* part of the current at 10 MHz is the capacitance, apart from the clamp's channel.
* SLEEP is high: the rail rises mostly on the weak stage while the main stage's gate
* is still high, and an awake main stage would add its Miller gain to the figure

vsup vsup 0 {vdd}
rsup vsup vdd 1
cdec vdd 0 100p

.param sense=1m omega=6.283185e7
vb1 s1 0 dc {0.1*vdd} ac 1
vb2 s2 0 dc {0.3*vdd} ac 1
vb3 s3 0 dc {0.5*vdd} ac 1
vb4 s4 0 dc {0.7*vdd} ac 1
vb5 s5 0 dc {0.875*vdd} ac 1
rs1 s1 r1 {sense}
rs2 s2 r2 {sense}
rs3 s3 r3 {sense}
rs4 s4 r4 {sense}
rs5 s5 r5 {sense}
xheader1 vdd r1 vdd 0 header
xheader2 vdd r2 vdd 0 header
xheader3 vdd r3 vdd 0 header
xheader4 vdd r4 vdd 0 header
xheader5 vdd r5 vdd 0 header

.save v(r1) v(r2) v(r3) v(r4) v(r5)
.ac lin 3 9meg 11meg

* ngspice warns that it can't parse 'vi' as it lists the vectors to save; the
* measures read the imaginary part all the same
.meas ac v1 find vi(r1) at=10meg
.meas ac v2 find vi(r2) at=10meg
.meas ac v3 find vi(r3) at=10meg
.meas ac v4 find vi(r4) at=10meg
.meas ac v5 find vi(r5) at=10meg
* charge from 0 to 95% of vdd, steps of 0.2 vdd and a last one of 0.15 vdd, in fC
.meas ac q_header_fc param='-1e15*vdd*(0.2*(v1 + v2 + v3 + v4) + 0.15*v5)/(sense*omega)'
.end
