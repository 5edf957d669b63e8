vicrep power-up with PD high, then a wake, a write and the first read
* VDD and the bench supply ramp from 0 in ramp_ns with PD high, and PD falls
* hold_ns after the supply source has reached {vdd}; each row sets both. RDY
* launches a write of one word, which is read back at the next edge
* a sample whose RDY never rises gets the run's length after PD falls as its
* wake_ns and 0 as its woke, so a lock-up fails a wake row rather than the run

.include build/stimulus/powerup.spice
.param t_up = {t_release - hold_ns*1n}
vsup vsup 0 pwl(0 0 {t_release - (hold_ns + ramp_ns)*1n} 0 {t_release - hold_ns*1n} {vdd})
.include benches/macro_pin.inc

* RDY, or a ramp to VDD just before the run ends
brdy_or_end rdy_or_end 0 v = max(v(rdy), {vdd}*min(1, max(0, (time - {tstop - 1n})/1e-10)))

* in-flight latch while PD is high, with a fall forced as the supply comes up
* and as PD falls, so that its last fall is when the latch last cleared, or
* PD falling where the latch was still set
bin_flight in_flight_probe 0 v = (time < {t_release}) ? max(v(xdut.xseq.in_flight), {vdd}*min(1, max(0, ({t_up} + 1e-10 - time)/1e-10))) : 0

.save v(rdy_or_end) v(in_flight_probe) v(xdut.iso_fb) v(xdut.xseq.in_flight)

* supply at the pin
.meas tran pin_up when v(vddm)='0.95*vdd' rise=1
.meas tran pin_hold_ns param='1e9*(t_release - pin_up)'

* sequencer state while PD is high
.meas tran iso_fb_at_release find v(xdut.iso_fb) at={t_release}
.meas tran iso_fb_mv param='1e3*iso_fb_at_release'
.meas tran in_flight_at_release find v(xdut.xseq.in_flight) at={t_release}
.meas tran in_flight_pct param='100*abs(in_flight_at_release)/vdd'
.meas tran in_flight_peak max v(xdut.xseq.in_flight) from=0 to={t_release}
.meas tran in_flight_peak_pct param='100*in_flight_peak/vdd'
.meas tran in_flight_fall when v(in_flight_probe)='0.1*vdd' fall=last
.meas tran in_flight_clear_ns param='1e9*(in_flight_fall - t_up)'

* wake-up from PD falling
.meas tran pd_fall when v(pd)='vdd/2' fall=1 td={t_release - 1n}
.meas tran rdy_rise when v(rdy_or_end)='vdd/2' rise=1 td={t_release}
.meas tran wake_ns param='1e9*(rdy_rise - pd_fall)'
.meas tran rdy_peak max v(rdy) from={t_release} to={tstop}
.meas tran woke param='rdy_peak > vdd/2'
.meas tran rail_at_rdy find v(xdut.vvdd) when v(rdy_or_end)='vdd/2' rise=1 td={t_release}
.meas tran pin_at_rdy find v(vddm) when v(rdy_or_end)='vdd/2' rise=1 td={t_release}
.meas tran rail_pct param='100*rail_at_rdy/pin_at_rdy'

.tran 100p {tstop}
.end
