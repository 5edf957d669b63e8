vicrep model block: dummy bitline capacitance, driver current and driver gate level
* three replica cores, their dummy bitlines brought out. Core C holds WLSUM high and
* DBL at vdd, which gives the driver's full current. In core B, WLSUM rises slowly
* with DBL held at vdd, so the ratio of its current to core C's marks the driver gate's
* level at half the current. Then the dummy bitlines of cores A and B fall by one ramp
* from vdd through the trip point v_trip: core A with WLSUM low gives the dummy
* bitline's charge, and core B adds the driver current, read as the difference of
* the two ramps. rcore_probe is the core under test with DBL as its last port, and
* driver_gate follows core B's base-branch gate, both written by the bench

.include benches/iadj.inc

vsup vsup 0 {vdd}
rsup vsup vdd 1
cdec vdd 0 100p

viadj1 iadj1 0 {iadj1}
viadj2 iadj2 0 {iadj2}
viadj3 iadj3 0 {iadj3}
viadj4 iadj4 0 {iadj4}

* precharge released through a kit buffer
vbench vbench 0 {vdd}
vpre_src pre_src 0 pwl(0 0 0.5n 0 0.6n {vdd})
xbuf_pre pre_src 0 0 vbench vbench pre_n sky130_fd_sc_hd__buf_2

* WLSUM of core B, swept as the input of the current
.param t_wl=0.8n wl_ramp=2n t_ramp=3.2n ramp=4n
vwl wlsum 0 pwl(0 0 {t_wl} 0 {t_wl + wl_ramp} {vdd})

* dummy bitlines ramp from vdd to 20% of vdd
va dbl_a 0 pwl(0 {vdd} {t_ramp} {vdd} {t_ramp + ramp} {0.2*vdd})
vb dbl_b 0 pwl(0 {vdd} {t_ramp} {vdd} {t_ramp + ramp} {0.2*vdd})
vc dbl_c 0 {vdd}

xa 0 iadj1 iadj2 iadj3 iadj4 pre_n sae_raw_a vdd vdd 0 dbl_a rcore_probe
xb wlsum iadj1 iadj2 iadj3 iadj4 pre_n sae_raw_b vdd vdd 0 dbl_b rcore_probe
xc vdd iadj1 iadj2 iadj3 iadj4 pre_n sae_raw_c vdd vdd 0 dbl_c rcore_probe
* SAE_RAW into the cycle flop reset and the SAE stage of the control block
csae_a sae_raw_a 0 10f
csae_b sae_raw_b 0 10f
csae_c sae_raw_c 0 10f

* driver current as a share of the full current, and running integrals from the start
* of the ramp: core A's charge, and the time integral of one over the driver current
bratio ratio 0 v='abs(i(vb) - i(va))/max(abs(i(vc)), 1e-9)'
bcharge 0 charge i='time > t_ramp ? i(va) : 0'
ccharge charge 0 1
rcharge charge 0 1e15
binverse 0 inverse i='time > t_ramp ? 1/max(abs(i(vb) - i(va)), 1e-9) : 0'
cinverse inverse 0 1
rinverse inverse 0 1e15

.save v(driver_gate) v(ratio) v(dbl_a) v(charge) v(inverse)
.tran 20p {t_ramp + ramp}

.meas tran v_gate_half find v(driver_gate) when v(ratio)=0.5 rise=1
.meas tran q_dbl find v(charge) when v(dbl_a)=v_trip fall=1
.meas tran inverse_trip find v(inverse) when v(dbl_a)=v_trip fall=1
.meas tran c_dbl_ff param='1e15*abs(q_dbl)/(vdd - v_trip)'
* mean current over the swing that sets the discharge time, (vdd - v_trip) / integral of dV/I
.meas tran i_dbd_ua param='1e6*(vdd - v_trip)*ramp/(0.8*vdd*inverse_trip)'
.meas tran v_gate_half_mv param='1e3*v_gate_half'
.end
