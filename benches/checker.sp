vicrep checkerboard and inverse checkerboard
* every word written and read back twice, at a 10 ns period with no idle time

.include benches/macro.inc
.include build/stimulus/checker.spice

.tran 100p {tstop}
.end
