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
     - split bench from CLK at every corner, with 50 samples at ss_cold in
       the sign-off run, and read at every corner with the first-choice IADJ
       codes. The trim search *waits*.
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
     - The 21 input registers and the cycle flop are one flop cell on one
       clock net. The predecoded lines follow the address only, and the row
       enable reaches the row drivers through a delay chain after the
       slowest register output has settled at every row's select node.
     - read bench, order 0, 6, 9, 15 with alternating data and a deselected
       edge, at every corner, with the peak of each unselected wordline
       printed.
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
     - sequencer bench, PD pulses of 0.01 to 1.5 ns with PGOOD held high
       and of 0.01 to 20 ns through the detector model, on the RTL and the
       synthesised netlist. The PD pulse runs at ss_cold and ff_hot *wait*.
   * - S6
     - No Schmitt threshold can sit at 95% of VDD, and with a MOS filter
       capacitor RDY rose with VVDD at 86 to 93%.
     - serious
     - Linear filter (poly resistor and MIM capacitor), rising threshold at
       0.6 VDD or more, crossing at least 0.5 ns after VVDD reaches 95%.
     - read bench (rail_pct at RDY) at every corner; the low-RC runs against
       a slow header *wait*.
   * - S7
     - 22 kit flops at about 40 fJ a cycle took 45 uW, and the total came
       to 180 to 196 uW against 200 uW.
     - serious
     - Own flop cell with about 2 fF of clock load, and the wordline drops
       within three gate delays of SAE_RAW.
     - power bench at tt, still over the limit (see L3).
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
     - read bench at every corner, waking from power-down with the peak pin
       current and the gated-rail drop during the reads printed, and the
       rail printed as PD falls (``rail_asleep_mv``, a row of the project's
       own).
   * - M2
     - A CLK edge between ISO falling and RDY rising started an access, and
       an edge on the ISO release gave a runt cycle.
     - moderate
     - RDY rises only once ISO_FB shows ISO low at ctrl, and the cycle flop
       samples RDY with CEN.
     - read bench at every corner, whose first read after wake-up is clocked
       by RDY through the bench's setup delay (``rdy_to_clk_ns``), and the
       sequencer bench with ISO_FB up to 40 ns late. The bench found RDY
       rising on a stale ISO_FB after a short PD pulse (failure note on RDY
       and a stale ISO_FB), and the sequencer now releases only once ctrl
       has returned ISO high.
   * - M3
     - PD soon after a write clamped the wordline before the write ended,
       and IADJ = 0000 left the cycle unended.
     - moderate
     - PD setup after CLK is the slowest write cycle plus margin; the DBD
       base branch is always enabled.
     - ``make crossings`` on the circuits of commit d512526 (the crossings
       record): PD at the datasheet's 3.5 ns setup after a write at ss_cold
       and fs_cold, the word read back after the wake, and a read with
       IADJ = 0000 at ss_cold, all rows met.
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

Review of the first landing
---------------------------

The first landed circuit was run whole in a clean clone, its bench logs and
netlists were read, and a copy of the tt read deck was run again with the
control, decoder and replica nodes saved. One further reviewer read the
revised plan against those figures by hand.

