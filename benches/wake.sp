vicrep wake-up from the clamped rail
* two words are written, the macro sleeps until the clamp has collapsed the
* gated rail, and the first read after RDY must return its word

.include benches/macro.inc
.include build/stimulus/wake.spice

.meas tran wake_s trig v(pd) val='vdd/2' fall=1 td={t_wake0 - 1e-9} targ v(rdy) val='vdd/2' rise=1 td={t_wake0 - 1e-9}
.meas tran wake_ns param='1e9*wake_s'
.meas tran rail_at_rdy find v(xdut.vvdd) when v(rdy)='vdd/2' rise=1 td={t_wake0 - 1e-9}
.meas tran pin_at_rdy find v(vddm) when v(rdy)='vdd/2' rise=1 td={t_wake0 - 1e-9}
.meas tran rail_pct param='100*rail_at_rdy/pin_at_rdy'
.meas tran rail_asleep find v(xdut.vvdd) at={t_wake0}
.meas tran wake_peak_a max i(vpin) from={t_wake0} to={t_wake0 + 20e-9}
.meas tran wake_peak_ma param='1e3*wake_peak_a'

.tran 100p {tstop}
.end
