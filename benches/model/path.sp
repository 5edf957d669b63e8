vicrep model block: gate segments of path A and path B and the read-out
* one read of row 0 through the split netlist (registers, control, decoder rows with
* their loads, replica core, one column and the SAE stage with its 16 sense amplifiers),
* with an output latch and its Q load on the column. Cell 0 holds {cell}: for 0, BL
* and OUT fall and Q falls, for 1, BLB and OUTB fall and Q rises. v_trip is the core's
* trip point, v_gate_half the driver gate's level at half the driver's current and
* v_wl_half the wordline's level at half the cell's current, from their blocks.
* driver_gate follows the gate of the driver's base branch, probed by the bench in
* the core under test

.include spice/readpath.spice
.include benches/iadj.inc

vsup vsup 0 {vdd}
rsup vsup vdd 1
cdec vdd 0 100p

viadj1 iadj1 0 {iadj1}
viadj2 iadj2 0 {iadj2}
viadj3 iadj3 0 {iadj3}
viadj4 iadj4 0 {iadj4}

* inputs through kit buffers on the bench supply
vbench vbench 0 {vdd}
vclk_src clk_src 0 pwl(0 0 1n 0 1.1n {vdd})
vcen_src cen_src 0 0
vwen_src wen_src 0 {vdd}
va0_src a0_src 0 0
vdata_src data_src 0 0
xbuf_clk clk_src 0 0 vbench vbench clk sky130_fd_sc_hd__buf_2
xbuf_cen cen_src 0 0 vbench vbench cen sky130_fd_sc_hd__buf_2
xbuf_wen wen_src 0 0 vbench vbench wen sky130_fd_sc_hd__buf_2
xbuf_a0 a0_src 0 0 vbench vbench a0 sky130_fd_sc_hd__buf_2
xbuf_data data_src 0 0 vbench vbench data sky130_fd_sc_hd__buf_2

* RDY high, ISO low
xdut clk cen wen a0 vdd 0 data iadj1 iadj2 iadj3 iadj4 sae we wl out outb vdd 0 readpath
xdout out outb 0 q vdd 0 dout
xload q 0 0 vbench vbench qload sky130_fd_sc_hd__buf_2
cload q 0 10f

* start idle with the cycle flop clear, the wordlines off, cell 0 holding {cell} and
* Q holding the other level
.ic v(xdut.xfront.xctrl.x1.sc)={vdd} v(xdut.xfront.xctrl.stop)={vdd} v(xdut.xfront.xctrl.run)=0
.ic v(xdut.xfront.xcol.xcell0.q)={cell*vdd} v(xdut.xfront.xcol.xcell0.qb)={(1 - cell)*vdd}
.ic v(q)={(1 - cell)*vdd} v(xdout.qk)={cell*vdd}

* the sense output that falls
bsense sense 0 v='cell > 0.5 ? v(outb) : v(out)'

.save v(clk) v(xdut.xfront.busy) v(xdut.wlsum) v(driver_gate) v(xdut.xcore.dbl) v(xdut.sae_raw) v(sae)
+ v(wl) v(sense) v(q)
.tran 20p 4n

.meas tran t_clk when v(clk)='vdd/2' rise=1
.meas tran t_busy when v(xdut.xfront.busy)='vdd/2' rise=1
.meas tran t_wlsum when v(xdut.wlsum)='vdd/2' rise=1
.meas tran t_gate when v(driver_gate)=v_gate_half rise=1
.meas tran t_dbl when v(xdut.xcore.dbl)=v_trip fall=1
.meas tran t_sae_raw when v(xdut.sae_raw)='vdd/2' rise=1
.meas tran t_sae when v(sae)='vdd/2' rise=1
.meas tran t_wl when v(wl)=v_wl_half rise=1
.meas tran t_sense when v(sense)='vdd/2' fall=1
.meas tran t_q when v(q)='vdd/2' cross=1

.meas tran clk_to_busy_ps param='1e12*(t_busy - t_clk)'
.meas tran lead_ps param='1e12*(t_wlsum - t_busy)'
.meas tran driver_ps param='1e12*(t_gate - t_wlsum)'
.meas tran trip_ps param='1e12*(t_sae_raw - t_dbl)'
.meas tran sae_stage_ps param='1e12*(t_sae - t_sae_raw)'
.meas tran wordline_ps param='1e12*(t_wl - t_busy)'
.meas tran sense_ps param='1e12*(t_sense - t_sae)'
.meas tran dout_ps param='1e12*(t_q - t_sense)'
.end
