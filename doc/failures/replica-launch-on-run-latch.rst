Replica launch waited for the run latch at fast and hot corners
===============================================================

Symptom. With the lead built of copies of path B's fixed gates, the split at
1.62 V came out 45 mV higher at ff and 85 C than at ss_cold for the same code,
the reverse of the cell's own scaling. The launch of the replica row (the lead
tap to WLSUM) scaled by 0.77 from ss_cold to ff at 1.62 V and 85 C, against
0.71 for the real row's launch, and the replica source gate alone took 76 ps
at ss_cold and 93 ps at ff, hot.

Cause. The replica source gate is the NAND of the lead tap, the run latch and
offb. The run latch is set by the start pulse from BUSY through two loaded
stages, and at ff, 1.62 V and 85 C it rose 30 ps after the lead tap, so the
replica launch followed the start pulse and not the tap. The real row starts
eight stages later, when the latch has long settled.

Fix. The start NAND (1.5 and 2 um) and the run latch (4 and 2 um) are sized
so that run rises ahead of the lead tap at every corner, and the launch then
scales like the real row's (0.70 against 0.71). Runs: the split deck at
ss_cold and at ff_hot with ``--at vdd=1.62``, one sample each, on the
schematic core with the drawn core's wire, before and after.

Related. With one pull-down of a cell's width shared by the branches, the
driver's mismatch was as large as the cell's (WLSUM to SAE_RAW sigma 6.8 ps
at ff, 1.62 V and 85 C), and the split spread 90 mV between ss_cold and ff at
1.62 V for one code. Two pull-downs of 1.1 um in series keep the cell's length,
quarter the mismatch of the single device, and leave a spread of 57 mV, which
lets one code hold the low band.
