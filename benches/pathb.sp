vicrep path B with the proposed and the stacked replica driver
* one read of row 0 through the split netlist, once with each driver, both cores in
* schematic with the same loads; path B is CLK to SAE, and each sample draws its own
* mismatch for both copies

.include spice/readpath.spice
.include benches/iadj.inc

vsup vsup 0 {vdd}
rsup vsup vdd 1
cdec vdd 0 100p

viadj1 iadj1 0 {iadj1}
viadj2 iadj2 0 {iadj2}
viadj3 iadj3 0 {iadj3}
viadj4 iadj4 0 {iadj4}

* inputs through kit buffers on the bench supply, one set per copy
vbench vbench 0 {vdd}
vclk_src clk_src 0 pwl(0 0 1n 0 1.1n {vdd})
vcen_src cen_src 0 0
vwen_src wen_src 0 {vdd}
va0_src a0_src 0 0
vdata_src data_src 0 0
xbuf_clk_p clk_src 0 0 vbench vbench clk_p sky130_fd_sc_hd__buf_2
xbuf_cen_p cen_src 0 0 vbench vbench cen_p sky130_fd_sc_hd__buf_2
xbuf_wen_p wen_src 0 0 vbench vbench wen_p sky130_fd_sc_hd__buf_2
xbuf_a0_p a0_src 0 0 vbench vbench a0_p sky130_fd_sc_hd__buf_2
xbuf_data_p data_src 0 0 vbench vbench data_p sky130_fd_sc_hd__buf_2
xbuf_clk_s clk_src 0 0 vbench vbench clk_s sky130_fd_sc_hd__buf_2
xbuf_cen_s cen_src 0 0 vbench vbench cen_s sky130_fd_sc_hd__buf_2
xbuf_wen_s wen_src 0 0 vbench vbench wen_s sky130_fd_sc_hd__buf_2
xbuf_a0_s a0_src 0 0 vbench vbench a0_s sky130_fd_sc_hd__buf_2
xbuf_data_s data_src 0 0 vbench vbench data_s sky130_fd_sc_hd__buf_2

* RDY high, ISO low
xprop clk_p cen_p wen_p a0_p vdd 0 data_p iadj1 iadj2 iadj3 iadj4 sae_p we_p wl_p out_p outb_p vdd 0 readpath_unstacked
xstack clk_s cen_s wen_s a0_s vdd 0 data_s iadj1 iadj2 iadj3 iadj4 sae_s we_s wl_s out_s outb_s vdd 0 readpath_stacked

* start idle with the cycle flop clear, the wordlines off, and the cell holding 0
.ic v(xprop.xfront.xctrl.x1.sc)={vdd} v(xprop.xfront.xctrl.stop)={vdd} v(xprop.xfront.xctrl.run)=0
.ic v(xprop.xfront.xcol.xcell0.q)=0 v(xprop.xfront.xcol.xcell0.qb)={vdd}
.ic v(xstack.xfront.xctrl.x1.sc)={vdd} v(xstack.xfront.xctrl.stop)={vdd} v(xstack.xfront.xctrl.run)=0
.ic v(xstack.xfront.xcol.xcell0.q)=0 v(xstack.xfront.xcol.xcell0.qb)={vdd}

.save v(clk_p) v(clk_s) v(sae_p) v(sae_s)
.tran 20p 4n

.meas tran t_clk_p when v(clk_p)='vdd/2' rise=1
.meas tran t_sae_p when v(sae_p)='vdd/2' rise=1
.meas tran t_clk_s when v(clk_s)='vdd/2' rise=1
.meas tran t_sae_s when v(sae_s)='vdd/2' rise=1
.meas tran proposed_ps param='1e12*(t_sae_p - t_clk_p)'
.meas tran stacked_ps param='1e12*(t_sae_s - t_clk_s)'
.end
