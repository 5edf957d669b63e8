Power at 50 MHz over the limit
==============================

Symptom. Power at tt, with writes and reads alternating at 50 MHz, is over the
specification's 200 uW in every design so far.

========  ===========================================  ========  ==============================
Attempt   Design                                       Power     Run
========  ===========================================  ========  ==============================
1         wordline off through WLEN and the            370 uW    CI run of commit 8a5223c,
          predecoders, transmission-gate registers               power bench at tt
2         latched WLOFF at the row drivers, replica    338 uW    ``make power-blocks`` on
          launched ahead, clocked-inverter registers             commit 8e43726
3         WE ended by the write extension, so the      301 uW    CI run of commit c8474b0,
          write drivers release before precharge                 power bench at tt
          returns
========  ===========================================  ========  ==============================

Cause. The second design removed the precharge fight and most of the long
wordline, which gave only 32 uW back. The split by block (``make
power-blocks``, the power deck on a copy of the macro top with a 0 V sense
source in each block's supply, averaged over each 20 ns cycle) shows where the
rest goes. No block draws a static current: every block is below 0.3 uW over
the last 5 ns of each cycle.

=========  =============  ============  ================================================
Block      Write cycle    Read cycle    Main loads
=========  =============  ============  ================================================
array      128 uW         100 uW        16 bitlines swung fully in a write, and the
                                        sense amplifiers' latch and output nodes in a read
ctrl       88 uW          100 uW        SAE into 16 sense amplifiers, PRE_N into 17
                                        precharge cells, WE into 16 write drivers, WLOFF
                                        and its 4 um AOI stage
decoder    42 uW          30 uW         selected row and the copy row every cycle, and
                                        the gated row source with 17 pfet diffusions
registers  47 uW          40 uW         22 flops' clock and the data and address lines
dout       0              61 uW         16 Q pins toggling with alternating data, and the
                                        set and clear nodes of the output latches
replica    21 uW          22 uW         the dummy bitline emptied every cycle, and WLSUM
=========  =============  ============  ================================================

Per cycle ctrl alone takes about 1 pC from the supply. Estimated from the
device widths, SAE (about 190 fF, in reads), PRE_N (about 105 fF), WE (about
115 fF, in writes) and the WLOFF and AOI nodes account for most of it. A write
takes about 160 fC per column, more than the bitline's own capacitance
explains by estimate. The sense amplifier's latch nodes, which follow the
bitline through its isolation devices while SAE is low, are the likely rest;
no run has separated them.

Fix. The third attempt removes the fight between precharge and the write
drivers. WE was the AND of the write enable and PRE_N, so it fell two stages
after PRE_N had turned the 17 precharge cells on, and for that time each
column's precharge pull-up drove into a write driver that still held its
bitline low. WE is now also gated by extb, which falls one stage after the
write extension ends, so the write drivers release as the wordline turns off,
ahead of precharge, and the bitline stays low on its own capacitance until
precharge returns. The array gave back 23 uW and nothing else moved. Power at tt was 313.8 uW in the
power bench with its step capped at 1 ns, and is 301.2 uW with the 100 ps cap in the CI run of
commit c8474b0 (300.2 uW summed by block with ``make power-blocks`` on commit f615ebc, the same
circuit, with the array at 81.6 uW and ctrl at 92.7 uW). The table below was made with the 1 ns cap. The split by block over the four measured cycles, from ``make
power-blocks`` on commit 81f0c3f (before) and ecb2985 (after), is:

=========  ========  ========
Block      Before    After
=========  ========  ========
array      115.2 uW  92.0 uW
ctrl       94.4 uW   94.5 uW
decoder    36.5 uW   36.5 uW
registers  40.3 uW   40.3 uW
dout       30.3 uW   30.3 uW
replica    21.5 uW   21.5 uW
total      338.1 uW  315.0 uW
=========  ========  ========

The change keeps the read and split figures. Read at tt gives 64 bits, 16
bits after wake-up, 1.44 ns access, 85 ps from wordline to precharge and a
38 mV unselected wordline peak, and at fs_cold 64 bits, 16 bits, 1.81 ns,
104 ps and 32 mV (``signoff sim signoff/vicrep.toml read --corner tt`` and
``--corner fs_cold``). The split at SAE is 298.4 mV at tt and 332.6 mV at
ss_cold against 333.0 mV before (``signoff sim signoff/vicrep.toml split
--samples 0``). Gating WE by the run latch instead moved the replica launch,
and narrower set and clear stages in dout lost bits (see their own failure
notes).

The limit is still missed by about 100 uW. Closing it needs the sense amplifier to
isolate its latch from the bitline outside the read, smaller SAE, PRE_N and
WLOFF loads, a row source that does not discharge between cycles, and less
charge in the 22 flops' local clock inverters, each with its timing checked
again at every corner. The row stays in the pending list.

With the replica core drawn and extracted, power rose to 331 uW at tt in the
sign-off run of the landing that drew it. The dummy bitline carries twice the
wire of the schematic estimate and is discharged by a stronger driver, the
replica lead's four stages are three times wider to cut their mismatch, and
every real bitline carries the wire taken from the drawn column. No further
attempt on power was made in that landing.

After the replica tracking repairs (the local clock buffer, the lead of copies
of path B's fixed gates, the twenty-unit driver) power stood at 372.9 uW at tt
in the clean-clone CI run of commit 53c754b. No attempt on power was made in
that landing; the structural cuts of design review row C4 come next.
