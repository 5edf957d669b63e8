Split netlist lighter on WLOFF than the macro
=============================================

Symptom. The whole-macro read at fs_cold read 48 of 64 bits. The word at
address 9 came back as the word read before it, with 47 mV on the bitlines at
SAE, and its wordline reached only 1.15 V before WLOFF took it down. The split
netlist at the same corner gave 214 mV for row 0.

Cause. The split netlist carried row 0, six rows on its predecoded line and
the copy row on WLOFF, and stood in for the other nine rows with bare rail
diffusions. In the macro WLOFF drives the pull-downs of all 16 rows and the
copy, so its falling edge, and with it the real wordline, came later than in
the split netlist, while the replica row was the same in both. The launch lead
had been tuned on the lighter netlist.

Fix. The split netlist now has all 15 other rows as wlrow instances on the
source and on WLOFF, and the lead was tuned again on it. Runs:
``signoff sim signoff/vicrep.toml read --corner fs_cold`` (48 bits) and
``signoff sim signoff/vicrep.toml split --corner fs_cold --samples 0``.
