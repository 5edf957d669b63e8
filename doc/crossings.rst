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
ae4f30a, with the drawn replica core extracted and every other block from its
schematic, one ngspice thread a run. The 60 runs took 24 CPU-minutes and 12
minutes of wall time, and signoff exited 0 for every one of them.

4 of 60 points failed:

- ff, 1.62 V, -20 C: race lost in the mean
- ff, 1.62 V, 27 C: race lost in the mean
- ff, 1.74 V, -20 C: race lost in the mean
- ff, 1.74 V, 27 C: race lost in the mean

The criterion is largest at ff, 1.62 V, 85 C (criterion 4047641, B - A 0.6 ps).

52 of the 56 points with a criterion lie above that of ss_cold (911).

=======  ============  =========  =========  =========================================
Process  Largest at    Criterion  B - A, ps  Above ss_cold
=======  ============  =========  =========  =========================================
tt       1.74 V, 85 C  9495       12.0       all 12
ss       1.74 V, 85 C  2167       30.6       1.62, 1.74, 1.86 and 1.98 V (27 and 85 C)
ff       1.62 V, 85 C  4047641    0.6        all 8 with a criterion
sf       1.62 V, 85 C  21220      9.0        all 12
fs       1.74 V, 85 C  5882       15.8       all 12
=======  ============  =========  =========  =========================================

=======  ======  =======  ==========  ==========  =========  =========  =============================
Process  VDD, V  Temp, C  Path A, ps  Path B, ps  B - A, ps  Split, mV  Criterion
=======  ======  =======  ==========  ==========  =========  =========  =============================
tt       1.62    -20      1392.4      1414.9      22.5       259.9      3888
tt       1.62    27       1359.2      1378.4      19.2       237.2      5056
tt       1.62    85       1333.2      1347.4      14.2       211.1      8922
tt       1.74    -20      1175.0      1196.3      21.2       282.1      3119
tt       1.74    27       1171.1      1186.5      15.5       244.5      5821
tt       1.74    85       1166.3      1178.3      12.0       222.4      9495
tt       1.86    -20      1026.3      1049.6      23.3       320.8      1989
tt       1.86    27       1034.6      1054.3      19.8       288.8      2785
tt       1.86    85       1044.1      1060.3      16.2       260.7      4208
tt       1.98    -20      915.0       936.1       21.1       335.1      1926
tt       1.98    27       931.5       949.2       17.7       301.4      2823
tt       1.98    85       950.8       964.6       13.8       269.3      4820
ss       1.62    -20      1711.3      1768.9      57.6       353.8      911
ss       1.62    27       1665.4      1713.7      48.3       308.1      1222
ss       1.62    85       1627.0      1665.2      38.2       265.0      1857
ss       1.74    -20      1419.4      1467.9      48.5       367.4      886
ss       1.74    27       1415.0      1453.8      38.8       314.2      1364
ss       1.74    85       1407.7      1438.3      30.6       271.9      2167
ss       1.86    -20      1223.5      1271.8      48.3       408.2      666
ss       1.86    27       1235.8      1276.8      41.0       355.8      941
ss       1.86    85       1247.7      1282.2      34.5       312.7      1344
ss       1.98    -20      1081.3      1122.4      41.1       413.8      720
ss       1.98    27       1103.4      1138.8      35.5       365.5      998
ss       1.98    85       1126.8      1156.2      29.5       321.0      1501
ff       1.62    -20      1154.3      1149.2      -5.1       136.2      failed: race lost in the mean
ff       1.62    27       1139.0      1134.7      -4.3       142.5      failed: race lost in the mean
ff       1.62    85       1126.4      1126.9      0.6        164.3      4047641
ff       1.74    -20      990.2       986.9       -3.3       154.2      failed: race lost in the mean
ff       1.74    27       991.7       989.6       -2.1       162.5      failed: race lost in the mean
ff       1.74    85       995.1       996.1       1.0        178.6      1040506
ff       1.86    -20      872.4       874.9       2.5        203.5      119151
ff       1.86    27       883.8       887.3       3.5        207.3      63511
ff       1.86    85       897.2       902.7       5.5        216.2      26639
ff       1.98    -20      785.0       787.9       2.9        220.0      72640
ff       1.98    27       802.1       805.8       3.7        223.3      47140
ff       1.98    85       821.8       826.4       4.7        226.5      31141
sf       1.62    -20      1431.1      1451.4      20.3       264.5      5030
sf       1.62    27       1365.7      1380.7      15.0       231.4      8391
sf       1.62    85       1312.4      1321.4      9.0        199.3      21220
sf       1.74    -20      1190.6      1211.8      21.2       299.6      3219
sf       1.74    27       1168.2      1181.8      13.6       247.0      7475
sf       1.74    85       1144.3      1153.5      9.2        217.8      15596
sf       1.86    -20      1030.8      1054.0      23.2       343.0      2020
sf       1.86    27       1025.7      1044.2      18.4       298.4      3157
sf       1.86    85       1022.8      1036.6      13.8       260.3      5567
sf       1.98    -20      913.8       935.6       21.8       362.5      1795
sf       1.98    27       921.4       938.6       17.2       314.5      2929
sf       1.98    85       930.5       943.0       12.5       272.8      5583
fs       1.62    -20      1393.3      1420.8      27.5       257.1      2614
fs       1.62    27       1385.4      1410.7      25.3       239.8      3051
fs       1.62    85       1381.0      1401.8      20.8       219.4      4496
fs       1.74    -20      1183.4      1206.5      23.1       270.0      2671
fs       1.74    27       1195.8      1214.7      18.9       244.5      4070
fs       1.74    85       1207.0      1222.8      15.8       226.8      5882
fs       1.86    -20      1036.5      1061.8      25.3       307.0      1721
fs       1.86    27       1056.7      1079.7      23.0       285.4      2155
fs       1.86    85       1078.1      1098.0      19.9       262.6      3004
fs       1.98    -20      926.2       948.2       22.0       318.1      1821
fs       1.98    27       952.2       971.6       19.4       294.1      2448
fs       1.98    85       979.8       995.9       16.1       269.3      3760
=======  ======  =======  ==========  ==========  =========  =========  =============================

Not run
-------

Mismatch samples were not run at any crossing, so no split was judged on its
3-sigma row. Offset, retention, power, checkerboard and the path-B benches were
not run at the crossings.
