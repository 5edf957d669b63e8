vicrep model block: cell read current and bitline capacitance
* two columns, their bitlines brought out and held by sources: column A with every
* wordline low gives the bitline's charge, column B reads cell 0, which holds 0.
* Its wordline rises slowly with BL held at vdd, and a lone cell with its wordline
* high gives the full current, so their ratio marks the wordline level at half the
* cell's current. Then BL falls by 20% of vdd, the range of the split
* column_probe is the column with BL and BLB as its last ports, written by the bench

vsup vsup 0 {vdd}
rsup vsup vdd 1
cdec vdd 0 100p

* precharge released through a kit buffer
vbench vbench 0 {vdd}
vpre_src pre_src 0 pwl(0 0 0.5n 0 0.6n {vdd})
xbuf_pre pre_src 0 0 vbench vbench pre_n sky130_fd_sc_hd__buf_2

* the wordline of cell 0 in column B, swept as the input of the current
.param t_wl=0.8n wl_ramp=2n t_ramp=3.2n ramp=2n
vwl wl 0 pwl(0 0 {t_wl} 0 {t_wl + wl_ramp} {vdd})

va bl_a 0 pwl(0 {vdd} {t_ramp} {vdd} {t_ramp + ramp} {0.8*vdd})
vb bl_b 0 pwl(0 {vdd} {t_ramp} {vdd} {t_ramp + ramp} {0.8*vdd})

xa 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pre_n 0 0 0 out_a outb_a vdd vdd 0 bl_a blb_a column_probe
xb wl 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pre_n 0 0 0 out_b outb_b vdd vdd 0 bl_b blb_b column_probe
.ic v(xa.xcell0.q)=0 v(xa.xcell0.qb)={vdd} v(xb.xcell0.q)=0 v(xb.xcell0.qb)={vdd}

vc bl_c 0 {vdd}
xc bl_c vdd vdd vdd 0 bitcell
.ic v(xc.q)=0 v(xc.qb)={vdd}

* cell current, and running integrals from the start of the ramp: column A's
* charge, and the time integral of one over the cell current
bcell cell 0 v='abs(i(vb) - i(va))'
bratio ratio 0 v='abs(i(vb) - i(va))/max(abs(i(vc)), 1e-9)'
bcharge 0 charge i='time > t_ramp ? i(va) : 0'
ccharge charge 0 1
rcharge charge 0 1e15
binverse 0 inverse i='time > t_ramp ? 1/max(abs(i(vb) - i(va)), 1e-9) : 0'
cinverse inverse 0 1
rinverse inverse 0 1e15

.save v(wl) v(ratio) v(charge) v(inverse) v(bl_a)
.tran 20p {t_ramp + ramp + 0.2n}

.meas tran v_wl_half find v(wl) when v(ratio)=0.5 rise=1
.meas tran q_bl find v(charge) at={t_ramp + ramp}
.meas tran inverse_end find v(inverse) at={t_ramp + ramp}
.meas tran c_bl_ff param='1e15*abs(q_bl)/(0.2*vdd)'
.meas tran i_cell_ua param='1e6*ramp/inverse_end'
.meas tran v_wl_half_mv param='1e3*v_wl_half'
.end
