Crossings
=========

The five sign-off corners tie each process corner to one end of the supply and
temperature ranges. The runs on this page put the macro at crossings of those
ranges that the sign-off corners leave out, at the two corners of the
power-good filter against the header, and through three power-down cases that
the sign-off benches do not reach: short PD pulses, IADJ at 0000, and PD at its
setup after a write. They are records kept outside CI.

Every run was made by ``make crossings`` on commit 2d9b549, from the
schematics, one ngspice thread a run and two runs at a time. Each run is one
bench at one corner in its shortest form, with no mismatch samples::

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

===================  =========  ====  =======  =======  =========  ========  ==========  ===========================
Corner               Access,    Bits  Wake,    Rail at  Wake read  WL to     Rail        Rows
                     ns               ns       RDY, %   bits       PRE_N,    asleep, mV
                                                                   ps
===================  =========  ====  =======  =======  =========  ========  ==========  ===========================
``ss_high_cold``     1.403      64    4.258    99.97    16         78.0      1.096       six met, rail_asleep not
                                                                                         measured
``ff_low_hot``       1.547      64    3.720    99.95    16         90.1      1.641       all seven met
``ff_high_cold``     1.046      64    2.854    99.97    16         67.1      0.797       six met, rail_asleep not
                                                                                         measured
``ss_mid_cold``      1.821      64    4.988    99.98    16         104.7     1.335       six met, rail_asleep not
                                                                                         measured
``rc_fast_ss_cold``  2.199      64    4.710    99.98    16         147.6     1.530       six met, rail_asleep not
                                                                                         measured
``rc_slow_ff_hot``   1.113      64    3.995    99.97    16         64.0      1.173       six met, rail_asleep not
                                                                                         measured
===================  =========  ====  =======  =======  =========  ========  ==========  ===========================

At five crossings signoff did not judge the rail_asleep row. It took a figure
under 1.6 mV against a 50 mV limit as one printed without its unit's prefix,
and it asks for ``as_printed = ["rail_asleep_mv"]`` on the read bench. The row
therefore counts as failed there. The figures themselves are well inside the
limit, and the read bench of ``signoff/vicrep.toml`` was left as it is.

The read bench also prints figures that no row judges:

===================  ==================  ==================  ============  ===========
Corner               Unselected WL       SAE_RAW to WL off,  Peak wake     Rail drop in
                     peak, mV            ps                  current, mA   reads, %
===================  ==================  ==================  ============  ===========
``ss_high_cold``     44.9                249.0               10.33         1.77
``ff_low_hot``       32.2                306.0               7.49          1.88
``ff_high_cold``     37.9                192.7               12.88         2.02
``ss_mid_cold``      37.2                316.2               6.57          1.69
``rc_fast_ss_cold``  32.7                376.5               5.00          1.54
``rc_slow_ff_hot``   43.5                223.7               13.16         2.07
===================  ==================  ==================  ============  ===========

Bitline split and read noise margin
-----------------------------------

The split bench (``benches/split.sp``) and the read noise margin bench
(``benches/rnm.sp``) were run at the four process, supply and temperature
crossings. The split row is mean minus 3 sigma over 50 mismatch samples, and
``--samples 0`` leaves it out, so the split below is the nominal figure and
no row judged it. The design aims at a mean split between 10% of VDD and
300 mV at every corner. The nominal split is over 300 mV at both ff
crossings, 475.1 mV at ``ff_low_hot`` (low band code) and 400.8 mV at
``ff_high_cold`` (high band code). The rnm row (at least 130 mV) was met at all
four.

================  =========  ==========  ==========  ==========  ========  ======
Corner            Split, mV  Path A, ps  Path B, ps  WLSUM to    Trip to   RNM,
                                                     trip, ps    SAE, ps   mV
