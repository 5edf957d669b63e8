vicrep bitline split at sense enable
* one read of row 0 from CLK through the registers, control, decoder, replica core and
* one column; the cell holds a 0, so BL falls

.include spice/readpath.spice
.include benches/iadj.inc
* step cap: halving it from 5 ps moved the split by 0.05 mV at ss_cold, and a run
* saving ten more nodes gave the same split to 0.01 mV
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
* CLK waits 1 ns: the drawn core's dummy cells start at the metastable point and
* resolve in the first nanoseconds at hot corners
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

* start idle with the cycle flop clear, the wordlines off, and the cell holding 0
.ic v(xdut.xfront.xctrl.x1.sc)={vdd} v(xdut.xfront.xctrl.stop)={vdd} v(xdut.xfront.xctrl.run)=0
.ic v(xdut.xfront.xcol.xcell0.q)=0
* the previous cycle was a read, WEN_Q high
.ic v(xdut.xfront.xreg_wen.sc)=0
.include benches/front_cells.inc
* the drawn core's dummy cells keep the operating point's states: their wordlines
* are grounded, so their state reaches the dummy bitline only through leakage

* split of the selected column, positive as BL falls
bsplit split 0 v=v(xdut.xfront.xcol.blb)-v(xdut.xfront.xcol.bl)

.save v(clk) v(sae) v(split) v(wl) v(xdut.wlsum) v(xdut.sae_raw) v(xdut.xfront.busy) v(xdut.xfront.xctrl.wlen_lead)
.save v(xdut.xcore.xdbd_g1_0) v(xdut.xcore.xdbd_g2_0) v(xdut.xcore.dbl) v(xdut.xcore.xdbd_trip) v(xdut.xcore.xdbd_tripb)
.save v(xdut.xfront.xctrl.saeb) v(xdut.xfront.wloff) v(xdut.xfront.wloff_replica)
.save v(xdut.xfront.xctrl.lead1) v(xdut.xfront.xctrl.lead2) v(xdut.xfront.xctrl.lead5) v(xdut.xfront.xctrl.lead6)
.save v(xdut.xfront.xctrl.dly7) v(xdut.xfront.xctrl.wlen)
* ends 300 ps after SAE with the weakest code at ss_cold (3.00 ns, trim bench)
.tran 20p 3.3n 0 {tmax}

.meas tran split_v find v(split) when v(sae)='vdd/2' rise=1
.meas tran split_mv param='1e3*abs(split_v)'
.meas tran t_clk when v(clk)='vdd/2' rise=1
.meas tran t_split when v(split)='0.1*vdd' rise=1
.meas tran t_sae when v(sae)='vdd/2' rise=1
.meas tran path_a_ps param='1e12*(t_split - t_clk)'
.meas tran path_b_ps param='1e12*(t_sae - t_clk)'
* the race: path B's lead over path A, whose mean less three sigma is the race margin
.meas tran b_minus_a_ps param='path_b_ps - path_a_ps'

* segments of both paths from the CLK pin
.meas tran t_busy when v(xdut.xfront.busy)='vdd/2' rise=1
.meas tran t_tap when v(xdut.xfront.xctrl.wlen_lead)='vdd/2' rise=1
.meas tran t_wlsum when v(xdut.wlsum)='vdd/2' rise=1
.meas tran t_wl when v(wl)='vdd/2' rise=1
.meas tran t_trip when v(xdut.sae_raw)='vdd/2' rise=1
.meas tran clk_to_busy_ps param='1e12*(t_busy - t_clk)'
.meas tran busy_to_tap_ps param='1e12*(t_tap - t_busy)'
.meas tran tap_to_wlsum_ps param='1e12*(t_wlsum - t_tap)'
.meas tran tap_to_wl_ps param='1e12*(t_wl - t_tap)'
.meas tran wl_to_split_ps param='1e12*(t_split - t_wl)'
.meas tran wlsum_to_trip_ps param='1e12*(t_trip - t_wlsum)'
.meas tran trip_to_sae_ps param='1e12*(t_sae - t_trip)'

* each stage of path B after the tap beside its copy in the lead of path A; the
* dummy bitline to its trip pairs with the cell, the replica row with the real row
.meas tran t_g1 when v(xdut.xcore.xdbd_g1_0)='vdd/2' fall=1
.meas tran t_g2 when v(xdut.xcore.xdbd_g2_0)='vdd/2' rise=1
.meas tran t_dbl when v(xdut.xcore.dbl)='vdd/2' fall=1
.meas tran t_trip_inv when v(xdut.xcore.xdbd_trip)='vdd/2' rise=1
.meas tran t_tripb when v(xdut.xcore.xdbd_tripb)='vdd/2' fall=1
.meas tran t_saeb when v(xdut.xfront.xctrl.saeb)='vdd/2' fall=1
.meas tran t_g1_copy when v(xdut.xfront.xctrl.lead1)='vdd/2' fall=1
.meas tran t_g2_copy when v(xdut.xfront.xctrl.lead2)='vdd/2' rise=1
.meas tran t_tripb_copy when v(xdut.xfront.xctrl.lead5)='vdd/2' fall=1
.meas tran t_sae_raw_copy when v(xdut.xfront.xctrl.lead6)='vdd/2' rise=1
.meas tran t_saeb_copy when v(xdut.xfront.xctrl.dly7)='vdd/2' fall=1
.meas tran t_sae_copy when v(xdut.xfront.xctrl.wlen)='vdd/2' rise=1
.meas tran t_wloff when v(xdut.xfront.wloff)='vdd/2' fall=1
.meas tran t_wloff_replica when v(xdut.xfront.wloff_replica)='vdd/2' fall=1
.meas tran g1_ps param='1e12*(t_g1 - t_wlsum)'
.meas tran g1_copy_ps param='1e12*(t_g1_copy - t_tap)'
.meas tran g2_ps param='1e12*(t_g2 - t_g1)'
.meas tran g2_copy_ps param='1e12*(t_g2_copy - t_g1_copy)'
.meas tran dbl_ps param='1e12*(t_dbl - t_g2)'
.meas tran trip_inv_ps param='1e12*(t_trip_inv - t_dbl)'
.meas tran tripb_ps param='1e12*(t_tripb - t_trip_inv)'
.meas tran tripb_copy_ps param='1e12*(t_tripb_copy - t_g2_copy)'
.meas tran sae_raw_ps param='1e12*(t_trip - t_tripb)'
.meas tran sae_raw_copy_ps param='1e12*(t_sae_raw_copy - t_tripb_copy)'
.meas tran saeb_ps param='1e12*(t_saeb - t_trip)'
.meas tran saeb_copy_ps param='1e12*(t_saeb_copy - t_sae_raw_copy)'
.meas tran sae_ps param='1e12*(t_sae - t_saeb)'
.meas tran sae_copy_ps param='1e12*(t_sae_copy - t_saeb_copy)'
.meas tran wloff_ps param='1e12*(t_wloff - t_sae_copy)'
.meas tran wloff_replica_ps param='1e12*(t_wloff_replica - t_tap)'
.meas tran row_ps param='1e12*(t_wl - t_wloff)'
.meas tran row_replica_ps param='1e12*(t_wlsum - t_wloff_replica)'
.meas tran tap_to_sae_ps param='1e12*(t_sae - t_tap)'
.end
