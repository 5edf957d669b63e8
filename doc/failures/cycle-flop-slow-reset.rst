Cycle flop's reset timed by where CLK falls
===========================================

Symptom. The datasheet's PD setup after a write, 2.8 ns, came from CLK to BUSY
falling at fs_cold in the run on commit fb5562b (2.295 ns at most). The
crossings run on the tree of commit ac4fe1b gave 2.863 to 2.893 ns in the
write-busy bench's four writes, and the PD setup bench's write, whose period
is the setup, gave 2.708 ns with a 2.75 ns period, 3.038 ns with 3.4 ns,
3.126 ns with 3.6 ns and 3.322 ns with 4 ns (``benches/crossing.sh
pd_setup:fs_cold``, one run each). A longer setup made the write itself
longer, so no setup could be read off one run.

Cause. BUSY falls through the cycle flop's reset, and the reset reached the
slave node only through the master (the 0.42 um keeper NAND, its pass gate,
the master inverter, then the slave's clocked inverter of two 1.5/0.3 um
pfets in series) while CLK was high, or through the slave's 0.42 um keeper
while CLK was low. That node carries the 3 and 1 um output inverter. Two runs
of the PD setup deck with the flop's nodes saved (a copy of the tree, periods
3.6 and 2.75 ns) showed RN falling 1.79 ns after CLK in both. With 3.6 ns the
master flipped (mb at 2.09 ns), CLK fell at 2.15 ns while the clocked inverter
was pulling the slave node up, the keeper finished the edge at 2.91 ns, and
BUSY fell at 3.126 ns. With 2.75 ns CLK fell at 1.73 ns, before RN, and BUSY
fell at 2.708 ns. RN to BUSY took 0.9 to 1.5 ns.

Fix. A 1/0.15 um pfet from VVDD to the slave node, gated by RN, pulls the node
up as soon as RN falls, whatever the clock's phase. It fights the slave's
nfet stack only until the master has flipped. In the same two probed runs
BUSY then fell at 2.319 ns (2.75 ns period) and, with a 4 ns period, at
2.306 ns, and the write-busy bench's four writes took 2.326 to 2.341 ns.
CLK to BUSY rising, common to both race paths, grew from 564.0 to 567.7 ps at
ss_cold, B - A stayed at 37.3 ps and the split at 290.1 mV (the critical-point
sweep's point at ss, 1.62 V, -20 C on the tree of commit ac4fe1b before, and
``signoff sim signoff/vicrep.toml split --corner ss_cold --samples 0`` after).
The write-busy bench, now run at the five corners on the later of BUSY and WE
falling, gives 2.901 ns at ss_cold as the slowest write end, so the setup is
3.5 ns, run by the PD setup bench at ss_cold and fs_cold (the crossings
record).
