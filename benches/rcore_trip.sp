vicrep replica core trip delay
* the drawn core alone: precharge released, then WLSUM rises and the dummy bitline
* discharges until the trip inverter raises SAE_RAW

.include benches/iadj.inc

vsup vsup 0 {vdd}
rsup vsup vdd 1
cdec vdd 0 100p

* the gated rail as the header leaves it during a read
rrail vdd vvdd 2
crail vvdd 0 2p

viadj1 iadj1 0 {iadj1}
viadj2 iadj2 0 {iadj2}
viadj3 iadj3 0 {iadj3}
viadj4 iadj4 0 {iadj4}

* inputs through kit buffers on the bench supply
vbench vbench 0 {vdd}
vpre_src pre_src 0 pwl(0 0 1n 0 1.1n {vdd})
vwl_src wl_src 0 pwl(0 0 1.5n 0 1.6n {vdd})
xbuf_pre pre_src 0 0 vbench vbench pre_n sky130_fd_sc_hd__buf_2
xbuf_wl wl_src 0 0 vbench vbench wlsum sky130_fd_sc_hd__buf_2

xdut wlsum iadj1 iadj2 iadj3 iadj4 pre_n sae_raw vvdd vdd 0 rcore

* SAE_RAW into the cycle flop reset and the SAE stage of the control block
csae sae_raw 0 10f

.save v(wlsum) v(sae_raw) v(pre_n)
.tran 10p 4n

.meas tran t_wlsum when v(wlsum)='vdd/2' rise=1
.meas tran t_trip when v(sae_raw)='vdd/2' rise=1
.meas tran trip_ps param='1e12*(t_trip - t_wlsum)'
.end