================  =========  ==========  ==========  ==========  ========  ======
``ss_high_cold``  283.7      1005        1018        227.4       100.9     411.6
``ff_low_hot``    475.1      1017        1080        271.8       116.3     273.7
``ff_high_cold``  400.8      712.6       734.9       169.1       74.6      324.7
``ss_mid_cold``   248.2      1315        1330        293.6       126.5     385.9
================  =========  ==========  ==========  ==========  ========  ======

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
``ss_cold``  0.5       0.533       -172          2.212     99.82        16
``ss_cold``  1         1.032       -89           4.210     99.97        0
``ss_cold``  2         2.038       -101          4.348     99.97        0
``ss_cold``  5         5.034       -111          4.703     99.98        0
``ff_hot``   0.2       0.200       -32           0.902     99.84        16
``ff_hot``   0.5       0.503       -8            2.319     99.90        16
``ff_hot``   1         1.005       -9            2.376     99.90        16
``ff_hot``   2         2.002       -9            2.390     99.90        16
``ff_hot``   5         5.002       -9            2.788     99.94        16
===========  ========  ==========  ============  ========  ===========  =========

At ``ff_hot`` all three rows were met (2.788 ns, 99.84%, 96 bits). At
``ss_cold`` pulse_wake (4.703 ns) and pulse_rail (99.82%) were met and
pulse_function was missed with 48 bits of 96. RDY fell and returned after
every pulse, and the read before the pulses and those after the 0.2 and 0.5 ns
pulses were correct. After the 1, 2 and 5 ns pulses every bit of the read was
wrong, which is the previous word left on Q.

A separate run of the 1 ns pulse alone at ``ss_cold``, with inner nodes
probed (a copy of the schedule and deck kept out of the repository), showed
the read cycle taking place. RDY rose 4.47 ns after the PD source began to
fall and CLK followed 0.62 ns later, the wordline of row 3 rose and fell, and
SAE fired.
The gated rail had not collapsed (its lowest level during the pulse was
1.603 V), and on column 0, whose cell held 0, BL was 362 mV below BLB as SAE
rose. The sense amplifier of that column nevertheless pulled OUTB low, the
result for a stored 1, so dout kept Q at 1. During the pulse BLB and the sense
outputs of column 0 stood at 1.675 V, 55 mV above VDD. Neither cause nor fix
was looked for, and no circuit was changed.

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
``ss_cold``  2.272      64    5.610    99.98    16         143.5     1.570
===========  =========  ====  =======  =======  =========  ========  ==========

SAE_RAW to wordline turn-off was 384.3 ps and the unselected wordline peak
32.7 mV.

PD setup after a write
----------------------

``benches/write_busy.sp`` times CLK rising to BUSY falling (the cycle flop's
output inside ctrl, both at 50% of VDD) in four writes at ``fs_cold`` that flip
every cell of their word. The four took 2.233, 2.232, 2.200 and 2.241 ns, and
the slowest, 2.241 ns, with 0.5 ns of margin gives a setup of 2.74 ns, which is
rounded up to 2.75 ns.

``benches/pd_setup.seq`` writes word 5 with 5555 and reads it, writes aaaa in
a cycle whose period is the setup, so that PD rises 2.75 ns after that write's
CLK edge at the bench sources, sleeps for 25 ns, wakes, and reads the word
back at the first RDY. At the pins PD rose 2.653 ns after CLK, because the
bench's clock gate is slower than the PD buffer, so the run tests a setup
0.1 ns shorter than the one chosen. All four rows were met at ``fs_cold``.

================================  ========  ===========
Figure                            Value     Row
================================  ========  ===========
CLK to PD at the pins, ns         2.653
CLK to BUSY falling, ns           2.003
BUSY falling to PD rising, ps     650.4     met (min 0)
Wake, ns                          4.529     met (max 20)
Word read back after the wake     16 bits   met (min 16)
Both reads                        32 bits   met (min 32)
================================  ========  ===========

Not run
-------

Mismatch samples were not run at any crossing, so no split was judged on its
3-sigma row. Offset, retention, power, checkerboard and the path-B benches were
not run at the crossings.