.. list-table::
   :header-rows: 1
   :widths: 4 32 6 30 28

   * - Row
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - The README and a failure note said that no access completed, and one
       wildcard row in the pending list covered every row, while the run read
       64 of 64 bits at all five corners. The wildcard also hid the missing
       path-B deck.
     - serious
     - One pending row per unmet figure with its best value, the results in
       the README taken from the landed run, and the path-B deck built.
     - the landed clean-clone run, named in the README.
   * - L2
     - A macro run holds about 2.9 GB, so eight runs at once ran the machine
       out of memory and the kernel ended the checkerboard run.
     - serious
     - ``make signoff`` sets ``signoff run -j`` from the cores and the free
       memory, one bench per 3 GB after 6 GB held back.
     - CPU time of each bench in the README, from the landed run.
   * - L3
     - Power was 372 uW at tt against 200 uW, because the wordline stayed up
       about 2.7 ns and precharge returned before it fell.
     - serious
     - A latched wordline-off from SAE_RAW or the end of the write extension
       at the row drivers, predecoded lines that follow the address only,
       and precharge released by a non-leading row copy.
     - power at tt (still over the limit, see the failure note on power),
       and in the read bench at every corner SAE_RAW to the wordline fall
       and the wordline to precharge gap (``wl_to_precharge``, a row of the
       project's own).
   * - L4
     - Path B waited on gates, so the split at SAE was about 87% of VDD at
       ss_cold with every IADJ branch on, and no code could bring it under
       300 mV.
     - serious
     - The replica launch leads the real wordline by the fixed part of path
       B, built from the same kinds of stages, with bitcell-like DBD
       branches sized by the reference paper's statistical method.
     - split bench with WLSUM to trip and trip to SAE, 50 samples at ss_cold
       in the sign-off run; pathb at ss_cold prints both drivers. The runs
       at every corner and at the crossings with each band code and both
       neighbours *wait* for the trim search.
   * - L5
     - In power-down an input pin held high forward-biased the input
       registers' transmission-gate drains into the gated well, so the gated
       rail sat at 0.39 to 0.86 V and the retention figure left out the
       current that the pins supplied.
     - serious
     - Pins reach the gated domain on gates only, and retention counts the
       VDD pin and every input pin.
     - retention at ff_hot with every pin held high in the sign-off run,
       ``make retention-low`` with every pin low, and ``rail_asleep_mv`` in
       the read bench at every corner (a row of the project's own, at most
       50 mV).
   * - L6
     - The read bench could miss a stray write, and the first read at a fixed
       time after wake-up tests a read right after RDY only at the slowest
       corner.
     - moderate
     - A deselected edge to word 9 with its inverse on D, every row counted
       as unselected in that cycle, and the first clock at RDY plus the
       datasheet setup.
     - read bench at every corner (``correct_bits`` reads word 9 back,
       ``unselected_wl_peak_mv``, ``rdy_to_clk_ns``).
   * - L7
     - The flop subcircuit reaches a deck twice, from the control cell's
       netlist and from the cell list, and ngspice keeps the first.
     - minor
     - None while both come from one schematic.
     - none
   * - L8
     - The dummy column precharges to VDD and the real columns to the gated
       rail, so the droop during a read moves one and not the other, and the
       split bench ties the gated rail to VDD.
     - moderate
     - Precharge both from the gated rail, or show the droop's effect, and
       feed the split bench's rail through the header.
     - The dummy column, the replica driver and the replica sense amplifier
       run on the gated rail, and the split netlist takes the rail through
       the header. Split bench.

Review of the reworked timing loop
----------------------------------

The reworked control, decoder and replica path were read by a reviewer with no
part in them, against the specification and the plan. The reviewer worked
cases by hand and with short copies of the split deck at single corners (no
whole-macro run), and found the wordline-off release against the address, the
copy row against the real row, the write extension, the run latch's start
pulse, a write followed by a read, and IADJ = 0000 sound at the corners run.

.. list-table::
   :header-rows: 1
   :widths: 4 32 6 30 28

   * - Row
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - WE is WEN AND PRE_N, so it falls two stages after precharge has
       turned on at the end of a write. For 170 to 290 ps the precharge
       pfets and the write driver conduct together, about 17 fC a column at
       tt, or about 12 uW of the power bench.
     - moderate
     - WE is also gated by the end of the write extension, so the write
       drivers release as the wordline turns off, ahead of precharge. Power
       at tt fell by 23 uW in the array.
     - power at tt, and the read bench at every corner (a write that no
       longer holds its bitline until precharge must still flip the cell).
   * - R2
     - The plan sets the PD setup after CLK from a write at fs_cold, but
       CLK to BUSY low in a write is 2.69 ns at ss_cold against 2.13 ns at
       fs_cold, and at ff_hot BUSY falls before WE.
     - minor
     - The PD setup is the largest over the corners of CLK to the later of
       BUSY low and WE low in a write.
     - ``make crossings`` on the circuits of commit d512526: the write-busy
       bench at the five corners times CLK to BUSY and to WE falling; BUSY
       falls last at every corner, slowest 2.901 ns at ss_cold, so the
       datasheet's setup is 3.5 ns, and PD at that setup is run at ss_cold
       and fs_cold (the crossings record). The cycle flop's reset now pulls
       its slave node up directly, so the write's end no longer moves with
       CLK's falling edge (the failure note on the cycle flop's reset).
   * - R3
     - The cycle flop's reset is released only 3.8 ns after CLK at ss_cold,
       and an edge before then is dropped without a sign while the address
       and data registers still load.
     - minor
     - The datasheet states a minimum cycle from that release at ss_cold
       plus margin.
     - *waits*: a split-netlist run with a second edge at the stated minimum
       cycle at ss_cold.
   * - R4
     - The replica lead is four stages with two pfet-driven edges, while the
       part of path B it stands for is five with three, so the split grows at
       the skew corners (428 mV at sf_hot, 441 mV at ff_hot).
     - moderate
     - A lead of five stages with three pfet-driven edges.
     - *open* (``split_window`` in the pending list): split bench at every
       corner and at the crossings.
   * - R5
     - ISO rising in the middle of a write does not stop it: the 0.42 um
       wordline clamp cannot hold a row against its driver on the row source.
     - minor
     - PD is allowed only after the PD setup, which the datasheet states.
     - *waits* with M3.

