vicrep read access on a short pattern
* words 0, 5, 10 and 15 are written and read in that order with alternating
* data, so every Q bit changes in the last three reads

.include benches/macro.inc
.include build/stimulus/read.spice

* gated rail during the reads
.meas tran vvdd_min min v(xdut.vvdd) from={t_cycle4} to={tstop}
.meas tran vvdd_drop_pct param='100*(1 - vvdd_min/vdd)'

.tran 100p {tstop}
.end
