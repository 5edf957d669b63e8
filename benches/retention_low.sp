vicrep retention current in power-down with the input pins low
* the retention bench with every input pin but PD low in power-down, a record
* kept outside CI

.include benches/macro.inc
.include build/stimulus/retention_low.spice

.save i(viadj1) i(viadj2) i(viadj3) i(viadj4)
.meas tran ivdd avg i(vpin) from={t_quiet0} to={t_wake0}
.meas tran iadj1 avg i(viadj1) from={t_quiet0} to={t_wake0}
.meas tran iadj2 avg i(viadj2) from={t_quiet0} to={t_wake0}
.meas tran iadj3 avg i(viadj3) from={t_quiet0} to={t_wake0}
.meas tran iadj4 avg i(viadj4) from={t_quiet0} to={t_wake0}
.meas tran vdd_ua param='1e6*abs(ivdd)'
.meas tran iadj_ua param='1e6*(abs(iadj1) + abs(iadj2) + abs(iadj3) + abs(iadj4))'
.meas tran idd_ua param='vdd_ua + pins_ua + iadj_ua'
.meas tran rail_asleep find v(xdut.vvdd) at={t_wake0}
.meas tran rail_asleep_mv param='1e3*abs(rail_asleep)'

.tran 100p {tstop}
.end
