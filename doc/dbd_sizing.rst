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

============== ===================== ===================== =========
Device         dbd                   dbd_stacked           bitcell
============== ===================== ===================== =========
PG, base       1.68/0.15             0.42/0.15             0.42/0.15
PG, IADJ       0.42/0.15 each        0.42/0.15 each
PD             1.92/0.15, shared     0.64/0.15, per branch 0.64/0.15
N1             0.42/0.15             none
Pr             pfet 1.0/0.25         pfet 1.0/0.25
trip pull-up   pfet 4.0/0.15         pfet 4.0/0.15
trip pull-down nfet 0.42/1.0         nfet 0.42/1.0
============== ===================== ===================== =========

Sizing
------

The sizes follow the statistical method of Section 4 of the reference paper.
The critical condition is the specification's critical corner, ss at 1.62 V and
-20 C. The reference gives every branch a cell's own PG and PD, so that its
current per branch follows a cell. The first proposed sizes (every PG 0.84 um,
a shared PD of 1.28 um) were set on the schematic, where they gave 2.72 cell
currents at the middle code. On the drawn and extracted core the dummy bitline
carries about twice the wire that the schematics estimated, and the split at
SAE rose to 640 to 710 mV (the failure note on the extracted core). The driver
was therefore made stronger and finer: the base branch is four cell pass gates,
each IADJ branch one, and the shared PD three cell pull-downs. A code step is
then about a sixth of a cell current, and the shared PD still limits the
current towards five branches.

The split at sense-enable is roughly the trip drop times C_DBL over m times
C_BL, where m is the driver current in cell currents. At ss and -20 C the
pfet_01v8 threshold is high, so an inverter with a pfet input switches only
after the dummy bitline has fallen about 0.8 V. The trip inverter pairs a wide
0.15 um pfet with a long nfet that barely opposes it, and its static trip drop
is 832 mV at ss_cold and 765 mV at tt. Note that SAE_RAW reaches half VDD about
90 ps after the static trip at ss_cold, when the dummy bitline is nearly empty.
That delay belongs to the fixed part of path B that the replica row's early
launch must cover.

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

The figures below are from ``make dbd-sizing`` on commit f52008c, where the
driver still carried the 3 fF run of SAE_RAW that the macro now places at the
level above, and the real column the 0.38 fF bitline wire that later became
0.45 fF. The run was not repeated after those two changes.

Without mismatch, for one to five enabled branches (``b1`` is the base branch
alone, ``b4`` the base branch and three IADJ branches):

========== ======= ====== ====== ========= ========= ======= ======= ======== ========
Case       cell_ua m      m      delay_ps  delay_ps  trip    drop at split_mv split_mv
                   dbd    stack  dbd       stack     drop mV SAE mV  dbd      stack
========== ======= ====== ====== ========= ========= ======= ======= ======== ========
ss_cold b1 74.3    2.70   0.76   316.5     707.0     832     1521    250      1222
ss_cold b2 74.3    2.90   1.43   307.9     459.2     832     1529    221      578
ss_cold b3 74.3    3.08   2.01   303.2     375.5     832     1534    200      377
ss_cold b4 74.3    3.23   2.54   301.1     334.6     832     1538    184      279
ss_cold b5 74.3    3.36   3.03   300.7     311.5     832     1541    173      220
tt b1      114.9   2.39   0.75   216.5     451.9     765     1576    272      1156
tt b2      114.9   2.62   1.40   207.6     295.7     765     1593    233      554
tt b3      114.9   2.80   1.96   202.3     241.9     765     1605    206      362
tt b4      114.9   2.96   2.47   199.1     214.9     765     1613    188      267
tt b5      114.9   3.09   2.93   197.3     199.1     765     1619    174      208
========== ======= ====== ====== ========= ========= ======= ======= ======== ========

The trip drop and the drop at SAE_RAW are those of the proposed driver. Each
IADJ branch adds 0.13 to 0.20 cell currents, and the split estimate moves by 11
to 29 mV a step at ss_cold.

With mismatch (ss_mm, 1.62 V, -20 C, base branch and three IADJ branches, seeds
1 to 50):

====================== ======== ======= ==========
Figure                 Mean     Sigma   Sigma/mean
====================== ======== ======= ==========
cell_ua                73.82    7.93    10.75%
dbd delay_ps           301.58   3.42    1.13%
dbd_stacked delay_ps   333.47   6.64    1.99%
dbd current (uA)       238.42   4.56    1.91%
dbd_stacked current    189.42   6.83    3.61%
dbd discharge_ps       75.20    2.11    2.80%
dbd_stacked discharge  103.05   5.33    5.17%
dbd split_mv           182.35   31.50   17.27%
dbd_stacked split_mv   275.79   45.18   16.38%
====================== ======== ======= ==========

The sigma over mean of WLSUM to SAE_RAW is 43% lower with the proposed driver
than with the stacked reference, and that of the discharge alone is 46% lower.
The split estimate's sigma is set by the cell's own read current, which varies
by 10.8%. The split bench on the whole replica path, with the extracted core,
remains the binding figure.

The run
-------

``make dbd-sizing`` runs every case above with plain ngspice and the kit's
combined library, two runs at a time, and writes the table to
``build/dbd_sizing/summary.txt``. ``benches/dbd_sizing.sh`` prepares one case
(kit section, temperature, vdd, branch count and seed) and
``benches/dbd_sizing_summary.awk`` collects the figures. The run takes about
11 minutes on two cores.
