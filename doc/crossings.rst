Crossings
=========

The five sign-off corners tie each process corner to one end of the supply and
temperature ranges. The runs on this page put the macro at crossings of those
ranges that the sign-off corners leave out, at the two corners of the
power-good filter against the header, and through three power-down cases that
the sign-off benches do not reach: short PD pulses, IADJ at 0000, and PD at its
setup after a write. They are records kept outside CI.

Every run was made on the circuits and benches of commit d512526, with the
drawn replica core extracted and every other block from its schematic, one
ngspice thread a run: ``make crossings CROSSING_JOBS=3`` (three runs at a time,
12 minutes of wall time) for all but the write-busy bench at ss_cold, tt,
sf_hot and ff_hot and the PD setup bench at both corners, which were run after
it with ``benches/crossing.sh BENCH:CORNER`` once the PD setup had been set
from the write-busy runs; ``benches/crossings_summary.sh`` then wrote the
summary of all 28. Each run is one bench at one corner in its shortest form,
with no mismatch samples::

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
``ss_high_cold``     1.426      64    4.407    99.98    16         102.7     1.273       all seven met
``ff_low_hot``       1.679      64    3.785    99.95    16         95.9      2.053       all seven met
``ff_high_cold``     1.123      64    2.911    99.96    16         72.8      0.940       all seven met
``ss_mid_cold``      1.869      64    5.047    99.98    16         135.9     1.565       all seven met
``rc_fast_ss_cold``  2.263      64    4.870    99.98    16         160.3     1.799       all seven met
``rc_slow_ff_hot``   1.203      64    4.080    99.96    16         55.5      1.440       all seven met
===================  =========  ====  =======  =======  =========  ========  ==========  ===============

The read bench also prints figures that no row judges:

===================  ==================  ==================  ============  ===========
Corner               Unselected WL       SAE_RAW to WL off,  Peak wake     Rail drop in
                     peak, mV            ps                  current, mA   reads, %
===================  ==================  ==================  ============  ===========
``ss_high_cold``     43.6                246.1               10.43         1.74
``ff_low_hot``       31.4                270.1               7.58          1.92
``ff_high_cold``     36.9                183.9               13.04         2.00
``ss_mid_cold``      34.6                305.0               6.72          1.71
``rc_fast_ss_cold``  31.6                351.7               5.09          1.66
``rc_slow_ff_hot``   42.8                201.4               13.20         2.09
===================  ==================  ==================  ============  ===========

SAE_RAW to the wordline's 10% fall is longer than the three gate delays
planned at every crossing, as at the sign-off corners (the pending list's
wordline turn-off item).

Bitline split, trim and read noise margin
-----------------------------------------

The split bench (``benches/split.sp``), the trim bench (``python3 -m
vicrep.trim``) and the read noise margin bench (``benches/rnm.sp``) were run at
the four process, supply and temperature crossings. The split row is mean minus
3 sigma over 50 mismatch samples, and ``--samples 0`` leaves it out, so the
split below is the nominal figure with the band's code and no row judged it.
The trim_room row asks that the band's code and both neighbouring codes keep
the nominal split between 10% of VDD and 300 mV. The rnm row (at least 130 mV)
was met at all four.

================  =========  ==========  ==========  ==========  ========  ======
Corner            Split, mV  Path A, ps  Path B, ps  WLSUM to    Trip to   RNM,
                                                     trip, ps    SAE, ps   mV
================  =========  ==========  ==========  ==========  ========  ======
``ss_high_cold``  266.3      1095        1107        300.1       94.6      411.6
``ff_low_hot``    209.8      1259        1270        328.4       108.0     273.7
``ff_high_cold``  249.5      858.3       865         220.8       70.0      324.7
``ss_mid_cold``   277.8      1425        1450        400.2       119.6     385.9
================  =========  ==========  ==========  ==========  ========  ======

The split at every strength, in mV, with the band's code (0111 in every band)
and its room:

