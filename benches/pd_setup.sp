vicrep power-down at its setup after a write, wake-up and read-back
* PD rises at the datasheet setup after the CLK edge of a write that flips every
* cell of its word; the word is read back after the wake

.include benches/macro.inc
.include build/stimulus/pd_setup.spice

* the write before PD, its CLK edge being cycle 2
.save v(xdut.busy) v(xdut.we)
.meas tran clk_rise when v(clk)='vdd/2' rise=1 td={t_cycle2 - 1n}
.meas tran busy_fall when v(xdut.busy)='vdd/2' fall=1 td={t_cycle2 - 1n}
.meas tran we_fall when v(xdut.we)='vdd/2' fall=1 td={t_cycle2 - 1n}
.meas tran pd_rise when v(pd)='vdd/2' rise=1 td={t_sleep0 - 1n}
.meas tran pd_setup_ns param='1e9*(pd_rise - clk_rise)'
.meas tran write_busy_ns param='1e9*(busy_fall - clk_rise)'
.meas tran busy_to_pd_ps param='1e12*(pd_rise - busy_fall)'
.meas tran write_end_ns param='1e9*(max(busy_fall, we_fall) - clk_rise)'
.meas tran end_to_pd_ps param='1e12*(pd_rise - max(busy_fall, we_fall))'

* wake-up from PD falling
.meas tran wake_s trig v(pd) val='vdd/2' fall=1 td={t_wake0 - 1e-9} targ v(rdy) val='vdd/2' rise=1 td={t_wake0 - 1e-9}
.meas tran wake_ns param='1e9*wake_s'

.tran 100p {tstop}
.end
