vicrep model block: rising threshold of the power-good detector
* the detector's input ramps from 0 to vdd in 40 ns with PD low, slowly against the
* filter, so the filter node when PGOOD rises through half vdd is the Schmitt
* trigger's rising threshold. A DC sweep is not used: the trigger's feedback lets the
* operating point jump between its two branches

vsup vsup 0 {vdd}
rsup vsup vdd 1
cdec vdd 0 100p

vin in 0 pwl(0 0 1n 0 41n {vdd})
xpgood in 0 pgood vdd 0 pgood

.save v(xpgood.filt) v(pgood)
.tran 100p 42n

.meas tran v_schmitt find v(xpgood.filt) when v(pgood)='vdd/2' rise=1
.meas tran v_schmitt_mv param='1e3*v_schmitt'
.end
