vicrep power at 50 MHz, writes and reads alternating
* the average over four whole cycles after two cycles of settling

.include benches/macro.inc
.include build/stimulus/power.spice

.meas tran power_w avg par('v(vddm)*i(vpin)') from={t_cycle2} to={t_cycle5 + 20e-9}
.meas tran power_uw param='1e6*power_w'

.tran 100p {tstop}
.end
