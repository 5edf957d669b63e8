Crossings
=========

The five sign-off corners tie each process corner to one end of the supply and
temperature ranges. The runs on this page put the macro at crossings of those
ranges that the sign-off corners leave out, at the two corners of the
power-good filter against the header, and through three power-down cases that
the sign-off benches do not reach: short PD pulses, IADJ at 0000, and PD at its
setup after a write. They are records kept outside CI.

Every run was made by ``make crossings`` on commit fb5562b, with the drawn
replica core extracted and every other block from its schematic, one ngspice
thread a run and two runs at a time. Each run is one bench at one corner in its
shortest form, with no mismatch samples::

    signoff sim benches/crossings.toml BENCH --corner CORNER --samples 0

``benches/crossings.toml`` includes ``signoff/vicrep.toml`` and adds the
crossing corners, the benches of this page, and rows for those benches with the
limits of the sign-off rows they stand beside. Every met or missed below is
signoff's own verdict on a row, printed in ``build/crossings/summary.txt`` with
the figures. A figure that no row names is given for reference only.

Corners
-------

The four process, supply and temperature crossings keep the filter corner that
the sign-off corner of their process carries (high with ss, low with ff), so
that only the supply and the temperature move. ``ss_mid_cold`` sits at 1.74 V,
the bottom of the mid band, so the mid band's IADJ code is run on the slow cold
process. The two filter crossings pair the fastest filter with the slowest
header and the slowest filter with the fastest header.

====================  =======  ======  =========  =======
Corner                Process  VDD, V  Temp, C    Res/cap
====================  =======  ======  =========  =======
``ss_high_cold``      ss       1.98    -20        high
``ff_low_hot``        ff       1.62    85         low
``ff_high_cold``      ff       1.98    -20        low
``ss_mid_cold``       ss       1.74    -20        high
``rc_fast_ss_cold``   ss       1.62    -20        low
``rc_slow_ff_hot``    ff       1.98    85         high
====================  =======  ======  =========  =======

Read
----

The read bench (``benches/read.sp``) was run at the six crossings. Its rows
are access (at most 5 ns), function_corners (at least 64 bits), wake (at most
20 ns), wake_rail (at least 95%), wake_read (at least 16 bits),
wl_to_precharge (at least 0 ps) and rail_asleep (at most 50 mV).

===================  =========  ====  =======  =======  =========  ========  ==========  ===============
Corner               Access,    Bits  Wake,    Rail at  Wake read  WL to     Rail        Rows
                     ns               ns       RDY, %   bits       PRE_N,    asleep, mV
                                                                   ps
===================  =========  ====  =======  =======  =========  ========  ==========  ===============
``ss_high_cold``     1.509      64    4.306    99.98    16         96.8      1.183       all seven met
``ff_low_hot``       1.579      64    3.745    99.95    16         83.6      1.869       all seven met
``ff_high_cold``     1.093      64    2.862    99.97    16         72.4      0.869       all seven met
``ss_mid_cold``      1.962      64    4.998    99.98    16         122.9     1.456       all seven met
``rc_fast_ss_cold``  2.331      64    4.804    99.98    16         148.3     1.674       all seven met
``rc_slow_ff_hot``   1.154      64    4.048    99.97    16         52.7      1.320       all seven met
===================  =========  ====  =======  =======  =========  ========  ==========  ===============

An earlier run on commit 2d9b549 could not judge the rail_asleep row at five
of these crossings, because signoff took a figure under 1.6 mV against a 50 mV
limit as one printed without its unit's prefix. The read bench now lists
``rail_asleep_mv`` as printed in its unit.

The read bench also prints figures that no row judges:

===================  ==================  ==================  ============  ===========
Corner               Unselected WL       SAE_RAW to WL off,  Peak wake     Rail drop in
                     peak, mV            ps                  current, mA   reads, %
===================  ==================  ==================  ============  ===========
``ss_high_cold``     43.8                264.9               10.40         1.72
``ff_low_hot``       31.8                287.1               7.55          1.81
``ff_high_cold``     37.2                191.3               12.98         1.92
``ss_mid_cold``      36.5                325.1               6.63          1.64
``rc_fast_ss_cold``  32.0                374.5               5.04          1.58
``rc_slow_ff_hot``   43.1                213.9               13.24         2.03
===================  ==================  ==================  ============  ===========

Bitline split, trim and read noise margin
-----------------------------------------