================  ======  ======  ======  ======  ======  ====  ==========  ======
Corner            0000    0001    0011    0111    1111    Band  Room, mV    Row
                                                          code
================  ======  ======  ======  ======  ======  ====  ==========  ======
``ss_high_cold``  495.4   404.4   319.8   266.3   224.2   0111  -19.8       missed
``ff_low_hot``    413.2   330.0   254.5   209.8   174.9   0111  12.9        met
``ff_high_cold``  502.2   396.4   303.4   249.5   208.2   0111  -3.4        missed
``ss_mid_cold``   516.5   422.5   334.8   277.8   231.4   0111  -34.8       missed
================  ======  ======  ======  ======  ======  ====  ==========  ======

The trim_room row is missed at three of the four crossings, each time on the
weaker neighbour 0011, over the window's 300 mV by 19.8, 3.4 and 34.8 mV; the
band's code itself lies inside the window at all four, and so does its
stronger neighbour 1111. One IADJ step from 0011 to 0111 moves the split by 53
to 57 mV at these three crossings. No code of the high band can hold both of
its crossings: ss at -20 C needs 0011 under 300 mV and ff at -20 C needs 1111
over 198 mV, and the three codes span from 319.8 mV (ss, 0011) to 208.2 mV (ff,
1111), 112 mV against the window's 102 mV. In the mid band the same span runs
from 334.8 mV at ss, 1.74 V, -20 C to 189.2 mV at tt (the trim bench on commit
5106a92), 146 mV against 126 mV. The case is in the pending list
(``crossing_codes``), and the failure note on the band codes at the crossings
has the analysis.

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
``ss_cold``  0.2       0.212       -9.2          0.407     99.98        16
``ss_cold``  0.5       0.542       -24.9         2.857     99.93        16
``ss_cold``  1         1.039       -44.0         4.391     99.97        16
``ss_cold``  2         2.041       -43.4         4.545     99.98        16
``ss_cold``  5         5.038       -43.2         4.894     99.98        16
``ff_hot``   0.2       0.205       -28.5         1.354     99.90        16
``ff_hot``   0.5       0.505       -54.0         2.348     99.90        16
``ff_hot``   1         1.008       -49.9         2.337     99.89        16
``ff_hot``   2         2.004       -49.8         2.459     99.90        16
``ff_hot``   5         5.004       -49.9         2.711     99.92        16
===========  ========  ==========  ============  ========  ===========  =========

All three rows were met at both corners (slowest wake 4.894 and 2.711 ns,
lowest rail at RDY 99.93 and 99.89%, 96 bits of 96). In the first crossings
run of this record, before the cycle flop's reset pull-up (below), RDY fell
only to 558.8 mV after the 0.2 ns pulse at ``ss_cold`` and rose again 0.365 ns
after PD fell, with the read after it correct; in this run it fell to
-9.2 mV. Why the flop's reset moved RDY on that pulse was not looked into.

In a run on commit 2d9b549, before the core was drawn, the reads after the 1,
2 and 5 ns pulses at ``ss_cold`` returned the previous word (48 bits of 96).
The cause was not found, and the case no longer fails with the extracted core.
It is kept as a row of the sign-off configuration, pd_short_read: a word and
its inverse, the inverse written just before a 1 ns PD pulse and read as RDY
returns, at ss_cold.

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
``ss_cold``  2.364      64    5.776    99.99    16         162.1     1.849
===========  =========  ====  =======  =======  =========  ========  ==========

SAE_RAW to wordline turn-off was 360.1 ps and the unselected wordline peak
31.7 mV.

PD setup after a write
----------------------

``benches/write_busy.sp`` times CLK rising to BUSY falling (the cycle flop's
output inside ctrl) and to WE falling, all at 50% of VDD, in four writes that
flip every cell of words 0 and 15, with a 10 ns period. A write ends at the
later of the two. It was run at the five sign-off corners (ns, slowest of the
four writes):

