Read noise margin taken from the butterfly's tails
==================================================

Symptom. A bitcell with its pass-gate and pull-down widths exchanged gave a
read noise margin of 396 mV at tt and 360 mV at sf_hot, more than the correct
cell's 344 and 240 mV, although its low storage node rose from 0.24 to 0.44 V
under read.

Cause. The bench took the largest and smallest distance between the two
curves over the whole sweep. Beyond the stable points the curves part again
with the sign of the other lobe, and there the distance approaches the read
disturb level of the low node. For the correct cell the tails stay under the
lobes (217 mV against 344 mV at tt), so its figures were right except at
ff_hot, where the tail gave 288 mV and the lobe is 279 mV.

Fix. Each lobe is searched only between the metastable point at u = 0 and the
outer crossing of the curves. The exchanged cell now reads 186 mV at tt and
109 mV at sf_hot, and the correct cell 344, 366, 279, 240 and 397 mV at tt,
ss_cold, ff_hot, sf_hot and fs_cold. Runs: ``signoff sim signoff/vicrep.toml
rnm --corner CORNER`` on the project and on a copy with the exchange applied.