The split bench (``benches/split.sp``), the trim bench (``python3 -m
vicrep.trim``) and the read noise margin bench (``benches/rnm.sp``) were run at
the four process, supply and temperature crossings. The split row is mean minus
3 sigma over 50 mismatch samples, and ``--samples 0`` leaves it out, so the
split below is the nominal figure with the band's code and no row judged it.
The trim_room row asks that the band's code and both neighbouring codes keep
the mean split between 10% of VDD and 300 mV. The rnm row (at least 130 mV) was
met at all four.

================  =========  ==========  ==========  ==========  ========  ======
Corner            Split, mV  Path A, ps  Path B, ps  WLSUM to    Trip to   RNM,
                                                     trip, ps    SAE, ps   mV
================  =========  ==========  ==========  ==========  ========  ======
``ss_high_cold``  421.9      1086        1128        286.2       99.8      411.6
``ff_low_hot``    168.6      1132        1134        304.1       113.8     273.7
``ff_high_cold``  236.6      794.2       799.1       203.8       73.8      324.7
``ss_mid_cold``   373.8      1422        1472        372.0       125.3     385.9
================  =========  ==========  ==========  ==========  ========  ======

The split at every strength, in mV, with the band's code and its room:

================  ======  ======  ======  ======  ======  ====  ==========  ======
Corner            0000    0001    0011    0111    1111    Band  Room, mV    Row
                                                          code
================  ======  ======  ======  ======  ======  ====  ==========  ======
``ss_high_cold``  630.7   493.8   421.9   386.9   357.2   0011  -193.8      missed
``ff_low_hot``    352.4   241.0   192.9   168.6   146.7   0111  -15.3       missed
``ff_high_cold``  432.3   293.2   236.6   206.5   176.4   0011  6.8         met
``ss_mid_cold``   610.1   476.9   411.9   373.8   349.3   0111  -111.9      missed
================  ======  ======  ======  ======  ======  ====  ==========  ======

The trim_room row is missed at three of the four crossings. Slow process and
cold at 1.74 or 1.98 V give splits far over 300 mV with the codes that fast or
typical process needs in the same band, and fast process and hot at 1.62 V
gives 147 mV at 1111, under 10% of VDD, with the code that ss_cold needs. No
code of the five holds the window at both ends of a band. The replica lead's
long devices do not scale with process and temperature like the gates of path
B that it stands for, and one IADJ branch moves the split by only 20 to 40 mV
(design review rows D1 to D3). The case is listed as open in the pending list.

PD pulses
---------

``benches/pd_pulse.seq`` writes word 3, pulses PD for 0.2, 0.5, 1, 2 and 5 ns,
lets RDY launch the read, and reads the word back, five times with the data
alternating (after one write and read that set Q to the inverse). A read that
does not happen leaves the previous word on Q, so it counts no bits. The deck
(``benches/pd_pulse.sp``) prints, for each pulse, the width at the PD pin, the
lowest RDY level from PD rising to 20 ns after PD falls, PD falling to RDY
rising, and the gated rail as a share of VDD at RDY. Its rows are pulse_wake
(slowest wake of the five, at most 20 ns), pulse_rail (lowest rail at RDY, at
least 95%) and pulse_function (all six reads, at least 96 bits). It was run at
``ss_cold`` and ``ff_hot``.

===========  ========  ==========  ============  ========  ===========  =========
Corner       Pulse,    Width at    Lowest RDY,   Wake, ns  Rail at      Read bits
             ns        pin, ns     mV                      RDY, %
===========  ========  ==========  ============  ========  ===========  =========
``ss_cold``  0.2       0.201       -148          0.348     99.99        16
``ss_cold``  0.5       0.533       -175          2.213     99.82        16
``ss_cold``  1         1.032       -89           4.211     99.97        16
``ss_cold``  2         2.038       -101          4.348     99.97        16
``ss_cold``  5         5.035       -115          4.705     99.98        16
``ff_hot``   0.2       0.200       -32           0.902     99.84        16
``ff_hot``   0.5       0.503       -8            2.319     99.90        16
``ff_hot``   1         1.005       -9            2.377     99.90        16
``ff_hot``   2         2.002       -9            2.390     99.90        16
``ff_hot``   5         5.002       -9            2.787     99.94        16
===========  ========  ==========  ============  ========  ===========  =========

All three rows were met at both corners (slowest wake 4.705 and 2.787 ns,
lowest rail at RDY 99.82 and 99.84%, 96 bits of 96).