Review of the drawn replica core
--------------------------------

The drawn core, its extraction in the macro, the resized driver and lead, the
trim bench and its band codes were read by a reviewer with no part in them, who
ran twelve single-corner split and trim runs on the extracted core (commit
f52008c) and reported the faults below. Rows D4 to D6 were fixed before the
sign-off run named in the README. D1 to D3 stand in the pending list.

.. list-table::
   :header-rows: 1
   :widths: 4 32 6 30 28

   * - Row
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - D1
     - The band codes leave the window at crossings that share them: 0111
       gives 151 mV at 1111 for ff at 1.62 V and 85 C, every mid-band code
       is above 300 mV for ss at 1.74 V and -20 C, and 0011 gives 411 mV for
       ss at 1.98 V and -20 C.
     - medium
     - None in this landing. The sign-off corners hold with room, and the
       crossings are recorded and listed as open.
     - trim bench at the crossings (``make crossings``), and the pending row
       on the crossing codes.
   * - D2
     - The lead is 19 to 34% longer than the fixed part of path B it stands
       for, and the excess swings by 38 ps between corners, because its long
       devices do not scale like g1, g2, the trip inverter and the SAE stage.
     - medium
     - None in this landing. The lead is to be built from the same device
       types and lengths as the fixed part, with the driver strengthened to
       match.
     - the same as D1.
   * - D3
     - One 0.42 um branch moves the split by 17 to 38 mV at the band codes,
       about half the split sigma, and the codes from 0001 to 1111 span only
       91 to 140 mV, less than a band's spread across its corners.
     - medium
     - None in this landing (a stronger pull-down or binary branch weights).
     - the same as D1.
   * - D4
     - The real columns carried 9.2 fF of bitline wire and 1.95 um2 of
       pass-gate junction a bitline, against 10.3 fF and 1.21 um2 in the
       drawn column. A 1.45 fF rise on the real bitlines cut the split at
       ss_cold from 345 to 323 mV.
     - low
     - The bitcell's bitline wire is 0.45 fF and its bitline contact is the
       drawn shared one (0.0672 um2, 0.74 um).
     - split, trim and read benches at every corner.
   * - D5
     - The LVS netlist drops the driver's 3 fF run from SAE_RAW to the
       control block, and the extraction has no such wire, so every macro
       and split run missed it.
     - low
     - The run is a capacitor at the level above the core, in the split
       netlist and the macro top.
     - split, trim and read benches at every corner.
   * - D6
     - The path-B stretch compared the extracted proposed core with the
       schematic stacked one on the old wire loads.
     - low
     - Both cores are schematic copies of the drawn core with its extracted
       dummy-bitline wire, and differ only in the driver.
     - pathb bench, 50 samples at ss_cold.
   * - D7
     - The README, the pending list and the crossing record came from runs
       before the layout; the trip row's window was wide; the layout fault
       opens the whole dummy bitline, so only LVS sees it.
     - low
     - The records come from the sign-off run of this landing, and the trip
       row is 150 to 550 ps. A fault that keeps connectivity and moves only
       capacitance is not planted.
     - the sign-off run named in the README.