===========  ===========  =========  ===========
Corner       BUSY low     WE low     Write end
===========  ===========  =========  ===========
``ss_cold``  2.901        2.339      2.901
``fs_cold``  2.341        1.949      2.341
``sf_hot``   2.371        1.953      2.371
``tt``       1.929        1.603      1.929
``ff_hot``   1.489        1.260      1.489
===========  ===========  =========  ===========

BUSY falls after WE at every corner. The slowest write ends 2.901 ns after CLK
at ``ss_cold``; with 0.5 ns of margin the datasheet's PD setup after CLK of a
write is 3.5 ns.

``benches/pd_setup.seq`` writes word 5 with 5555 and reads it, writes aaaa in
a cycle whose period is that setup, so that PD rises 3.5 ns after the write's
CLK edge at the bench sources, sleeps for 25 ns, wakes, and reads the word
back at the first RDY. Its rows (setup_margin on the later of BUSY and WE
falling to PD rising, at least 0 ps; the word after the wake, both reads, and
the wake time) were met at ``ss_cold`` and ``fs_cold``:

==============================================  =========  =========  ===========
Figure                                          ss_cold    fs_cold    Row
==============================================  =========  =========  ===========
CLK to PD at the pins, ns                       3.558      3.541
CLK to the write end, ns                        2.941      2.307
Write end to PD rising, ps                      616.3      1233.0     met (min 0)
Wake, ns                                        5.787      4.636      met (max 20)
Word read back after the wake, bits             16         16         met (min 16)
Both reads, bits                                32         32         met (min 32)
==============================================  =========  =========  ===========

Before this record the cycle flop's reset reached its slave node only through
the master or the slave's 0.42 um keeper, so the write's end moved with the
point where CLK fell: with the PD setup bench's period at 2.75, 3.4, 3.6 and
4 ns, CLK to BUSY at ``fs_cold`` was 2.708, 3.038, 3.126 and 3.322 ns, against
2.863 to 2.893 ns in the write-busy bench's 10 ns cycles (single runs on the
tree of commit ac4fe1b). A reset pull-up on the slave node took BUSY to
2.306 ns with a 4 ns period, 2.319 ns with 2.75 ns and 2.326 to 2.341 ns with
10 ns at ``fs_cold`` (the failure note on the cycle flop's reset). The
datasheet's earlier 2.8 ns came from a run on commit fb5562b, at ``fs_cold``
only and on BUSY alone, before the local clock buffer.

Critical point of the race
--------------------------

The criterion mu_A mu_B / (mu_B - mu_A)^2 of A Novel Dummy Bitline Driver for
Read Margin Improvement in an eSRAM (Section 4, Step 1) is largest at the
race's critical point. Path A is CLK to a 10% VDD split on the selected column
and path B is CLK to SAE, both as the split bench prints them without
mismatch. The design aims to keep the critical point at ``ss_cold`` (ss,
1.62 V, -20 C). Following the paper's steps, the race must be won in the mean
at every point, and the point of largest criterion gets an own split row with
50 samples (``split_critical``), whose samples the margin module reads.

``make critical-point`` runs the split bench at 60 points, each process corner
at 1.62, 1.74, 1.86 and 1.98 V and at -20, 27 and 85 C. Each point keeps the
res and cap corner of its process's sign-off corner (high with ss, low with ff,
nominal with tt, sf and fs) and takes the IADJ code of its supply band.
``python3 -m vicrep.critical_point corners`` writes the points as the corners
of ``build/critical_point/corners.toml``, which includes
``signoff/vicrep.toml``, and each point is one run::

    signoff sim build/critical_point/corners.toml split --corner POINT --samples 0