In the earlier run on commit 2d9b549, before the core was drawn, the reads
after the 1, 2 and 5 ns pulses at ``ss_cold`` returned the previous word
(48 bits of 96). A probed run of the 1 ns pulse showed the read cycle taking
place with BL 362 mV below BLB on a column whose cell held 0, yet that
column's sense amplifier resolved to 1, with the bitlines and sense nodes left
at 1.675 V, 55 mV above VDD, by the pulse. The cause was not found, and the
case no longer fails with the extracted core, the resized driver and the new
lead. It is kept as a row of the sign-off configuration, pd_short_read: a word
and its inverse, the inverse written just before a 1 ns PD pulse and read as
RDY returns, at ss_cold.

IADJ 0000
---------

``benches/read_iadj0.sp`` is the read bench with every IADJ pin tied low in
every band, so the replica is discharged by the base branch alone. It was run at
``ss_cold``, where it is slowest. All seven rows were met with the limits of
the read rows.

===========  =========  ====  =======  =======  =========  ========  ==========
Corner       Access,    Bits  Wake,    Rail at  Wake read  WL to     Rail
             ns               ns       RDY, %   bits       PRE_N,    asleep, mV
                                                           ps
===========  =========  ====  =======  =======  =========  ========  ==========
``ss_cold``  2.412      64    5.615    99.98    16         154.8     1.719
===========  =========  ====  =======  =======  =========  ========  ==========

SAE_RAW to wordline turn-off was 386.6 ps and the unselected wordline peak
32.1 mV.

PD setup after a write
----------------------

``benches/write_busy.sp`` times CLK rising to BUSY falling (the cycle flop's
output inside ctrl, both at 50% of VDD) in four writes at ``fs_cold`` that flip
every cell of their word. The four took 2.282, 2.294, 2.295 and 2.290 ns. The
slowest with 0.5 ns of margin gives a setup of 2.8 ns.

``benches/pd_setup.seq`` writes word 5 with 5555 and reads it, writes aaaa in
a cycle whose period is 2.75 ns, so that PD rises 2.75 ns after that write's
CLK edge at the bench sources, sleeps for 25 ns, wakes, and reads the word
back at the first RDY. At the pins PD rose 2.653 ns after CLK, because the
bench's clock gate is slower than the PD buffer, so the run tests a setup
0.15 ns shorter than the 2.8 ns above. All four rows were met at ``fs_cold``.

================================  ========  ===========
Figure                            Value     Row
================================  ========  ===========
CLK to PD at the pins, ns         2.653
CLK to BUSY falling, ns           2.103
BUSY falling to PD rising, ps     550.4     met (min 0)
Wake, ns                          4.534     met (max 20)
Word read back after the wake     16 bits   met (min 16)
Both reads                        32 bits   met (min 32)
================================  ========  ===========

Critical point of the race
--------------------------

The criterion mu_A mu_B / (mu_B - mu_A)^2 of A Novel Dummy Bitline Driver for
Read Margin Improvement in an eSRAM (Section 4, Step 1) is largest at the
race's critical point. Path A is CLK to a 10% VDD split on the selected column
and path B is CLK to SAE, both as the split bench prints them without
mismatch. The design is meant to keep the critical point at ``ss_cold`` (ss,
1.62 V, -20 C).

``make critical-point`` runs the split bench at 60 points, each process corner
at 1.62, 1.74, 1.86 and 1.98 V and at -20, 27 and 85 C. Each point keeps the
res and cap corner of its process's sign-off corner (high with ss, low with ff,
nominal with tt, sf and fs) and takes the IADJ code of its supply band.
``python3 -m vicrep.critical_point corners`` writes the points as the corners
of ``build/critical_point/corners.toml``, which includes
``signoff/vicrep.toml``, and each point is one run, two at a time::

    signoff sim build/critical_point/corners.toml split --corner POINT --samples 0

``python3 -m vicrep.critical_point table`` then reads path_a_ps, path_b_ps and
split_mv from every run's log and computes each point's criterion with
``vicrep.margin``. It writes ``build/critical_point/summary.rst`` and
``table.rst`` and exits with 1 when a run failed or a point lost the race in
the mean. A point loses the race in the mean when B - A is zero or negative,
because SAE then fires before the split reaches 10% of VDD, and its criterion is
undefined. Failed points stay in the table with their reason and are left out
of the choice.

The summary and the table below are those two files from the run on commit
0680760, with the drawn replica core extracted and every other block from its
schematic, one ngspice thread a run. The 60 runs took 18 CPU-minutes and 9.4
minutes of wall time, and signoff exited 0 for every one of them. The local
clock buffer and the WE gating that came after that commit change neither
path's structure after BUSY, and the sweep was not repeated on them.

