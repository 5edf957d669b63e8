* replica branch enables for the supply band of vdd, each 0 or vdd
* low band, 1.62 to 1.74 V: all four on, since the trip inverter and the SAE stage already add split
* mid band, 1.74 to 1.86 V: three on
* high band, 1.86 to 1.98 V: two on, the cell current grows faster than the fixed delays shrink
.param iadj1 = {vdd < 1.74 ? vdd : 0}
.param iadj2 = {vdd < 1.86 ? vdd : 0}
.param iadj3 = {vdd}
.param iadj4 = {vdd}
