vicrep read access and wake-up on a short pattern
* words 0, 6, 9 and 15 are written, a deselected edge drives the inverse of word 9
* with WEN low, the macro sleeps until the clamp has collapsed the gated rail,
* wakes, and the words are read back in that order with alternating data, so
* every Q bit changes in the last three reads

.include benches/macro.inc
.include build/stimulus/read.spice

.include benches/read_measures.inc

.tran 100p {tstop}
.end
