vicrep macro access and wake-up for the model check
* the macro wakes from power-up, two words of opposite data are written and read
* back, and every Q bit changes in the second read; its access is measured as in
* the read bench

.include benches/macro.inc
.include build/stimulus/model.spice

* PD falling to RDY rising at power-up
.meas tran wake_s trig v(pd) val='vdd/2' fall=1 targ v(rdy) val='vdd/2' rise=1
.meas tran wake_ns param='1e9*wake_s'

.tran 100p {tstop}
.end
