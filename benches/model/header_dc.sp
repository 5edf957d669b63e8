vicrep model block: header current into the gated rail
* the header awake, its rail swept from 0 to 95% of vdd; the mean current that sets
* the charging time is 0.95 vdd over the integral of dV/I

vsup vsup 0 {vdd}
rsup vsup vdd 1
cdec vdd 0 100p

vrail rail 0 0
xheader vdd rail 0 0 header
binverse inverse 0 v='1/max(abs(i(vrail)), 1e-9)'

.save i(vrail) v(inverse)
.dc vrail 0 {0.95*vdd} {0.005*vdd}

.meas dc inverse_mean avg v(inverse) from=0 to={0.95*vdd}
.meas dc i_header_ma param='1e3/inverse_mean'
.end
