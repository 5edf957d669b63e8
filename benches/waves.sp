vicrep waveforms for the datasheet
* the wake-up and the last read, whose cell holds 1 on column 0 so BLB falls and
* Q0 rises, are written to waves.txt for the datasheet's plots

.include benches/macro.inc
.include build/stimulus/waves.spice

.save v(clk) v(pd) v(rdy) v(q0) v(xdut.vvdd) v(xdut.sleep) v(xdut.pgood) v(xdut.iso)
.save v(xdut.wl1) v(xdut.wlsum) v(xdut.xrcore.dbl) v(xdut.sae_raw) v(xdut.sae)
.save v(xdut.xarray.x0.bl) v(xdut.xarray.x0.blb)

.meas tran wake_ns trig v(pd) val='vdd/2' fall=1 td={t_wake0 - 1e-9} targ v(rdy) val='vdd/2' rise=1 td={t_wake0 - 1e-9}

.tran 100p {tstop}

.control
run
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(clk) v(pd) v(rdy) v(q0) v(xdut.vvdd) v(xdut.sleep) v(xdut.pgood) v(xdut.iso) v(xdut.wl1) v(xdut.wlsum) v(xdut.xrcore.dbl) v(xdut.sae_raw) v(xdut.sae) v(xdut.xarray.x0.bl) v(xdut.xarray.x0.blb)
quit
.endc
.end