Review of the drawn-core landing
--------------------------------

The landing that drew the replica core was run whole in a clean clone, its 50
split samples at ss_cold were read sample by sample, a copy of the split deck
with segment measures was run with 50 samples, and a reviewer with no part in
the design ran single nominal split and path-B decks at ss_cold, at ff with
1.62 V and 85 C, and at tt. A row marked *waits* has no fix in the circuits
yet and stands in the pending list. The runs named below are the clean-clone
CI run of commit 53c754b (the README's) unless a row names another.

.. list-table::
   :header-rows: 1
   :widths: 4 32 6 30 28

   * - Row
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - C1
     - At 1.62 V with one code the split runs from 169 mV (ff, 85 C) to
       356 mV (ss, -20 C). The driver's first 10% of discharge scales like
       the cell, but the four long-channel lead stages do not scale like the
       gates they stand for, and the dummy bitline falls to 0.2 V before the
       loaded trip inverter moves SAE_RAW.
     - serious
     - A balanced trip inverter near half VDD with one gate of load, a
       driver that reaches the trip in about the cell's 10%-split time, and
       a lead built of copies of the fixed gates of path B.
     - split at ss_cold (spec row) and the own rows ``split_fast_low`` (ff,
       1.62 V, 85 C), ``split_sf_hot`` and ``split_critical`` (fs, 1.98 V,
       85 C), 50 samples each, with code 0111: 163.5, 119.2, 134.7 and
       130.1 mV against 100 (split sigma 41.7, 29.8, 33.7 and 23.5 mV). Trim
       at the five corners (own row ``trim_room``), 4.3 to 11.8 mV of room.
       The trim bench at the four crossings (``make crossings`` on the
       circuits of commit d512526, the crossings record) holds one of them,
       so ``crossing_codes`` stays pending. The core's trip row is met at
       its three corners (319.1, 517.5 and 229.9 ps). Failure note
       replica-launch-on-run-latch.
   * - C2
     - By the reference paper's criterion (Section 4, equation 4) the race
       is most critical at ff with 1.62 V and 85 C (6.4e5, B - A 1.4 ps),
       not at ss_cold (964), and there the split's mean minus 3 sigma is
       69 mV over 50 samples.
     - serious
     - The margin module computes the criterion, and the design is to make
       ss_cold the critical point, with split rows of the project's own at
       the points of largest criterion.
     - the own row ``race_margin`` reads B - A from the split row's 50
       samples at ss_cold: 4.8 ps, met (criterion 2270 from ``python3 -m
       vicrep.margin`` on the same samples). ``make critical-point`` on the
       circuits of commit d512526 (the crossings record) wins the race in
       the mean at all 60 points and names fs at 1.98 V and 85 C, not
       ss_cold, where the own row ``split_critical`` is met (T3). The own
       split rows at ff with 1.62 V and 85 C and at sf_hot stay.
       ``lead_tracking`` is pending for the critical point's place.
   * - C3
     - The path-B comparison cannot show the driver: the two cores lack the
       drawn wire, run at the same code with unequal current, draw their own
       front mismatch, and 98% of path B's variance is the cycle flop's CLK
       to BUSY.
     - moderate
     - Both cores on the drawn core's loads, the stacked reference sized to
       the same mean path B and split, one front, and each segment's sigma
       printed beside the stretch rows.
     - pathb at ss_cold, 50 samples, one front, two replica rows and two
       cores on the drawn core's wire, the stacked reference at 1.6 cell
       widths matching the mean path B within 1 ps and the split within
       2 mV (one nominal run on commit d4001aa). Path B sigma over mean
       0.00412 (proposed) against 0.00451 (stacked), 8.5% below, short of
       10%; WLSUM to SAE_RAW sigma 4.7 against 4.9 ps, with the common front
       at 5.3 ps (README).
   * - C4
     - Power is 331 uW at tt, spread over the sense-amplifier nodes, the
       dummy bitline, the write bitlines, the flop clocks, the wordlines and
       the control nets. Trimming devices in the present structure reaches
       about 230 uW.
     - serious
     - Structural cuts: the sense amplifier isolated outside its read, the
       driver cut off at the trip, the wordline off within three gate
       delays, gated data-register clocks, smaller control loads.
     - *waits*: power at tt and ``make power-blocks`` after each cut.
   * - C5
     - Two runs of the same split netlist that differ only in saved nodes
       gave 356 and 344 mV, because a 20 ps step cap is worth 66 to 158 mV
       of split.
     - moderate
     - A step cap small enough that halving it moves the split by under
       2 mV, in the split and path-B decks.
     - split at ss_cold on commit 0680760 with a 5 ps cap: 315.43 mV, the
       same with ten more saved nodes, and 315.38 mV with the cap halved.
       The path-B deck moved under 0.3 ps with its cap halved. Both decks
       now set every cell's start state, which the operating point had left
       metastable in a solver-dependent way (failure note on the split
       deck's metastable cells). Before that fix, halving the cap at tt and
       sf_hot moved the split by 0.2 and 0.6 mV (tree of commit d68cc96).
   * - C6
     - CI took 34.2 minutes and 135 CPU-minutes, and the checkerboard 22.9
       minutes in one run against signoff's 30-minute bench time-out.
     - serious
     - The checkerboard runs at a 5 ns period after a 10 ns wake, the
       shortest cycle that leaves the read strobe at 4.5 ns against a
       1.5 ns access at tt (4 ns since). Every run uses ngspice's KLU
       solver, and the race margin row shares the split row's samples.
     - checker at tt alone, 512 bits in 11.1 CPU-minutes (``signoff sim
       signoff/vicrep.toml checker --corner tt`` on commit f2cca84). The
       cycle is now 4 ns; alone on commit 5c1301b's tree it took 18.3
       CPU-minutes, and with the KLU solver 11.3 CPU-minutes on commit
       d68cc96's tree (bench notes, solver), within the 12 aimed at; 9.0
       minutes in the README's CI run, which took 20.9 minutes and 102.2
       CPU-minutes, within 30 and 120 (T5); each bench's time is in the
       README.
   * - C7
     - CLK reaches the 22 flops' clock inverters at the pin, so a buf_2
       source gives a 0.7 ns edge at ss_cold, and the macro's timing and the
       cycle flop's sigma depend on the driver of CLK.
     - moderate
     - A local clock buffer in the macro, and the pin capacitance in the
       datasheet.
     - split at ss_cold, 50 samples: CLK to BUSY sigma 4.1 ps
       (40.4 ps before). The read bench prints the CLK pin's capacitance
       (4.1 to 5.1 fF over the five corners).

Further cases on the plan
-------------------------

Two more cases were found by reading the plan and the specification.

.. list-table::
   :header-rows: 1
   :widths: 4 32 6 30 28

   * - Row
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - P1
     - The cycle flop samples the registered CEN, so chip enable acts one
       clock late. With CEN high, then low for a write to word 3, then high
       with address 7 and WEN low left on the pins, the write to word 3 is
       lost and word 7 is overwritten. No bench had a deselected edge.
     - serious
     - The cycle flop takes the unregistered CEN with RDY, and the CEN
       register goes.
     - read bench at every corner: a deselected edge with WEN low, address 9
       and the inverse of word 9 on D follows the writes, word 9 is read
       back, and every row counts as unselected in that cycle.
   * - P2
     - A decoder that reached only 4 of the 16 rows (both predecoders on
       A[1:0]) passed the read bench at addresses 0, 5, 10 and 15, the
       checkerboard and a checkerboard retention pattern.
     - serious
     - The read bench uses addresses 0, 6, 9 and 15, and retention writes a
       different word to every address before reading any back.
     - read bench at every corner, and retention at ff_hot (its words differ
       at every address).
   * - P3
     - ISO_FB floats near 0.6 V after a fast power-up, and PD falling 3 ns
       later was reported to lock the sequencer at ss_cold.
     - serious
     - PD high 5 ns after VDD is up (datasheet).
     - powerup rows at ss_cold and fs_cold.

Review of the tracking landings
-------------------------------

The landings that built the model, logic, margin module and datasheet, and the
first part of the tracking repairs, were run whole in a clean clone, the 150
split samples of that run were read per sample with their segments, the split
deck and the model bench were run without mismatch at ss and ff at 1.98 V and
-20 C, and ``make power-blocks`` was run at tt. Rows T6 to T11 belong to the
power work and to the benches and model, and *wait* for them.

.. list-table::
   :header-rows: 1
   :widths: 4 32 6 30 28

   * - Row
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - T1
     - Between ss and ff at 1.98 V and -20 C the lead scaled by 0.776 and the
       path-B gates it copies by 0.727, B - A fell from 14.3 to -3.2 ps, and
       the race was lost in the mean at ff, -20 C, 1.86 and 1.98 V. The lead's
       trip copy was driven by a stand-in for the dummy bitline's discharge.
       The chains after the tap took about 1.1 ns at ss_cold.
     - serious
     - The stand-in and the trip copy went. Each lead stage is a copy of a
       fixed gate of path B (g1, g2, the trip buffer, the SAE_RAW driver and
       the SAE stage) on its original's load, and the tripb copy is fed from
       the g2 copy. The tap to SAE is 935 ps at ss_cold, over the 600 ps
       planned.
     - ``make critical-point`` on the circuits of commit d512526 (the
       crossings record): the race is won in the mean at all 60 points. From
       ss to ff at 1.98 V and -20 C the pairs scale alike within 2% only for
       the trip buffer (0.809 and 0.804); g1 and its copy scale by 0.708 and
       0.781, the SAE stage's inverter by 0.722 and 0.779, the row and the
       replica row by 0.718 and 0.749, and B - A at 1.98 V and -20 C runs
       from 2.9 ps (fs) to 12.7 ps (sf), more than the 5 ps asked. *open*
       (``lead_tracking`` pending). Trim at the four crossings (``make
       crossings``, same circuits): one of four holds its window.
   * - T2
     - The driver carried 3.0 and 2.8 cell currents on a shared pull-down of
       two 1.35 um devices in series, so codes above 0111 did nothing and
       every band took 0111.
     - serious
     - Twenty cell-sized pass gates into one node and twenty cell-sized
       pull-downs in parallel from it, gated by a cut-off inverter on
       SAE_RAW; the base branch twelve units, the IADJ branches one, two, two
       and three.
     - The clean-clone CI run of commit 53c754b (the README's run): the
       model bench at ss_cold gives the driver 18.5 cell currents on 48.0 fF
       against the bitline's 25.0 fF; the trim bench's steps at ss_cold are
       97.5, 91.5, 60.3 and 49.6 mV (within a factor of two), at tt 90.4,
       82.5, 50.4 and 39.6 mV and at ff_hot 82.6, 74.6, 43.1 and 33.4 mV
       (2.3 and 2.5 times); ``signoff run signoff/rcore.toml`` ends in
       SIGNOFF PASS on the redrawn core.
   * - T3
     - With path A at 10% of VDD the criterion peaked at high supply, and 52
       of 58 points lay above ss_cold's, which would have meant 52 rows.
     - moderate
     - The reference paper's steps: the race won in the mean at every point
       of the sweep, and one own split row, split_critical, at the point of
       largest criterion, with the margin module's report from its samples.
       The own rows at ff with 1.62 V and 85 C and at sf_hot stay.
     - ``make critical-point`` on the circuits of commit d512526 names fs,
       1.98 V, 85 C (criterion 2426420, B - A 0.7 ps, split 200.9 mV).
       split_critical there in the README's CI run: 130.1 mV, 50 samples,
       met; ``python3 -m vicrep.margin`` on its samples gives a probability
       of 0.526 and a 3-sigma margin of 15.3 ps against a mean of 0.3 ps,
       which no row judges (``lead_tracking`` pending).
   * - T4
     - The race margin row fell to -2.9 ps once the local clock removed the
       common sigma: sigma of B - A 13.5 ps, from the tap to WL (8.2), the
       cell (7.5) and the driver and trip (8.2).
     - serious
     - T2's driver and T1's lead, with the trip inverter at 4.0/1.3 um and
       the SAE_RAW driver at 6/3 um.
     - The README's CI run, split row's 50 samples at ss_cold: race margin
       4.8 ps, met (mean 36.1, sigma 10.5); segment sigmas CLK to BUSY 4.1,
       BUSY to the tap 3.4, the tap to WL 4.8, WL to the 10% split 8.7, the
       tap to WLSUM 3.0, WLSUM to SAE_RAW 5.1 and SAE_RAW to SAE 0.9 ps.
   * - T5
     - CI took 40.4 minutes and 160 CPU-minutes; the 200 split and path-B
       samples were most of it.
     - moderate
     - Start states set on one node of each cell, the split deck ending
       300 ps after the weakest code's SAE at ss_cold and the path-B deck
       its clock at 0.3 ns, retention in 5 ns cycles, and signoff's ``-j``
       from a macro run's measured peak of 3.07 GB, with the run's peak
       memory logged by ``.ci/run``.
     - The clean-clone CI run of commit 53c754b (the README's, with each
       bench's time): 20.9 minutes of wall time and 102.2 CPU-minutes of
       user time on 8 cores, within 30 and 120; the checkerboard run 9.0
       minutes, within 12; peak used memory 19.2 GB of 24.7 GB with six
       ngspice runs at once.
   * - T6
     - Power rose from 331 to 365 uW with the tracking repairs.
     - serious
     - The per-net budget of the power work counts the lead and its loads.
     - *waits* for the power work (``power``, ``power_budget`` pending).
   * - T7
     - The datasheet's read waveform is from an old tree and shows the dummy
       bitline at full swing.
     - minor
     - Plots from the landing's tree.
     - *waits* for the benches and model work.
   * - T8
     - The model takes every segment from one transistor deck of the whole
       read path, so its row compares the transistors with themselves.
     - serious
     - A model composed from block benches, with a planted fault in its
       equations.
     - *waits* for the benches and model work.
   * - T9
     - The macro decks run at a 100 ps step cap, which does not resolve the
       race at ff_hot.
     - serious
     - Each read's CLK-to-Q window resolved, with a halving run recorded.
     - *waits* for the benches and model work.
   * - T10
     - The first read after wake-up leaves 8 of its 16 bits unchanged and is
       left out of access.
     - moderate
     - A read of the opposite data before the sleep.
     - *waits* for the benches and model work.
   * - T11
     - The offset bench drives the sense amplifier from ideal current pulses
       and a kit buffer.
     - serious
     - Input from a real cell on a wlrow wordline and SAE from ctrl's stage.
     - *waits* for the benches and model work.