2 of 60 points failed:

- ff, 1.86 V, -20 C: race lost in the mean
- ff, 1.98 V, -20 C: race lost in the mean

The criterion is largest at ff, 1.74 V, -20 C (criterion 3394646, B - A 0.7 ps).

52 of the 58 points with a criterion lie above that of ss_cold (2162).

=======  =============  =========  =========  =========================================================
Process  Largest at     Criterion  B - A, ps  Above ss_cold
=======  =============  =========  =========  =========================================================
tt       1.98 V, -20 C  59701      4.7        all 12
ss       1.98 V, -20 C  8233       14.4       1.74 V (-20 and 27 C), 1.86 and 1.98 V (-20, 27 and 85 C)
ff       1.74 V, -20 C  3394646    0.7        all 10 with a criterion
sf       1.98 V, -20 C  39582      6.0        all 12
fs       1.98 V, -20 C  34897      6.0        1.62 V (-20 C), 1.74, 1.86 and 1.98 V (-20, 27 and 85 C)
=======  =============  =========  =========  =========================================================

=======  ======  =======  ==========  ==========  =========  =========  =============================
Process  VDD, V  Temp, C  Path A, ps  Path B, ps  B - A, ps  Split, mV  Criterion
=======  ======  =======  ==========  ==========  =========  =========  =============================
tt       1.62    -20      1723.2      1744.7      21.5       255.6      6504
tt       1.62    27       1696.9      1723.0      26.1       263.5      4292
tt       1.62    85       1678.5      1706.0      27.5       256.5      3800
tt       1.74    -20      1461.5      1476.4      14.9       250.2      9772
tt       1.74    27       1467.3      1484.0      16.7       250.5      7789
tt       1.74    85       1473.3      1493.7      20.4       256.3      5288
tt       1.86    -20      1280.0      1288.2      8.2        234.1      24644
tt       1.86    27       1299.5      1311.1      11.6       246.8      12618
tt       1.86    85       1320.5      1335.7      15.1       255.8      7705
tt       1.98    -20      1146.0      1150.7      4.7        228.7      59701
tt       1.98    27       1173.9      1181.6      7.7        242.9      23273
tt       1.98    85       1204.1      1215.0      11.0       254.7      12179
ss       1.62    -20      2018.0      2061.9      43.9       311.5      2162
ss       1.62    27       1978.0      2026.6      48.7       309.0      1694
ss       1.62    85       1947.0      1998.8      51.8       299.1      1450
ss       1.74    -20      1689.4      1721.2      31.8       304.8      2881
ss       1.74    27       1693.5      1727.3      33.8       296.9      2566
ss       1.74    85       1696.3      1733.2      37.0       291.7      2152
ss       1.86    -20      1465.9      1487.2      21.2       288.4      4828
ss       1.86    27       1488.8      1513.0      24.2       288.7      3856
ss       1.86    85       1510.4      1538.2      27.8       289.1      3000
ss       1.98    -20      1303.0      1317.4      14.4       277.2      8233
ss       1.98    27       1335.8      1353.3      17.5       282.6      5937
ss       1.98    85       1369.7      1390.6      20.9       286.4      4340
ff       1.62    -20      1478.1      1483.6      5.5        190.7      73293
ff       1.62    27       1469.7      1480.1      10.4       211.3      19996
ff       1.62    85       1462.6      1478.7      16.1       229.8      8374
ff       1.74    -20      1271.0      1271.6      0.7        178.2      3394646
ff       1.74    27       1281.8      1287.4      5.5        204.2      53767
ff       1.74    85       1293.9      1306.0      12.1       233.3      11466
ff       1.86    -20      1122.5      1120.9      -1.6       175.3      failed: race lost in the mean
ff       1.86    27       1143.6      1146.9      3.3        206.0      122661
ff       1.86    85       1168.0      1177.0      9.0        236.0      16822
ff       1.98    -20      1012.5      1009.3      -3.2       174.3      failed: race lost in the mean
ff       1.98    27       1040.0      1041.4      1.4        207.5      560575
ff       1.98    85       1071.3      1077.8      6.5        237.9      27161
sf       1.62    -20      1837.0      1857.6      20.6       265.8      8057
sf       1.62    27       1770.8      1793.7      22.9       269.2      6036
sf       1.62    85       1715.6      1739.3      23.7       261.5      5312
sf       1.74    -20      1534.9      1550.0      15.0       262.7      10504
sf       1.74    27       1517.0      1533.9      16.9       265.2      8148
sf       1.74    85       1498.4      1516.9      18.5       262.7      6655
sf       1.86    -20      1332.4      1342.6      10.1       253.8      17364
sf       1.86    27       1334.5      1345.9      11.5       255.4      13676
sf       1.86    85       1339.5      1353.8      14.3       263.2      8819
sf       1.98    -20      1184.8      1190.7      6.0        242.1      39582
sf       1.98    27       1201.0      1209.3      8.2        252.9      21391
sf       1.98    85       1219.1      1230.2      11.1       264.2      12151
fs       1.62    -20      1662.5      1692.0      29.4       263.4      3246
fs       1.62    27       1665.2      1702.2      36.9       273.8      2079
fs       1.62    85       1671.8      1709.1      37.3       262.7      2053
fs       1.74    -20      1422.7      1441.5      18.8       252.5      5796
fs       1.74    27       1445.5      1467.8      22.3       256.7      4266
fs       1.74    85       1468.7      1495.1      26.3       260.5      3163
fs       1.86    -20      1251.8      1262.3      10.5       238.0      14197
fs       1.86    27       1283.2      1298.2      15.0       251.5      7413
fs       1.86    85       1317.4      1336.0      18.6       258.2      5060
fs       1.98    -20      1123.4      1129.5      6.0        232.0      34897
fs       1.98    27       1160.5      1170.3      9.7        246.8      14316
fs       1.98    85       1201.2      1214.2      13.0       255.7      8643
=======  ======  =======  ==========  ==========  =========  =========  =============================

