* replica branch enables for the supply band of vdd, each 0 or vdd
* bands: low 1.62 to 1.74 V, mid 1.74 to 1.86 V, high 1.86 to 1.98 V
.param iadj_band = {vdd < 1.74 ? 0 : vdd < 1.86 ? 1 : 2}

* code IADJ4..IADJ1 per band, from the trim bench (signoff sim signoff/vicrep.toml
* trim --corner CORNER) on commit 5106a92 with the extracted core; the code and both
* neighbouring codes hold the split window at each sign-off corner of the band. the
* window at ss_cold is raised to 218..356 mV by the split row's sigma of 39.4 mV
* (signoff sim signoff/vicrep.toml split, 50 samples, commit 163ff2a)
* low band: 0111 at ss_cold (290 mV), sf_hot (238 mV) and fs_cold (214 mV)
.param iadj_code_low = 7
* mid band: 0111 at tt (229 mV)
.param iadj_code_mid = 7
* high band: 0111 at ff_hot (235 mV)
.param iadj_code_high = 7

.param iadj_code = {iadj_band == 0 ? iadj_code_low : iadj_band == 1 ? iadj_code_mid : iadj_code_high}
.param iadj1 = {vdd*(iadj_code - 2*floor(iadj_code/2))}
.param iadj2 = {vdd*(floor(iadj_code/2) - 2*floor(iadj_code/4))}
.param iadj3 = {vdd*(floor(iadj_code/4) - 2*floor(iadj_code/8))}
.param iadj4 = {vdd*floor(iadj_code/8)}
