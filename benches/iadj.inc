* replica branch enables for the supply band of vdd, each 0 or vdd
* every band starts with all four branches on: g1, g2, the trip inverter and the SAE stage
* already put the sense point past a 10% split at every supply, so a weaker code only adds split
.param iadj1 = {vdd}
.param iadj2 = {vdd}
.param iadj3 = {vdd}
.param iadj4 = {vdd}
