dummy bitline driver sizing against a bitcell on a 16-cell column
* run from a case directory of make dbd-sizing, whose case.inc holds the kit
* section, temperature, vdd, branch count, seed and netlists

.include case.inc

.param en1 = {branches > 1 ? vdd : 0}
.param en2 = {branches > 2 ? vdd : 0}
.param en3 = {branches > 3 ? vdd : 0}
.param en4 = {branches > 4 ? vdd : 0}

* column load shared by the real and the dummy bitlines
.subckt sizing_column BL BLB WL PRE_N VDD VSS
xpre BL BLB PRE_N VDD precharge
vcell BL bl0 0
xcell0 bl0 BLB WL VDD VSS bitcell
xcell1 BL BLB VSS VDD VSS bitcell
xcell2 BL BLB VSS VDD VSS bitcell
xcell3 BL BLB VSS VDD VSS bitcell
xcell4 BL BLB VSS VDD VSS bitcell
xcell5 BL BLB VSS VDD VSS bitcell
xcell6 BL BLB VSS VDD VSS bitcell
xcell7 BL BLB VSS VDD VSS bitcell
xcell8 BL BLB VSS VDD VSS bitcell
xcell9 BL BLB VSS VDD VSS bitcell
xcell10 BL BLB VSS VDD VSS bitcell
xcell11 BL BLB VSS VDD VSS bitcell
xcell12 BL BLB VSS VDD VSS bitcell
xcell13 BL BLB VSS VDD VSS bitcell
xcell14 BL BLB VSS VDD VSS bitcell
xcell15 BL BLB VSS VDD VSS bitcell
xwd BL BLB VSS VSS VSS wdriver
xsa BL BLB VSS out outb VDD VSS senseamp
cbl BL VSS 1.5f
cblb BLB VSS 1.5f
cblx BL BLB 0.5f
.ends sizing_column

* supply
vsup vsup 0 {vdd}
rsup vsup vdd 1
cdec vdd 0 100p

* inputs through kit buffers on the bench supply, one buffer per load
vbench vbench 0 {vdd}
vpre_src pre_src 0 pwl(0 0 0.3n 0 0.4n {vdd})
vwl_src wl_src 0 pwl(0 0 0.8n 0 0.9n {vdd})
xbuf_pre pre_src 0 0 vbench vbench pre_n sky130_fd_sc_hd__buf_2
xbuf_pre_p pre_src 0 0 vbench vbench pre_n_p sky130_fd_sc_hd__buf_2
xbuf_pre_s pre_src 0 0 vbench vbench pre_n_s sky130_fd_sc_hd__buf_2
xbuf_wl wl_src 0 0 vbench vbench wl sky130_fd_sc_hd__buf_2
xbuf_wlsum_p wl_src 0 0 vbench vbench wlsum_p sky130_fd_sc_hd__buf_2
xbuf_wlsum_s wl_src 0 0 vbench vbench wlsum_s sky130_fd_sc_hd__buf_2
viadj1 iadj1 0 {en1}
viadj2 iadj2 0 {en2}
viadj3 iadj3 0 {en3}
viadj4 iadj4 0 {en4}

* real column, cell 0 read while it holds 0
xcol bl blb wl pre_n vdd 0 sizing_column
.ic v(xcol.xcell0.q)=0 v(xcol.xcell0.qb)={vdd}

* proposed and stacked drivers on dummy columns, SAE_RAW into the SAE stage's input
vprop dbl_p dbl_pin_p 0
xprop dbl_pin_p wlsum_p iadj1 iadj2 iadj3 iadj4 pre_n_p sae_p vdd 0 dbd
xcol_p dbl_p dblb_p 0 pre_n_p vdd 0 sizing_column
csae_p sae_p 0 10f
vstack dbl_s dbl_pin_s 0
xstack dbl_pin_s wlsum_s iadj1 iadj2 iadj3 iadj4 pre_n_s sae_s vdd 0 dbd_stacked
xcol_s dbl_s dblb_s 0 pre_n_s vdd 0 sizing_column
csae_s sae_s 0 10f

* static trip point, from copies with the dummy bitline swept and precharge off
vtrip trip 0 {vdd}
xtrip_p trip 0 0 0 0 0 vdd sae_trip_p vdd 0 dbd
csae_trip_p sae_trip_p 0 10f
xtrip_s trip 0 0 0 0 0 vdd sae_trip_s vdd 0 dbd_stacked
csae_trip_s sae_trip_s 0 10f

.control
set num_threads=1
op
let v0 = v(vsup)
let half = v0/2
set half = "$&half"

* the transfer is steep at the trip point, so a 10 mV step interpolates to about 1 mV
let sweep_start = 0.3*v0
let sweep_stop = 0.8*v0
dc vtrip $&sweep_start $&sweep_stop 10m
meas dc trip_p find v(trip) when v(sae_trip_p)=$half fall=1
meas dc trip_s find v(trip) when v(sae_trip_s)=$half fall=1
set trip_p = "$&trip_p"
set trip_s = "$&trip_s"

