Replica driver sizing
=====================

The proposed dummy bitline driver (``cells/dbd.sch``) discharges the dummy
bitline through five PG-type branches into one shared node ``z``, which a single
PD-type device with its gate at VDD pulls to VSS. Each branch gate is driven by
g1, a NAND of WLSUM and the branch's IADJ pin, and g2, an inverter, so the PG
device sees WLSUM AND its enable. The base branch has its enable tied to VDD, so
the cycle still ends with IADJ = 0000. N1 clears ``z`` while PRE_N is low, Pr
precharges the dummy bitline, and the trip inverter drives SAE_RAW. The stacked
reference (``cells/dbd_stacked.sch``) has the same gates, precharge and trip
inverter, but each branch is a PG device in series with its own PD device, as in
Figure 3b of "A Novel Dummy Bitline Driver for Read Margin Improvement in an
eSRAM". Each of its PD devices clears its own node, so it needs no N1.

Both drivers use the bitcell's channel length, so the dummy bitline discharge
follows the same devices as a read.

============== ================= ===================== =========
Device         dbd               dbd_stacked           bitcell
============== ================= ===================== =========
PG, per branch 0.84/0.15         0.42/0.15             0.42/0.15
PD             1.28/0.15, shared 0.64/0.15, per branch 0.64/0.15
N1             0.42/0.15         none
Pr             pfet 1.0/0.25     pfet 1.0/0.25
trip pull-up   pfet 4.0/0.15     pfet 4.0/0.15
trip pull-down nfet 0.42/1.0     nfet 0.42/1.0
============== ================= ===================== =========

Sizing
------

The sizes follow the statistical method of Section 4 of the reference paper.
The critical condition is the specification's critical corner, ss at 1.62 V and
-20 C. The reference gives every branch a cell's own PG and PD, so that its
current per branch follows a cell. The proposed PG is twice the reference's, as
the paper uses two to three times, and the shared PD is two cell pull-downs.
With the base branch and three IADJ branches enabled, the two drivers then
carry 2.72 and 2.47 cell currents and reach SAE_RAW within 6 ps of each other at
ss_cold. The verification by mismatch is the 50-sample run below. The check at
other supplies and temperatures is left to the split bench and the trim search.

The split at sense-enable is roughly the trip drop times C_DBL over m times
C_BL, where m is the driver current in cell currents. At ss and -20 C the
pfet_01v8 threshold is high, so an inverter with a pfet input switches only
after the dummy bitline has fallen about 0.8 V. The trip inverter pairs a wide
0.15 um pfet with a long nfet that barely opposes it, and its static trip drop
is 832 mV at ss_cold and 765 mV at tt. Since that drop is about five times the
10% split, the driver carries more current than a cell, and 2.72 cell currents
at the middle code give a split of 254 mV at ss_cold. Note that SAE_RAW reaches
half VDD about 100 ps after the static trip at ss_cold (73 ps at tt), when the
dummy bitline is nearly empty. That delay belongs to the fixed part of path B
that the replica row's early launch must cover.

Testbench
---------

``benches/dbd_sizing.sp`` places each driver on its own 16-cell dummy column
with every wordline tied low, and a real 16-cell column whose cell 0 holds 0 and
is read. Every column has the project's precharge, write driver, sense amplifier
and the wire loads of ``spice/column.spice``. WLSUM, the real wordline and each
PRE_N come from their own ``sky130_fd_sc_hd__buf_2`` with a 100 ps PWL edge on a
bench supply, and SAE_RAW is loaded with 10 fF for the input of ctrl's SAE
stage. Currents are sensed by 0 V sources in series with cell 0 and with each
driver's DBL pin.

===================== ==========================================================
Figure                Definition
===================== ==========================================================
cell_ua               cell read current when the real bitline is at 0.9 VDD
m                     current into the driver's DBL pin when the dummy bitline is
                      at 0.9 VDD, over cell_ua
