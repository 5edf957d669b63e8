Replica driver trips after the dummy bitline has emptied
========================================================

Symptom. The first bitcell-like driver had five PG branches of a cell's own
width (0.42/0.15) on one PD of a cell's width (0.64/0.15), with the earlier trip
inverter (pfet 6.0/0.25, nfet 0.42/0.15). At ss, 1.62 V and -20 C, without
mismatch, one to five branches gave 0.80 to 1.48 cell currents, and SAE_RAW
crossed half VDD only when the dummy bitline was 1.40 to 1.47 V below VDD.
WLSUM to SAE_RAW took 708 to 478 ps, and by then the real bitline had fallen
1.2 to 1.6 V.

Cause. At ss and -20 C the pfet of the trip inverter conducts only once the
dummy bitline has dropped about 0.75 V (DC sweep of the inverter alone), and the
long 0.25 um pfet then needs about another 100 ps to lift SAE_RAW. A single
cell-width PD shared by all branches also saturates the driver near 1.5 cell
currents, so the dummy bitline spends most of the cycle falling through a drop
several times larger than the 10% split it is meant to time.

Fix. The trip inverter is now a 4.0/0.15 pfet against a 0.42/1.0 nfet, whose
static trip drop is 832 mV at ss_cold. Because that drop cannot be made much
smaller with a pfet input at this corner, the driver carries more current
instead. The PG branches are 0.84/0.15 and the shared PD is 1.28/0.15, which
gives 2.72 cell currents with the base branch and three IADJ branches. The
figures with the fix are in the replica driver sizing document.

Run. An earlier form of the sizing deck with the five branch counts side by
side, each driver on its own 16-cell dummy column and WLSUM buffer, at ss,
1.62 V and -20 C without mismatch.
