* replica branch enables for the supply band of vdd, each 0 or vdd
* bands: low 1.62 to 1.74 V, mid 1.74 to 1.86 V, high 1.86 to 1.98 V
.param iadj_band = {vdd < 1.74 ? 0 : vdd < 1.86 ? 1 : 2}

* code IADJ4..IADJ1 per band, first choices before the trim search
* all four branches on in every band: g1, g2, the trip inverter and the SAE stage
* already put SAE far past a 10% split at every supply, so a weaker code only
* adds split and delay
.param iadj_code_low = 15
.param iadj_code_mid = 15
.param iadj_code_high = 15

.param iadj_code = {iadj_band == 0 ? iadj_code_low : iadj_band == 1 ? iadj_code_mid : iadj_code_high}
.param iadj1 = {vdd*(iadj_code - 2*floor(iadj_code/2))}
.param iadj2 = {vdd*(floor(iadj_code/2) - 2*floor(iadj_code/4))}
.param iadj3 = {vdd*(floor(iadj_code/4) - 2*floor(iadj_code/8))}
.param iadj4 = {vdd*floor(iadj_code/8)}