The design does not keep the critical point at ``ss_cold``. With the lead built
of copies of the fixed gates and the driver cut off at the trip, the split
tracks the cell from ss to ff at 1.62 V and 85 C (312 and 230 mV nominal at
code 0111), but the fast corner at -20 C keeps the least margin, and at 1.86
and 1.98 V there the split at SAE (175 and 174 mV) stays under 10% of VDD. The
project's own split rows stand at ff with 1.62 V and 85 C and at sf_hot, with
50 samples each. The cold fast points have no row and stand in the pending
list.

Band codes at the crossings
---------------------------

The trim bench was run at the four crossings that share a band's code with the
sign-off corners, one run each of ``signoff sim benches/crossings.toml trim
--corner CROSSING --samples 0`` on commit d4001aa. The split in mV at each IADJ
strength (the band's code 0111 in bold) and the room of that code and both
neighbours inside the window:

==========================  ====  ====  ====  =========  ====  ========
Crossing                    0000  0001  0011  0111       1111  Room, mV
==========================  ====  ====  ====  =========  ====  ========
ss, 1.98 V, -20 C (high)    455   342   295   **277**    264   4.7
ff, 1.62 V, 85 C (low)      363   272   238   **230**    223   60.9
ff, 1.98 V, -20 C (high)    329   220   182   **174**    168   -29.7
ss, 1.74 V, -20 C (mid)     481   369   322   **305**    291   -22.1
==========================  ====  ====  ====  =========  ====  ========

Two crossings hold the window and two do not. At 1.74 V the mid band's code
leaves 305 mV at ss and -20 C, over the window's 300 mV, and at 1.98 V the
high band's code leaves 174 mV at ff and -20 C, under 10% of VDD. The high
band's spread from ss to ff at -20 C (103 mV at code 0111) is wider than its
window (102 mV), so no one code holds it, and the pending list keeps the item.

The same four runs on commit 7722c47's tree, after the split deck came to set
the start state of every cell of its column and row (the failure note on the
split deck's metastable cells), with the crossing configuration's solver:

==========================  ====  ====  ====  =========  ====  ========
Crossing                    0000  0001  0011  0111       1111  Room, mV
==========================  ====  ====  ====  =========  ====  ========
ss, 1.98 V, -20 C (high)    455   341   295   **277**    264   5.4
ff, 1.62 V, 85 C (low)      362   272   238   **230**    222   60.4
ff, 1.98 V, -20 C (high)    329   220   182   **174**    168   -29.8
ss, 1.74 V, -20 C (mid)     469   357   309   **292**    278   -9.3
==========================  ====  ====  ====  =========  ====  ========

The mid band's code now leaves 292 mV at ss, 1.74 V and -20 C, inside the
window, but its weaker neighbour 0011 gives 309 mV, over it; the high band is
unchanged. The critical-point sweep was not repeated on this tree.

Not run
-------

Mismatch samples were not run at any crossing, so no split was judged on its
3-sigma row. Offset, retention, power, checkerboard and the path-B benches were
not run at the crossings.
