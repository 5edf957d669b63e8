vicrep model block: trip point of the replica core
* the dummy bitline swept down with precharge on, which holds every other node of the
* core; SAE_RAW rising through half vdd marks the trip inverter's threshold
* rcore_probe is the core under test with DBL as its last port, written by the bench

.include benches/iadj.inc

vsup vsup 0 {vdd}
rsup vsup vdd 1
cdec vdd 0 100p

viadj1 iadj1 0 {iadj1}
viadj2 iadj2 0 {iadj2}
viadj3 iadj3 0 {iadj3}
viadj4 iadj4 0 {iadj4}

vdbl dbl 0 {vdd}
xcore 0 iadj1 iadj2 iadj3 iadj4 0 sae_raw vdd vdd 0 dbl rcore_probe

.save v(dbl) v(sae_raw)
.dc vdbl {vdd} 0 {-vdd/400}

.meas dc v_trip find v(dbl) when v(sae_raw)='vdd/2' rise=1
.meas dc v_trip_mv param='1e3*v_trip'
.end
