Power at 50 MHz over the limit
==============================

Symptom. Power at tt, with writes and reads alternating at 50 MHz, is over the
specification's 200 uW in both designs so far.

========  ===========================================  ========  ==============================
Attempt   Design                                       Power     Run
========  ===========================================  ========  ==============================
1         wordline off through WLEN and the            370 uW    CI run of commit 8a5223c,
          predecoders, transmission-gate registers               power bench at tt
2         latched WLOFF at the row drivers, replica    338 uW    ``make power-blocks`` on
          launched ahead, clocked-inverter registers             commit 8e43726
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

Fix. None is landed. Closing the limit needs the sense amplifier to isolate
its latch from the bitline outside the read, smaller SAE, PRE_N and WLOFF
loads, a row source that does not discharge between cycles, and narrower
output-latch set and clear stages, each with its timing checked again at every
corner. The row stays in the pending list.
