vicrep read access and wake-up on a short pattern
* words 0, 6, 9 and 15 are written, a deselected edge drives the inverse of word 9
* with WEN low, the macro sleeps until the clamp has collapsed the gated rail,
* wakes, and the words are read back in that order with alternating data, so
* every Q bit changes in the last three reads

.include benches/macro.inc
.include build/stimulus/read.spice

.include benches/read_measures.inc

* CLK pin capacitance: the charge through the pin's sense source over the first
* edge from the clock source, over VDD
.meas tran clk_pin_q integ i(vi_clk) from={t_cycle1 - 0.1n} to={t_cycle1 + 1.5n}
.meas tran clk_pin_ff param='1e15*clk_pin_q/vdd'

.tran 100p {tstop}
.end
