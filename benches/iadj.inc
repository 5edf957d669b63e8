* replica branch enables for the supply band of vdd, each 0 or vdd
* bands: low 1.62 to 1.74 V, mid 1.74 to 1.86 V, high 1.86 to 1.98 V
.param iadj_band = {vdd < 1.74 ? 0 : vdd < 1.86 ? 1 : 2}

* code IADJ4..IADJ1 per band, first choices before the trim search
* low band: base and one branch. Base and three branches gave a mean split under
* 300 mV at ss_cold, but the cell's own mismatch puts sigma near 60 mV, so the mean
* is raised until mean minus 3 sigma holds 100 mV
* mid and high: every branch, the only code under 300 mV at tt
.param iadj_code_low = 7
.param iadj_code_mid = 7
.param iadj_code_high = 3

.param iadj_code = {iadj_band == 0 ? iadj_code_low : iadj_band == 1 ? iadj_code_mid : iadj_code_high}
.param iadj1 = {vdd*(iadj_code - 2*floor(iadj_code/2))}
.param iadj2 = {vdd*(floor(iadj_code/2) - 2*floor(iadj_code/4))}
.param iadj3 = {vdd*(floor(iadj_code/4) - 2*floor(iadj_code/8))}
.param iadj4 = {vdd*floor(iadj_code/8)}
