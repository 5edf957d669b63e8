Write pulse ended by the run latch moved the replica launch
===========================================================

Symptom. With WE gated by the run latch (a third input on the NAND ahead of
the WE driver), the split at SAE at ss_cold rose to 377 mV
(``signoff sim signoff/vicrep.toml split --corner ss_cold --samples 0``),
against 333 mV for the design before it (the same command on commit 81f0c3f).
Power at tt fell from 338 uW to 315 uW in the same design
(``signoff sim signoff/vicrep.toml power --corner tt``).

Cause. The run latch also enables the replica source gate (WLOFF_REPLICA), so
the extra 1 um pfet and nfet gates on run most likely delayed the replica
launch, and SAE fired later against the real wordline. No run separated the
edges, but moving the extra gates off run brought the split back.

Fix. WE is gated by extb instead, which falls one stage after the write
extension ends and is off the replica path. WE then falls as the wordline
turns off, and the bitline stays low on its own capacitance until precharge
returns, so the write still completes (64 bits in the read bench at fs_cold).
The split at ss_cold is then 332.6 mV with the same command.
