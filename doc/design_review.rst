Design review
=============

The plan was reviewed before design work by reviewers who had no part in it
and were given only the specification, the plan and the locked rows. They
worked concrete cases by hand against the kit's models and Liberty files and
ran no circuit simulation. Every fault they could show is listed below with the
fix that the plan and the circuits carry, and the test or run that covers it.
A row marked *waits* has its fix in the circuits but no run of its own yet.

.. list-table::
   :header-rows: 1
   :widths: 4 32 6 30 28

   * - Row
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - WLSUM rose with WLEN and skipped the decoder, so at ss_cold four DBD
       branches fired SAE about 250 ps before the wordline and the split was
       0 mV, while one branch gave no averaging against mismatch.
     - serious
     - WLSUM comes from a replica row (a predecoder gate and a wordline
       driver loaded with 32 pass gates and the row wire). The trip inverter
       and one SAE stage are inside path B.
     - split bench from CLK at tt, and one 50-sample run at ss_cold (see
       the results below). Read at every corner with the first-choice IADJ
       codes waits for the trim search.
   * - S2
     - The split bench left out ctrl, the predecoder and the SAE buffer,
       each worth 160 to 300 mV of split, so the row could pass with the
       macro's split near zero.
     - serious
     - The split netlist runs from CLK through ctrl, a predecoder, the
       replica row, a fully loaded real row, the core, one column and the
       SAE stage with 15 more sense-amplifier loads.
     - split bench at tt against BL minus BLB probed at SAE in the macro
       read bench at tt.
   * - S3
     - A register's CLK to Q at ss_cold (0.65 to 0.8 ns) was later than
       WLEN (0.35 ns), so the previous wordline opened for about 0.4 ns and
       a write there overwrote the old word.
     - serious
     - The 22 input registers and the cycle flop are one flop cell on one
       clock net, and BUSY is the cycle flop gated by the registered CEN,
       so WLEN follows the slowest register. The predecoder enable passes
       one matched inverter.
     - read bench, order 0, 5, 10, 15 with alternating data, at every
       corner, with the peak of each unselected wordline printed.
   * - S4
     - The locked skew corners were the benign ones, because in this kit
       sf is fast nfet and slow pfet.
     - serious
     - The locked skew corners are sf_hot and fs_cold. The write extension
       is sized at fs_cold and the read margin target is set at sf_hot.
     - rnm and read at every locked corner.
   * - S5
     - A PD pulse shorter than the SLEEP edge reset the sequencer while the
       filter stayed charged, so no PGOOD edge came and RDY stayed low.
     - serious
     - PD discharges the filter and forces PGOOD low itself, and the
       release latch is set by the PGOOD level while PD is low.
     - *waits*: the sequencer bench case and the PD pulse runs at ss_cold
       and ff_hot.
   * - S6
     - No Schmitt threshold can sit at 95% of VDD, and with a MOS filter
       capacitor RDY rose with VVDD at 86 to 93%.
     - serious
     - Linear filter (poly resistor and MIM capacitor), rising threshold at
       0.6 VDD or more, crossing at least 0.5 ns after VVDD reaches 95%.
     - wake bench (rail_pct) at every corner; the low-RC runs against a slow
       header *wait*.
   * - S7
     - 22 kit flops at about 40 fJ a cycle took 45 uW, and the total came
       to 180 to 196 uW against 200 uW.
     - serious
     - Own flop cell with about 2 fF of clock load, and the wordline drops
       within three gate delays of SAE_RAW.
     - power bench at tt.
   * - S8
     - At about 10 s a macro cycle the benches came to 80 to 135 CPU-minutes,
       and the checker alone to 25 to 40 minutes with a 10 ps step cap.
     - serious
     - Read bench of 8 cycles, checker at a 10 ns period with no idle time,
       no step cap below the edges' need.
     - CPU time of each bench in the README, from the CI run.
   * - M1
     - A 10 ohm header drew 35 to 70 mA when it opened, and the rail decayed
       only by leakage, so no wake started from a collapsed rail.
     - moderate
     - Two-stage header, weak stage first, with a weak clamp that holds
       VVDD at VSS in power-down.
     - wake bench from the clamped rail at every corner with the peak pin
       current printed; the gated-rail drop printed by the read bench.
   * - M2
     - A CLK edge between ISO falling and RDY rising started an access, and
       an edge on the ISO release gave a runt cycle.
     - moderate
     - RDY rises only once ISO_FB shows ISO low at ctrl, and the cycle flop
       samples RDY with CEN.
     - wake bench reads right after RDY; the sequencer bench *waits*.
   * - M3
     - PD soon after a write clamped the wordline before the write ended,
       and IADJ = 0000 left the cycle unended.
     - moderate
     - PD setup after CLK is the slowest write cycle plus margin; the DBD
       base branch is always enabled.
     - *waits*: PD at the stated setup after a write at fs_cold, and a read
       with IADJ = 0000.
   * - M4
     - Both drivers were written as series PG and PD, so the comparison
       could show no difference.
     - moderate
     - The proposed driver has unstacked PG branches into a shared node Z
       with one PD and a reset device; the reference stacks each branch.
     - pathb bench, 50 samples at ss_cold (stretch rows).
   * - M5
     - dout and Q drivers at L 0.15 on VDD leaked about 1.3 uA at ff_hot.
     - moderate
     - Every pfet on VDD is at L 0.25 um or more.
     - retention bench at ff_hot; the runs with Q at 0 and at 1 *wait*.
   * - M6
     - The offset budget sized only the input pair, while the pfet pair
       alone adds 8 to 12 mV.
     - moderate
     - Both pairs are sized, budgeted as a root-sum.
     - offset bench, 50 samples.

The reviewers found sound the margin module's test figures, back-to-back
cycles at 50 MHz, the access-time sum, the wordline clamps during the ramp,
the header during the VDD ramp, array, sequencer and header leakage, bitline
leakage at ff_hot, the wake sum at ss_cold and the Q load. They did not
recompute the read noise margin.