delay_ps              WLSUM at half VDD to SAE_RAW at half VDD
trip_drop_mv          VDD minus the static trip point, from a DC sweep of a copy
                      of the driver with its DBL pin driven and Pr off
drop_at_sae_mv        VDD minus the dummy bitline when SAE_RAW is at half VDD
cell_ps               wordline at half VDD to a real bitline drop of 10% of VDD
discharge_ps          g2 of the base branch at half VDD to the static trip point
margin_ps             discharge_ps minus cell_ps
split_mv              real bitline drop after discharge_ps from its wordline,
                      the split at SAE when the early launch exactly covers g1,
                      g2, the trip inverter and the SAE stage
===================== ==========================================================

Results
-------

Without mismatch, for one to five enabled branches (``b1`` is the base branch
alone, ``b4`` the base branch and three IADJ branches):

========== ======= ====== ====== ========= ========= ======= ======= ======== ========
Case       cell_ua m      m      delay_ps  delay_ps  trip    drop at split_mv split_mv
                   dbd    stack  dbd       stack     drop mV SAE mV  dbd      stack
========== ======= ====== ====== ========= ========= ======= ======= ======== ========
ss_cold b1 74.3    1.56   0.74   413.2     686.1     832     1442    504      1246
ss_cold b2 74.3    2.19   1.40   345.1     447.9     832     1487    329      590
ss_cold b3 74.3    2.52   1.96   327.6     367.5     832     1501    276      383
ss_cold b4 74.3    2.72   2.47   322.9     328.5     832     1507    254      284
ss_cold b5 74.3    2.84   2.94   323.5     306.5     832     1509    244      224
tt b1      114.9   1.41   0.73   281.4     439.7     765     1443    537      1183
tt b2      114.9   1.98   1.37   232.4     288.9     765     1521    349      566
tt b3      114.9   2.29   1.91   219.2     237.0     765     1547    292      370
tt b4      114.9   2.46   2.39   215.1     211.1     765     1556    269      272
tt b5      114.9   2.56   2.84   214.6     196.0     765     1560    260      213
========== ======= ====== ====== ========= ========= ======= ======= ======== ========

The trip drop and the drop at SAE_RAW are those of the proposed driver. The
shared PD saturates the proposed driver, so its steps shrink towards five
branches and its delay stops falling after four. Four branches sit in the middle
of the proposed driver's range at ss_cold, with a split of 276 mV one step
weaker and 244 mV one step stronger.

With mismatch (ss_mm, 1.62 V, -20 C, base branch and three IADJ branches, seeds
1 to 50):

====================== ======== ======= ==========
Figure                 Mean     Sigma   Sigma/mean
====================== ======== ======= ==========
cell_ua                73.85    7.90    10.69%
dbd delay_ps           323.19   3.29    1.02%
dbd_stacked delay_ps   327.38   6.41    1.96%
dbd current (uA)       201.30   2.97    1.48%
dbd_stacked current    184.00   6.57    3.57%
dbd discharge_ps       90.81    3.11    3.42%
dbd_stacked discharge  99.18    5.18    5.22%
dbd split_mv           250.98   40.37   16.08%
dbd_stacked split_mv   280.65   46.61   16.61%
====================== ======== ======= ==========

The sigma over mean of WLSUM to SAE_RAW is 48% lower with the proposed driver
than with the stacked reference, and that of the discharge alone is 34% lower.
The split estimate of the proposed driver is 130 mV at its mean minus 3 sigma,
above the specification's 100 mV, but its sigma of 40 mV is over the 30 mV
budget because the cell's own read current varies by 10.7%. The split bench on
the whole replica path remains the binding figure.

The run
-------

``make dbd-sizing`` runs every case above with plain ngspice and the kit's
combined library, two runs at a time, and writes the table to
``build/dbd_sizing/summary.txt``. ``benches/dbd_sizing.sh`` prepares one case
(kit section, temperature, vdd, branch count and seed) and
``benches/dbd_sizing_summary.awk`` collects the figures. The run takes about
11 minutes on two cores.
