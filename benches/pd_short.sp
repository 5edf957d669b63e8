vicrep read after a PD pulse shorter than the rail's collapse
* the gated rail is still high when PD falls, so the read after the wake starts
* from bitlines and sense nodes left by the pulse

.include benches/macro.inc
.include build/stimulus/pd_short.spice

.meas tran wake_s trig v(pd) val='vdd/2' fall=1 td={t_wake0 - 2e-9} targ v(rdy) val='vdd/2' rise=1 td={t_wake0 - 2e-9}
.meas tran wake_ns param='1e9*wake_s'

.tran 100p {tstop}
.end
