vicrep model block: charge of the gated rail's loads
* the gated rail ramps from 0 to vdd in about the time that the header takes, with the
* pins as they stand in a wake-up (CLK low, CEN high, RDY low, ISO high). Each group of
* loads draws its charge through its own 0 V sense source: one input register, one
* column, and the rest (clock buffer, control, decoder, replica core and the detector's
* filter). The bench scales the register and the column by their counts in the macro

.include spice/decoder.spice
.include spice/column.spice
.include benches/iadj.inc

vsup vsup 0 {vdd}
rsup vsup vdd 1
cdec vdd 0 100p

viadj1 iadj1 0 {iadj1}
viadj2 iadj2 0 {iadj2}
viadj3 iadj3 0 {iadj3}
viadj4 iadj4 0 {iadj4}

.param t_ramp=0.2n ramp=2n
vrail rail 0 pwl(0 0 {t_ramp} 0 {t_ramp + ramp} {vdd})
vs_reg rail rail_reg 0
vs_col rail rail_col 0
vs_rest rail rail_rest 0

xclkbuf 0 clkl rail_rest 0 clkbuf
xreg 0 clkl rail_reg reg_q reg_qn rail_reg 0 dff

xctrl clkl vdd 0 0 vdd sae_raw wlcopy pre_n wloff wloff_replica we sae busy iso_fb rail_rest 0 ctrl
xdec 0 0 0 0 wloff wloff_replica vdd wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14
+ wl15 wlsum wlcopy rail_rest 0 decoder
xcore wlsum iadj1 iadj2 iadj3 iadj4 pre_n sae_raw rail_rest vdd 0 rcore
csae_raw sae_raw 0 3f
xpgood rail_rest 0 pgood vdd 0 pgood

xcol wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n we 0 sae out outb
+ rail_col vdd 0 column

.save i(vs_reg) i(vs_col) i(vs_rest) v(rail) v(pre_n) v(wloff)
.tran 20p {t_ramp + ramp + 0.2n}

* charge up to 95% of vdd, in fC
.meas tran q_reg integ i(vs_reg) from={t_ramp} to={t_ramp + 0.95*ramp}
.meas tran q_col integ i(vs_col) from={t_ramp} to={t_ramp + 0.95*ramp}
.meas tran q_rest integ i(vs_rest) from={t_ramp} to={t_ramp + 0.95*ramp}
.meas tran q_reg_fc param='1e15*q_reg'
.meas tran q_col_fc param='1e15*q_col'
.meas tran q_rest_fc param='1e15*q_rest'
.end
