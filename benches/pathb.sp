vicrep path B with the proposed and the stacked replica driver
* one read of row 0; one front launches both replica rows, so its mismatch is common
* to the two paths, and each core fires an SAE stage of its own on equal loads

.include spice/pathb.spice
.include benches/iadj.inc
* step cap: halving it from 5 ps moved every figure by under 0.3 ps and 0.1 mV at ss_cold
.param tmax=5p

vsup vsup 0 {vdd}
rsup vsup vdd 1
cdec vdd 0 100p

viadj1 iadj1 0 {iadj1}
viadj2 iadj2 0 {iadj2}
viadj3 iadj3 0 {iadj3}
viadj4 iadj4 0 {iadj4}

* inputs through kit buffers on the bench supply
vbench vbench 0 {vdd}
* CLK rises at 0.3 ns: every cell here has a start state, so nothing settles in an
* idle start; an edge at 1 ns gave the same path B and split to five digits
* (nominal run at ss_cold)
vclk_src clk_src 0 pwl(0 0 0.3n 0 0.4n {vdd})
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
xdut clk cen wen a0 vdd 0 data iadj1 iadj2 iadj3 iadj4 sae sae_ref we wl out outb vdd 0 pathb_pair

* start idle with the cycle flop clear, the wordlines off, and the cell holding 0
.ic v(xdut.xfront.xctrl.x1.sc)={vdd} v(xdut.xfront.xctrl.stop)={vdd} v(xdut.xfront.xctrl.run)=0
.ic v(xdut.xfront.xcol.xcell0.q)=0
.ic v(xdut.xfront.xreg_wen.sc)=0
.include benches/front_cells.inc
* both cores' dummy cells hold 1, so that no leakage pulls the dummy bitline; one
* node a cell as in the front's include
.ic v(xdut.xcore.xcol.xcell0.q)={vdd} v(xdut.xcore.xcol.xcell1.q)={vdd} v(xdut.xcore.xcol.xcell2.q)={vdd} v(xdut.xcore.xcol.xcell3.q)={vdd}
.ic v(xdut.xcore.xcol.xcell4.q)={vdd} v(xdut.xcore.xcol.xcell5.q)={vdd} v(xdut.xcore.xcol.xcell6.q)={vdd} v(xdut.xcore.xcol.xcell7.q)={vdd}
.ic v(xdut.xcore.xcol.xcell8.q)={vdd} v(xdut.xcore.xcol.xcell9.q)={vdd} v(xdut.xcore.xcol.xcell10.q)={vdd} v(xdut.xcore.xcol.xcell11.q)={vdd}
.ic v(xdut.xcore.xcol.xcell12.q)={vdd} v(xdut.xcore.xcol.xcell13.q)={vdd} v(xdut.xcore.xcol.xcell14.q)={vdd} v(xdut.xcore.xcol.xcell15.q)={vdd}
.ic v(xdut.xcore_ref.xcol.xcell0.q)={vdd} v(xdut.xcore_ref.xcol.xcell1.q)={vdd} v(xdut.xcore_ref.xcol.xcell2.q)={vdd} v(xdut.xcore_ref.xcol.xcell3.q)={vdd}
.ic v(xdut.xcore_ref.xcol.xcell4.q)={vdd} v(xdut.xcore_ref.xcol.xcell5.q)={vdd} v(xdut.xcore_ref.xcol.xcell6.q)={vdd} v(xdut.xcore_ref.xcol.xcell7.q)={vdd}
.ic v(xdut.xcore_ref.xcol.xcell8.q)={vdd} v(xdut.xcore_ref.xcol.xcell9.q)={vdd} v(xdut.xcore_ref.xcol.xcell10.q)={vdd} v(xdut.xcore_ref.xcol.xcell11.q)={vdd}
.ic v(xdut.xcore_ref.xcol.xcell12.q)={vdd} v(xdut.xcore_ref.xcol.xcell13.q)={vdd} v(xdut.xcore_ref.xcol.xcell14.q)={vdd} v(xdut.xcore_ref.xcol.xcell15.q)={vdd}

* split of the selected column, positive as BL falls
bsplit split 0 v=v(xdut.xfront.xcol.blb)-v(xdut.xfront.xcol.bl)

.save v(clk) v(sae) v(sae_ref) v(split) v(wl) v(xdut.wlsum) v(xdut.wlsum_ref)
.save v(xdut.sae_raw) v(xdut.sae_raw_ref) v(xdut.xfront.busy) v(xdut.xfront.xctrl.wlen_lead)
* ends about 190 ps after either SAE at ss_cold (2.31 ns nominal, path-B sigma 10 ps)
.tran 20p 2.5n 0 {tmax}

.meas tran t_clk when v(clk)='vdd/2' rise=1
.meas tran t_sae when v(sae)='vdd/2' rise=1
.meas tran t_sae_ref when v(sae_ref)='vdd/2' rise=1
.meas tran proposed_ps param='1e12*(t_sae - t_clk)'
.meas tran stacked_ps param='1e12*(t_sae_ref - t_clk)'

* common segments from the CLK pin
.meas tran t_busy when v(xdut.xfront.busy)='vdd/2' rise=1
.meas tran t_tap when v(xdut.xfront.xctrl.wlen_lead)='vdd/2' rise=1
.meas tran clk_to_busy_ps param='1e12*(t_busy - t_clk)'
.meas tran busy_to_tap_ps param='1e12*(t_tap - t_busy)'

* each copy from the tap to its SAE
.meas tran t_wlsum when v(xdut.wlsum)='vdd/2' rise=1
.meas tran t_wlsum_ref when v(xdut.wlsum_ref)='vdd/2' rise=1
.meas tran t_trip when v(xdut.sae_raw)='vdd/2' rise=1
.meas tran t_trip_ref when v(xdut.sae_raw_ref)='vdd/2' rise=1
.meas tran proposed_tap_to_wlsum_ps param='1e12*(t_wlsum - t_tap)'
.meas tran stacked_tap_to_wlsum_ps param='1e12*(t_wlsum_ref - t_tap)'
.meas tran proposed_wlsum_to_trip_ps param='1e12*(t_trip - t_wlsum)'
.meas tran stacked_wlsum_to_trip_ps param='1e12*(t_trip_ref - t_wlsum_ref)'
.meas tran proposed_trip_to_sae_ps param='1e12*(t_sae - t_trip)'
.meas tran stacked_trip_to_sae_ps param='1e12*(t_sae_ref - t_trip_ref)'

* split of the one real column at each SAE
.meas tran split_at_sae find v(split) when v(sae)='vdd/2' rise=1
.meas tran split_at_sae_ref find v(split) when v(sae_ref)='vdd/2' rise=1
.meas tran proposed_split_mv param='1e3*split_at_sae'
.meas tran stacked_split_mv param='1e3*split_at_sae_ref'

* path A for reference
.meas tran t_wl when v(wl)='vdd/2' rise=1
.meas tran t_split when v(split)='0.1*vdd' rise=1
.meas tran path_a_ps param='1e12*(t_split - t_clk)'
.end
