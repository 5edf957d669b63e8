Split deck started with cells at the metastable point
=====================================================

Symptom. Moving every run from ngspice's Sparse solver to KLU moved the
split deck's path A (CLK to a 10% split) by -2.7 ps on average over the 50
samples at ss_cold, by up to 5 ps in one sample, and path B by only -0.3 ps,
so the race margin went from -2.7 to +0.7 ps with no change to the circuit.
Either solver alone was converged in its step: halving the step cap moved
path A by under 0.3 ps. Runs: the split deck with 50 samples at ss_cold on
commit d68cc96's tree with each solver (signoff's seeds), and samples 1 and
2 again with the cap halved.

Cause. The deck set the start state of the read cell only. The other 15
cells of the column, the 15 other cells of the selected row and the dummy
column's cells took their states from the operating point, and a cell has a
solution at its metastable point as well as its two stable ones. With KLU
all 30 cells of the column and the row sat at about 0.65 V on both nodes;
with Sparse, two column cells and nine dummy cells did. Nothing disturbs a
cell in the idle nanosecond before CLK, so they stayed there until the
wordline rose, and the row's cells resolving on the rising wordline moved
its edge, which is path A.

Fix. The split and path-B decks set every cell of the column (the other 15
hold 1, whose leakage pulls BLB, the worst case for the split) and of the
selected row (0, as the read cell), and the path-B deck the dummy cells of
both schematic cores (1, so that none leaks from the dummy bitline). The
drawn core's dummy cells keep the operating point's states, since the
extraction names their nodes by position; their wordlines are grounded, and
path B moved by 0.3 ps between the solvers. After the fix samples 1 and 2
agree between the solvers within 1.1 ps, and the nominal split at ss_cold
is 298.1 mV with code 0111 against 310.8 mV before (KLU). The trim bench's
room at the five corners is 39.0, 36.7, 33.3, 26.6 and 30.2 mV at tt,
ss_cold, ff_hot, sf_hot and fs_cold (single runs on the fixed deck).

The macro decks write every word they read before reading it, so their
cells start from a write; the cells they never write leave the figures that
depend on them (power, retention) unchanged between the solvers (365.3 uW,
0.210 uA).
