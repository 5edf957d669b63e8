vicrep model block: wake-up stages around the gated rail
* PD falls at 1 ns: the sequencer drops SLEEP into the header, whose rail is held
* collapsed, so the header's two stages turn on and their currents are sensed. At 3 ns
* the detector's input steps to vdd: the filter's rise gives its time constant and its
* crossing of the Schmitt threshold v_schmitt starts the detector's delay. PGOOD
* then releases ISO into its loads (control, 17 row clamps, 16 output latches), and
* RDY rises once ISO_FB, through the control block, shows ISO low. RDY drives the
* control block and the bench's RDY to CLK delay cell as in the macro benches

.include spice/decoder.spice
.include build/sequencer/sequencer.spice

vsup vsup 0 {vdd}
rsup vsup vdd 1
cdec vdd 0 100p

* the periphery's rail: collapsed in power-down, as in the macro, so that ISO_FB from
* the control block starts low and clears the sequencer's in-flight latch, and awake
* by 2.5 ns, before PGOOD rises. Held at VDD from the start, it left that latch to the
* operating point, which at fs_cold once set it and kept ISO high
vvvdd vvdd 0 pwl(0 0 1.5n 0 2.5n {vdd})

vbench vbench 0 {vdd}
vpd_src pd_src 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
xbuf_pd pd_src 0 0 vbench vbench pd sky130_fd_sc_hd__buf_2

xseq pd pgood iso_fb sleep iso rdy vdd 0 sequencer

* header with its rail held collapsed
vrail rail 0 0
xheader vdd rail sleep 0 header

* detector on a stepped input
vin in 0 pwl(0 0 3n 0 3.1n {vdd})
xpgood in pd pgood vdd 0 pgood

* ISO and RDY loads
xclkbuf 0 clkl vvdd 0 clkbuf
xctrl clkl vdd 0 rdy iso 0 wlcopy pre_n wloff wloff_replica we sae busy iso_fb vvdd 0 ctrl
xdec 0 0 0 0 wloff wloff_replica iso wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14
+ wl15 wlsum wlcopy vvdd 0 decoder
xdout0 vvdd vvdd iso q0 vdd 0 dout
xdout1 vvdd vvdd iso q1 vdd 0 dout
xdout2 vvdd vvdd iso q2 vdd 0 dout
xdout3 vvdd vvdd iso q3 vdd 0 dout
xdout4 vvdd vvdd iso q4 vdd 0 dout
xdout5 vvdd vvdd iso q5 vdd 0 dout
xdout6 vvdd vvdd iso q6 vdd 0 dout
xdout7 vvdd vvdd iso q7 vdd 0 dout
xdout8 vvdd vvdd iso q8 vdd 0 dout
xdout9 vvdd vvdd iso q9 vdd 0 dout
xdout10 vvdd vvdd iso q10 vdd 0 dout
xdout11 vvdd vvdd iso q11 vdd 0 dout
xdout12 vvdd vvdd iso q12 vdd 0 dout
xdout13 vvdd vvdd iso q13 vdd 0 dout
xdout14 vvdd vvdd iso q14 vdd 0 dout
xdout15 vvdd vvdd iso q15 vdd 0 dout
xrdy_delay rdy 0 0 vbench vbench rdy_setup sky130_fd_sc_hd__dlygate4sd1_1

.save v(pd) v(sleep) v(xheader.weak_g) v(xheader.main_g) i(vrail) v(in) v(xpgood.filt) v(pgood) v(rdy)
.tran 20p 8n

.meas tran t_pd when v(pd)='vdd/2' fall=1
.meas tran t_sleep when v(sleep)='vdd/2' fall=1
.meas tran t_weak when v(xheader.weak_g)='vdd/2' fall=1
.meas tran t_main when v(xheader.main_g)='vdd/2' fall=1
.meas tran i_weak find i(vrail) when v(xheader.main_g)='0.9*vdd' fall=1
.meas tran i_both find i(vrail) at=7.9n
.meas tran t_in when v(in)='vdd/2' rise=1
.meas tran t_tau when v(xpgood.filt)='0.6321*vdd' rise=1
.meas tran t_threshold when v(xpgood.filt)=v_schmitt rise=1
.meas tran t_pgood when v(pgood)='vdd/2' rise=1
.meas tran t_rdy when v(rdy)='vdd/2' rise=1

.meas tran t_sleep_ps param='1e12*(t_sleep - t_pd)'
.meas tran t_weak_on_ps param='1e12*(t_weak - t_sleep)'
.meas tran t_main_on_ps param='1e12*(t_main - t_sleep)'
.meas tran weak_share param='i_weak/i_both'
.meas tran tau_ps param='1e12*(t_tau - t_in)'
.meas tran t_detect_ps param='1e12*(t_pgood - t_threshold)'
.meas tran t_iso_rdy_ps param='1e12*(t_rdy - t_pgood)'
.end
