Start pulse too short to set the run latch
==========================================

Symptom. After the wordline source was reduced to one pfet, no wordline and no
WLSUM rose in the split netlist at tt, and every timing measure failed. The run
latch node reached only 1.07 V and WLOFF stayed above 1.7 V.

Cause. The start pulse was BUSY and not the fifth stage of the enable delay,
about 130 ps wide at tt. The latch's set gate (a NAND2 of 0.84 um pfets) had to
charge ``run`` against the gate load of the two WLOFF gates, and the pulse
ended before ``run`` crossed the threshold of the ``stop`` NAND3, so the latch
fell back to the off state.

Fix. The pulse now lasts until the ninth delay stage (or the last stage before
the row enable, if the chain is shorter) and the set gate has 2 um pfets. Run:
``signoff sim signoff/vicrep.toml split --corner tt --samples 0`` (split 202 mV
with today's replica driver, code 15).
