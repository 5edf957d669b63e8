vicrep checkerboard and inverse checkerboard
* every word written and read back twice, at a 5 ns period with no idle time, which
* holds the read strobe at 4.5 ns against an access of about 1.5 ns at tt

.include benches/macro.inc
.include build/stimulus/checker.spice

.tran 100p {tstop}
.end