tran 2p 2.5n
let v0 = v(vsup)[0]
meas tran t_wl when v(wl)=$half rise=1
meas tran i_cell find i(v.xcol.vcell) when v(bl)=0.9*$&v0 fall=1
meas tran t_split when v(bl)=0.9*$&v0 fall=1

* the decoder launches the replica ahead by g1, g2, the trip inverter and the SAE
* stage, so the split is the real bitline's drop over the time from g2 to the trip

* proposed
meas tran i_p find i(vprop) when v(dbl_p)=0.9*$&v0 fall=1
meas tran t_wlsum_p when v(wlsum_p)=$half rise=1
meas tran t_g2_p when v(xprop.g2_0)=$half rise=1
meas tran t_sae_p when v(sae_p)=$half rise=1
meas tran t_trip_p when v(dbl_p)=$trip_p fall=1
meas tran dbl_sae_p find v(dbl_p) when v(sae_p)=$half rise=1
let t_split_p = t_wl + t_trip_p - t_g2_p
meas tran bl_p find v(bl) at=$&t_split_p

* stacked
meas tran i_s find i(vstack) when v(dbl_s)=0.9*$&v0 fall=1
meas tran t_wlsum_s when v(wlsum_s)=$half rise=1
meas tran t_g2_s when v(xstack.g2_0)=$half rise=1
meas tran t_sae_s when v(sae_s)=$half rise=1
meas tran t_trip_s when v(dbl_s)=$trip_s fall=1
meas tran dbl_sae_s find v(dbl_s) when v(sae_s)=$half rise=1
let t_split_s = t_wl + t_trip_s - t_g2_s
meas tran bl_s find v(bl) at=$&t_split_s

* figures
let cell_ua = 1e6*i_cell
let cell_ps = 1e12*(t_split - t_wl)
let proposed_ua = 1e6*i_p
let proposed_m = i_p/i_cell
let proposed_discharge_ps = 1e12*(t_trip_p - t_g2_p)
let proposed_margin_ps = proposed_discharge_ps - cell_ps
let proposed_delay_ps = 1e12*(t_sae_p - t_wlsum_p)
let proposed_gates_ps = 1e12*(t_g2_p - t_wlsum_p)
let proposed_inverter_ps = 1e12*(t_sae_p - t_trip_p)
let proposed_trip_drop_mv = 1e3*(v0 - $trip_p)
let proposed_drop_at_sae_mv = 1e3*(v0 - dbl_sae_p)
let proposed_split_mv = 1e3*(v0 - bl_p)
let stacked_ua = 1e6*i_s
let stacked_m = i_s/i_cell
let stacked_discharge_ps = 1e12*(t_trip_s - t_g2_s)
let stacked_margin_ps = stacked_discharge_ps - cell_ps
let stacked_delay_ps = 1e12*(t_sae_s - t_wlsum_s)
let stacked_gates_ps = 1e12*(t_g2_s - t_wlsum_s)
let stacked_inverter_ps = 1e12*(t_sae_s - t_trip_s)
let stacked_trip_drop_mv = 1e3*(v0 - $trip_s)
let stacked_drop_at_sae_mv = 1e3*(v0 - dbl_sae_s)
let stacked_split_mv = 1e3*(v0 - bl_s)
echo "cell_ua = $&cell_ua"
echo "cell_ps = $&cell_ps"
echo "proposed_ua = $&proposed_ua"
echo "proposed_m = $&proposed_m"
echo "proposed_discharge_ps = $&proposed_discharge_ps"
echo "proposed_margin_ps = $&proposed_margin_ps"
echo "proposed_delay_ps = $&proposed_delay_ps"
echo "proposed_gates_ps = $&proposed_gates_ps"
echo "proposed_inverter_ps = $&proposed_inverter_ps"
echo "proposed_trip_drop_mv = $&proposed_trip_drop_mv"
echo "proposed_drop_at_sae_mv = $&proposed_drop_at_sae_mv"
echo "proposed_split_mv = $&proposed_split_mv"
echo "stacked_ua = $&stacked_ua"
echo "stacked_m = $&stacked_m"
echo "stacked_discharge_ps = $&stacked_discharge_ps"
echo "stacked_margin_ps = $&stacked_margin_ps"
echo "stacked_delay_ps = $&stacked_delay_ps"
echo "stacked_gates_ps = $&stacked_gates_ps"
echo "stacked_inverter_ps = $&stacked_inverter_ps"
echo "stacked_trip_drop_mv = $&stacked_trip_drop_mv"
echo "stacked_drop_at_sae_mv = $&stacked_drop_at_sae_mv"
echo "stacked_split_mv = $&stacked_split_mv"
.endc
.end
