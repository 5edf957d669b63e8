vicrep write cycle length, CLK rising to BUSY falling and to WE falling
* four writes that flip every cell of their word, after one that is launched by RDY
* and left out; BUSY is the cycle flop's output inside ctrl, and the write ends at
* the later of BUSY and WE falling (at some corners BUSY falls before WE)

.include benches/macro.inc
.include build/stimulus/write_busy.spice

.save v(xdut.busy) v(xdut.we)
.meas tran busy_1 trig v(clk) val='vdd/2' rise=1 td={t_cycle1 - 1n} targ v(xdut.busy) val='vdd/2' fall=1 td={t_cycle1 - 1n}
.meas tran busy_2 trig v(clk) val='vdd/2' rise=1 td={t_cycle2 - 1n} targ v(xdut.busy) val='vdd/2' fall=1 td={t_cycle2 - 1n}
.meas tran busy_3 trig v(clk) val='vdd/2' rise=1 td={t_cycle3 - 1n} targ v(xdut.busy) val='vdd/2' fall=1 td={t_cycle3 - 1n}
.meas tran busy_4 trig v(clk) val='vdd/2' rise=1 td={t_cycle4 - 1n} targ v(xdut.busy) val='vdd/2' fall=1 td={t_cycle4 - 1n}
.meas tran we_1 trig v(clk) val='vdd/2' rise=1 td={t_cycle1 - 1n} targ v(xdut.we) val='vdd/2' fall=1 td={t_cycle1 - 1n}
.meas tran we_2 trig v(clk) val='vdd/2' rise=1 td={t_cycle2 - 1n} targ v(xdut.we) val='vdd/2' fall=1 td={t_cycle2 - 1n}
.meas tran we_3 trig v(clk) val='vdd/2' rise=1 td={t_cycle3 - 1n} targ v(xdut.we) val='vdd/2' fall=1 td={t_cycle3 - 1n}
.meas tran we_4 trig v(clk) val='vdd/2' rise=1 td={t_cycle4 - 1n} targ v(xdut.we) val='vdd/2' fall=1 td={t_cycle4 - 1n}
.meas tran write_busy_ns param='1e9*max(max(busy_1, busy_2), max(busy_3, busy_4))'
.meas tran write_end_ns param='max(write_busy_ns, 1e9*max(max(we_1, we_2), max(we_3, we_4)))'

.tran 100p {tstop}
.end
