* wake-up from PD falling
.meas tran wake_s trig v(pd) val='vdd/2' fall=1 td={t_wake0 - 1e-9} targ v(rdy) val='vdd/2' rise=1 td={t_wake0 - 1e-9}
.meas tran wake_ns param='1e9*wake_s'
.meas tran rail_at_rdy find v(xdut.vvdd) when v(rdy)='vdd/2' rise=1 td={t_wake0 - 1e-9}
.meas tran pin_at_rdy find v(vddm) when v(rdy)='vdd/2' rise=1 td={t_wake0 - 1e-9}
.meas tran rail_pct param='100*rail_at_rdy/pin_at_rdy'
.meas tran rail_asleep find v(xdut.vvdd) at={t_wake0}
.meas tran rail_asleep_mv param='1e3*abs(rail_asleep)'
.meas tran wake_peak_a max i(vpin) from={t_wake0} to={t_wake0 + 20e-9}
.meas tran wake_peak_ma param='1e3*wake_peak_a'

* gated rail during the reads
.meas tran vvdd_min min v(xdut.vvdd) from={t_cycle5} to={tstop}
.meas tran vvdd_drop_pct param='100*(1 - vvdd_min/vdd)'
