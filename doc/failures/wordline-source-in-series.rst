Wordline source with two devices in series
==========================================

Symptom. In the first cut of the gated wordline source, the rail for the last
stage of the rows came through two pfets in series, one gated by the row enable
and one by WLOFF, and the replica row had the same pair at half size. In the
split netlist at tt the wordline reached 50% 250 ps after the enable, WLOFF
fell 300 ps after BUSY, so the replica launch waited on WLOFF instead of its own
tap, and the wordline led the sense enable by only 37 ps. The split at SAE was
1189 mV.

Cause. Two series pfets and the row's own pfet made an effective device of
about a third of each width, driving the selected row, the copy row and the
rail diffusions of 17 rows. WLOFF was also the output of the latch itself, a
NAND3 with three series nfets and the full row load, so its reset was slow.

Fix. The rail is now one pfet, gated by WLOFF, and WLOFF is a NAND3 of the row
enable, the latch state (``run``) and the read end (``offb``). The latch itself
drives only light gates. The replica row gets the same NAND3 on its own enable
tap. Run: ``signoff sim signoff/vicrep.toml split --corner tt --samples 0``
(split 202 mV with the earlier replica driver at code 15, once the start pulse
was also fixed).
