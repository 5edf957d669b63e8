Split far over its window on the extracted core
===============================================

Symptom. With the drawn replica core extracted and put back into the split
netlist, the split at sense-enable was 711 mV at tt and 644 mV at ss_cold with
the band's code, against 298 and 333 mV with the schematic core, and the IADJ
codes moved it by less than 20 mV beyond two enabled branches.

Cause. The dummy bitline carries 15.4 fF of extracted wiring, against about
6.8 fF of estimated wire load in the schematics: 10.6 fF of it is the column's
own bitline, which the drawn column shows on the other bitline as well, and
the rest is the drop through the sense-amplifier rows to the pass gates and the
run to the trip inverter. The dummy bitline therefore tripped about 60 ps later,
and the real bitline moves 3 to 5 mV/ps. The shared pull-down of two cell
widths limited the driver current, so more enabled branches could not make up
for it.

Fix. The bitcell's bitline wire estimate was raised from 0.3 to 0.45 fF a cell,
its bitline contact made the drawn shared one, and the coupling of the two
bitlines raised from 0.5 to 1.6 fF, all from the drawn column, so that the real
columns carry its load. The driver's base branch became four cell pass gates
(1.68 um), each IADJ branch one (0.42 um), and the shared pull-down three cell
pull-downs (1.92 um), so the driver is stronger and a code step is a small
share of its current. The replica lead's four stages were made three times
wider, which cut the lead's own mismatch from 12.6 to 6.0 ps and the split
sigma at ss_cold from 71 to 56 mV, and long enough (nfets 0.29 um, pfets 0.29
and 0.295 um) to set the mean split with the stronger driver. The codes 0111
for the low and mid bands and 0011 for the high band then hold the window with
a step of room both ways at the five sign-off corners. They do not at three
crossings, which the crossings record and the pending list give.

Runs. The sizes were first chosen on a copy of the extracted netlist with only
the driver's device widths changed (a proxy outside the project), and then set
on the drawn and extracted core with ``signoff sim`` of the trim bench at each
corner and a 50-sample split run at ss_cold (sigma 56.5 mV, mean minus 3 sigma
183 mV), on commit fb5562b.
