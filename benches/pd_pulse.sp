vicrep PD pulses from 0.2 to 5 ns, each followed by a wake and a read
* per pulse: its width at the PD pin, the lowest RDY level from PD rising to 20 ns
* after PD falls, PD falling to RDY rising, and the gated rail at RDY

.include benches/macro.inc
.include build/stimulus/pd_pulse.spice

* pulse 0
.meas tran pd_rise_0 when v(pd)='vdd/2' rise=1 td={t_sleep0 - 1n}
.meas tran pd_fall_0 when v(pd)='vdd/2' fall=1 td={t_sleep0 - 1n}
.meas tran pulse_ns_0 param='1e9*(pd_fall_0 - pd_rise_0)'
.meas tran rdy_min_0 min v(rdy) from={t_sleep0} to={t_wake0 + 20n}
.meas tran rdy_low_mv_0 param='1e3*rdy_min_0'
.meas tran rdy_rise_0 when v(rdy)='vdd/2' rise=1 td={t_sleep0}
.meas tran wake_ns_0 param='1e9*(rdy_rise_0 - pd_fall_0)'
.meas tran rail_at_rdy_0 find v(xdut.vvdd) when v(rdy)='vdd/2' rise=1 td={t_sleep0}
.meas tran pin_at_rdy_0 find v(vddm) when v(rdy)='vdd/2' rise=1 td={t_sleep0}
.meas tran rail_pct_0 param='100*rail_at_rdy_0/pin_at_rdy_0'

* pulse 1
.meas tran pd_rise_1 when v(pd)='vdd/2' rise=1 td={t_sleep1 - 1n}
.meas tran pd_fall_1 when v(pd)='vdd/2' fall=1 td={t_sleep1 - 1n}
.meas tran pulse_ns_1 param='1e9*(pd_fall_1 - pd_rise_1)'
.meas tran rdy_min_1 min v(rdy) from={t_sleep1} to={t_wake1 + 20n}
.meas tran rdy_low_mv_1 param='1e3*rdy_min_1'
.meas tran rdy_rise_1 when v(rdy)='vdd/2' rise=1 td={t_sleep1}
.meas tran wake_ns_1 param='1e9*(rdy_rise_1 - pd_fall_1)'
.meas tran rail_at_rdy_1 find v(xdut.vvdd) when v(rdy)='vdd/2' rise=1 td={t_sleep1}
.meas tran pin_at_rdy_1 find v(vddm) when v(rdy)='vdd/2' rise=1 td={t_sleep1}
.meas tran rail_pct_1 param='100*rail_at_rdy_1/pin_at_rdy_1'

* pulse 2
.meas tran pd_rise_2 when v(pd)='vdd/2' rise=1 td={t_sleep2 - 1n}
.meas tran pd_fall_2 when v(pd)='vdd/2' fall=1 td={t_sleep2 - 1n}
.meas tran pulse_ns_2 param='1e9*(pd_fall_2 - pd_rise_2)'
.meas tran rdy_min_2 min v(rdy) from={t_sleep2} to={t_wake2 + 20n}
.meas tran rdy_low_mv_2 param='1e3*rdy_min_2'
.meas tran rdy_rise_2 when v(rdy)='vdd/2' rise=1 td={t_sleep2}
.meas tran wake_ns_2 param='1e9*(rdy_rise_2 - pd_fall_2)'
.meas tran rail_at_rdy_2 find v(xdut.vvdd) when v(rdy)='vdd/2' rise=1 td={t_sleep2}
.meas tran pin_at_rdy_2 find v(vddm) when v(rdy)='vdd/2' rise=1 td={t_sleep2}
.meas tran rail_pct_2 param='100*rail_at_rdy_2/pin_at_rdy_2'

* pulse 3
.meas tran pd_rise_3 when v(pd)='vdd/2' rise=1 td={t_sleep3 - 1n}
.meas tran pd_fall_3 when v(pd)='vdd/2' fall=1 td={t_sleep3 - 1n}
.meas tran pulse_ns_3 param='1e9*(pd_fall_3 - pd_rise_3)'
.meas tran rdy_min_3 min v(rdy) from={t_sleep3} to={t_wake3 + 20n}
.meas tran rdy_low_mv_3 param='1e3*rdy_min_3'
.meas tran rdy_rise_3 when v(rdy)='vdd/2' rise=1 td={t_sleep3}
.meas tran wake_ns_3 param='1e9*(rdy_rise_3 - pd_fall_3)'
.meas tran rail_at_rdy_3 find v(xdut.vvdd) when v(rdy)='vdd/2' rise=1 td={t_sleep3}
.meas tran pin_at_rdy_3 find v(vddm) when v(rdy)='vdd/2' rise=1 td={t_sleep3}
.meas tran rail_pct_3 param='100*rail_at_rdy_3/pin_at_rdy_3'

* pulse 4
.meas tran pd_rise_4 when v(pd)='vdd/2' rise=1 td={t_sleep4 - 1n}
.meas tran pd_fall_4 when v(pd)='vdd/2' fall=1 td={t_sleep4 - 1n}
.meas tran pulse_ns_4 param='1e9*(pd_fall_4 - pd_rise_4)'
.meas tran rdy_min_4 min v(rdy) from={t_sleep4} to={t_wake4 + 20n}
.meas tran rdy_low_mv_4 param='1e3*rdy_min_4'
.meas tran rdy_rise_4 when v(rdy)='vdd/2' rise=1 td={t_sleep4}
.meas tran wake_ns_4 param='1e9*(rdy_rise_4 - pd_fall_4)'
.meas tran rail_at_rdy_4 find v(xdut.vvdd) when v(rdy)='vdd/2' rise=1 td={t_sleep4}
.meas tran pin_at_rdy_4 find v(vddm) when v(rdy)='vdd/2' rise=1 td={t_sleep4}
.meas tran rail_pct_4 param='100*rail_at_rdy_4/pin_at_rdy_4'

* slowest wake and lowest rail over the pulses
.meas tran wake_ns param='max(max(max(wake_ns_0, wake_ns_1), max(wake_ns_2, wake_ns_3)), wake_ns_4)'
.meas tran rail_pct param='min(min(min(rail_pct_0, rail_pct_1), min(rail_pct_2, rail_pct_3)), rail_pct_4)'

.tran 100p {tstop}
.end