``python3 -m vicrep.critical_point table`` then reads path_a_ps, path_b_ps and
split_mv from every run's log and computes each point's criterion with
``vicrep.margin``. It writes ``build/critical_point/summary.rst`` and
``table.rst`` and exits with 1 when a run failed or a point lost the race in
the mean. A point loses the race in the mean when B - A is zero or negative,
because SAE then fires before the split reaches 10% of VDD, and its criterion is
undefined.

The summary and the table below are those two files from ``make
critical-point SWEEP_JOBS=4`` on the circuits of commit d512526, with the
drawn replica core extracted and every other block from its schematic, one
ngspice thread a run and four at a time beside the crossings run (about 4
minutes of wall time, 15 minutes of run time summed over the 60 runs).
signoff exited 0 for every run and the table exited 0.

The criterion is largest at fs, 1.98 V, 85 C (criterion 2426420, B - A 0.7 ps).

59 of the 60 points with a criterion lie above that of ss_cold (2135).

=======  ============  =========  =========  ==============================================================
Process  Largest at    Criterion  B - A, ps  Above ss_cold
=======  ============  =========  =========  ==============================================================
tt       1.98 V, 85 C  54308      4.4        all 12
ss       1.98 V, 85 C  38460      5.9        1.62 V (27 and 85 C), 1.74, 1.86 and 1.98 V (-20, 27 and 85 C)
ff       1.98 V, 85 C  22485      6.2        all 12
sf       1.98 V, 85 C  14632      8.6        all 12
fs       1.98 V, 85 C  2426420    0.7        all 12
=======  ============  =========  =========  ==============================================================

=======  ======  =======  ==========  ==========  =========  =========  =========
Process  VDD, V  Temp, C  Path A, ps  Path B, ps  B - A, ps  Split, mV  Criterion
=======  ======  =======  ==========  ==========  =========  =========  =========
tt       1.62    -20      1467.4      1490.2      22.8       260.7      4210
tt       1.62    27       1450.6      1467.8      17.2       229.6      7172
tt       1.62    85       1437.6      1449.6      11.9       203.5      14642
tt       1.74    -20      1242.1      1257.2      15.1       251.4      6813
tt       1.74    27       1250.8      1262.8      12.0       228.9      11005
tt       1.74    85       1261.2      1269.7      8.5        208.3      22374
tt       1.86    -20      1085.3      1095.7      10.4       246.8      11015
tt       1.86    27       1106.2      1114.7      8.4        229.6      17434
tt       1.86    85       1130.3      1136.5      6.2        214.4      33963
tt       1.98    -20      970.1       977.4       7.3        245.7      17704
tt       1.98    27       998.6       1004.7      6.1        233.4      26926
tt       1.98    85       1030.2      1034.6      4.4        220.8      54308
ss       1.62    -20      1704.4      1741.7      37.3       290.1      2135
ss       1.62    27       1678.6      1705.4      26.8       245.8      3995
ss       1.62    85       1657.4      1674.7      17.3       210.0      9306
ss       1.74    -20      1425.1      1450.1      24.9       277.8      3325
ss       1.74    27       1432.8      1451.2      18.4       242.6      6162
ss       1.74    85       1442.3      1454.1      11.8       213.0      14935
ss       1.86    -20      1233.5      1250.9      17.3       270.3      5144
ss       1.86    27       1258.1      1271.1      13.0       242.3      9433
ss       1.86    85       1284.0      1292.4      8.4        217.7      23520
ss       1.98    -20      1094.6      1107.1      12.4       266.3      7831
ss       1.98    27       1128.3      1137.7      9.4        244.0      14436
ss       1.98    85       1163.9      1169.8      5.9        223.5      38460
ff       1.62    -20      1260.7      1279.0      18.3       258.6      4815
ff       1.62    27       1258.6      1271.8      13.2       224.5      9132
ff       1.62    85       1258.6      1270.0      11.4       209.8      12278
ff       1.74    -20      1080.4      1093.4      13.0       253.6      7011
ff       1.74    27       1095.4      1105.0      9.6        226.7      13025
ff       1.74    85       1113.2      1122.2      9.0        217.9      15354
ff       1.86    -20      952.7       961.8       9.1        248.8      11051
ff       1.86    27       977.5       984.9       7.4        231.9      17392
ff       1.86    85       1003.8      1011.2      7.4        226.8      18535
ff       1.98    -20      858.3       865.0       6.7        249.5      16416
ff       1.98    27       888.1       894.1       6.0        239.1      22100
ff       1.98    85       920.2       926.3       6.2        235.7      22485
sf       1.62    -20      1557.0      1589.7      32.7       328.2      2319
sf       1.62    27       1507.9      1532.9      25.0       279.0      3713
sf       1.62    85       1466.8      1484.9      18.2       238.1      6597
sf       1.74    -20      1298.4      1321.1      22.8       309.4      3311
sf       1.74    27       1287.5      1305.9      18.4       273.3      4977
sf       1.74    85       1280.8      1294.4      13.6       239.2      8950
sf       1.86    -20      1123.8      1140.6      16.8       299.5      4525
sf       1.86    27       1133.3      1147.0      13.7       269.3      6906
sf       1.86    85       1144.3      1155.0      10.7       243.4      11501
sf       1.98    -20      998.4       1011.1      12.7       293.2      6285
sf       1.98    27       1018.4      1029.2      10.8       270.5      9019
sf       1.98    85       1040.8      1049.4      8.6        249.0      14632
fs       1.62    -20      1417.1      1431.6      14.6       213.5      9543
fs       1.62    27       1424.0      1434.5      10.4       195.1      18741
fs       1.62    85       1432.0      1438.0      6.0        179.1      56819
fs       1.74    -20      1210.3      1219.2      8.9        211.8      18670
fs       1.74    27       1233.2      1239.7      6.5        198.6      36632
fs       1.74    85       1257.8      1261.3      3.6        186.0      124479
fs       1.86    -20      1062.9      1068.2      5.2        212.0      41351
fs       1.86    27       1094.2      1098.1      3.8        203.0      82342
fs       1.86    85       1127.5      1129.3      1.9        193.4      356450
fs       1.98    -20      953.5       956.3       2.9        214.4      111870
fs       1.98    27       989.0       991.0       2.0        208.1      240187
fs       1.98    85       1027.8      1028.4      0.7        200.9      2426420
=======  ======  =======  ==========  ==========  =========  =========  =========

