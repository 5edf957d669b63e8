vicrep retention current in power-down
* the whole array is written, held in power-down and read back; the current
* is averaged over the last 50 ns of power-down, once the clamp has settled

.include benches/macro.inc
.include build/stimulus/retention.spice

.meas tran idd_avg avg i(vpin) from={t_wake0 - 50e-9} to={t_wake0}
.meas tran idd_ua param='1e6*abs(idd_avg)'
.meas tran vvdd_asleep find v(xdut.vvdd) at={t_wake0}

.tran 100p {tstop}
.end