The race is won in the mean at all 60 points, so the sweep's first condition
holds. The largest criterion is at fs, 1.98 V, 85 C, with B - A of 0.7 ps in
the nominal run and a split of 200.9 mV; the sign-off configuration's own row
``split_critical`` stands there with 50 samples (``--corner fs_cold --at
vdd=1.98 --at temp=85``), and the CI run named in the README gives its figure
and the margin module's report. ss_cold's criterion (2135) is the smallest of
the 60, so the design does not make ss_cold the critical point. The same
sweep on commit 163ff2a, before the cycle flop's reset pull-up, named the
same point (criterion 2921763, B - A 0.6 ps); the pull-up moves CLK to BUSY,
which both paths share, by about 4 ps.

The criterion climbs towards fs at high supply and heat because the lead of
copies of path B's fixed gates scales unlike its originals. From ss to ff at
1.98 V and -20 C (the sweep on commit 163ff2a; this sweep gives the same
B - A there within 0.1 ps) g1 scales by 0.708 and its copy by 0.782, the SAE
stage's inverter by 0.722 and its copy by 0.779, and the row and the replica
row by 0.718 and 0.748, so that B - A at 1.98 V and -20 C runs from 2.9 ps at fs to 12.7 ps at
sf, against the 5 ps spread planned. The pending list keeps this as
``lead_tracking``.

Not run
-------

Mismatch samples were not run at any crossing, so no split was judged on its
3-sigma row. Offset, retention, power, checkerboard and the path-B benches were
not run at the crossings.
