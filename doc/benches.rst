Benches
=======

Every bench is a plain ngspice deck in ``benches/`` run by ``signoff`` at the
corners of its row. The macro benches share ``benches/macro.inc``: the macro is
fed from ``{vdd}`` through 1 ohm with 100 pF of chip decoupling, and the current
of its own VDD pin is sensed. The IADJ pins are tied for the supply band of
``{vdd}`` by ``benches/iadj.inc``, which holds one code per band.

The input waveforms of the macro benches are generated from an access schedule
(``benches/NAME.seq``) by ``python3 -m vicrep.stimulus``, which writes
``build/stimulus/NAME.spice``. Each digital input is a PWL source with 100 ps
edges through a ``sky130_fd_sc_hd__buf_2`` on its own bench supply, and each Q
pin drives a ``sky130_fd_sc_hd__buf_2`` input and 10 fF. Inputs change half a
period before the rising CLK edge that registers them. Every read bit is
sampled at 90% of its cycle and compared with the expected word, and the
correct bits are summed into ``correct_bits``. Where the schedule asks for it,
access time is measured from CLK at 50% of VDD to each Q bit that changes in a
read, at 50% of VDD, and the slowest is printed as ``access_ns``.

Each input pin's current is sensed by a 0 V source between its buffer and the
pin. In a schedule with a power-down, the current into every input pin is
averaged over the last quarter of the last power-down and the magnitudes are
summed into ``pins_ua``, and the correct bits of the first read after it are
printed as ``wake_bits``.

========== ===============================================================
Bench      Figures
========== ===============================================================
read       access_ns, correct_bits, wake_ns, rail_pct, wake_bits,
           rail_asleep_mv, wl_to_precharge_ps, and the unselected wordline
           peak, SAE_RAW to wordline turn-off, RDY to CLK and the gated
           rail during the reads
checker    correct_bits, checkerboard and inverse on all 16 words
split      split_mv, path_a_ps, path_b_ps, b_minus_a_ps (whose mean
           less three sigma over the 50 samples at ss_cold is the race
           margin row) and the segments of both paths through the split
           netlist
offset     offset_mv, by bisection of the input split in one sample
rnm        rnm_mv, largest square of the read butterfly
retention  idd_ua, the VDD pin and every input pin with every pin but PD
           held high, correct_bits of the whole array with a different
           word at each address, and rail_asleep_mv
power      power_uw, writes and reads alternating at 50 MHz
pathb      proposed_ps and stacked_ps, CLK to SAE with each replica driver,
           both cores in schematic with the drawn core's dummy-bitline wire
pd_short   correct_bits of a word and its inverse, the inverse written just
           before a 1 ns PD pulse and read as RDY returns
powerup    wake_ns, rail_pct, correct_bits and in_flight_pct after a power-up
           with PD high, PD falling hold_ns after VDD is up, with ISO_FB and
           the in-flight latch as PD falls and the time the latch last
           cleared (in_flight_clear_ns)
trim       the split at each IADJ strength through the split netlist, the
           best code, and band_room_mv of the band's code (a command bench,
           ``python3 -m vicrep.trim``)
margin     margin_yield_ps, the mean of path B less path A minus three
           sigma of the difference, with the means, sigmas, rho,
           probability and criterion of 50 mismatch samples of the split
           netlist (a command bench, ``python3 -m vicrep.margin_bench``);
           no row reads it, so ``signoff run`` leaves it out and ``make
           plots`` runs it at ss_cold
sequencer  failures and checks of the sequencer's Icarus bench and reset
           test, on the RTL and on the synthesised netlist (a command
           bench, ``python3 -m vicrep.sequencer_bench``)
flow       route_violations, setup_slack_ns and hold_slack_ns of the
           sequencer after the stock OpenROAD flow (a command bench,
           ``python3 -m vicrep.flow_bench``)
model      access_error_pct of the real-number model against the macro,
           both access times, the model's split_mv and wake_ns, and the
           model's parameters (a command bench, ``python3 -m vicrep.model``)
========== ===============================================================

The drawn replica core has a bench of its own in ``signoff/rcore.toml``:
``benches/rcore_trip.sp`` precharges the core, raises WLSUM through a kit
buffer and prints ``trip_ps``, WLSUM rising to SAE_RAW rising with the band's
IADJ code.

The power-up deck (``benches/powerup.sp``) starts from an operating point
with VDD, the bench supply and every node at 0 V. The supply source ramps to
``{vdd}`` in ``ramp_ns`` behind the usual 1 ohm and 100 pF with PD high, and
PD falls ``hold_ns`` after the source has reached ``{vdd}``. Each row sets
both, and PD falls at 16.1 ns, which leaves room for a 10 ns ramp. RDY
launches a write inside a 12 ns window, the word is read back at the next
edge, and the run ends 23 ns after PD falls. Where RDY never rises,
``wake_ns`` is the run's length after PD falls, so a lock-up fails the wake
row instead of voiding the run. ``in_flight_clear_ns`` is the time after the
source reached ``{vdd}`` at which the sequencer's in-flight latch last fell
through 10% of VDD while PD was high, or the hold itself where the latch was
still set as PD fell.

The path-B deck runs one front with two replica rows and two cores in
schematic, each core on the drawn core's extracted wire (``spice/pathb.spice``),
the proposed driver with its inner wire from the extraction and the stacked
reference (16 series branches of a cell pass gate over a cell pull-down, 8 on
the base branch and 1, 2, 2 and 3 on the IADJ branches) with an estimate of its
own. Both replica rows hang on the one WLOFF_REPLICA driver, so path B in the
pair is longer than in the split deck: 1836.9 against 1738.0 ps at ss_cold
(nominal, commit f550781), 65 ps of it before WLSUM and 33 ps in the schematic
core. Both copies see the same front, so the comparison of the two drivers
stands, but the pair's figures are not the macro's path B.

The trim bench writes one deck per strength (0000, 0001, 0011, 0111 and 1111),
each the split deck with its IADJ include replaced by the code, runs them in
turn and reads ``split_mv`` from each log. The window is 10% of VDD to 300 mV.
At the critical corner (ss, 1.62 V, -20 C) both edges rise until the floor is
100 mV plus three times the split row's sigma. ``band_room_mv`` is the least
distance by which the band's code and both neighbouring codes lie inside the
window, negative when one is outside.

The margin bench runs the split deck 50 times in turn, with the kit's mismatch
switched on (``MC_MM_SWITCH``) and ``.option seed`` set to 1 to 50 in the
corner's header, as signoff does for a row with samples, so its samples are the
split row's. A sample whose run fails or prints no ``path_a_ps`` or
``path_b_ps`` fails the bench. The delays go to ``samples.csv`` in the run's
folder, and ``python3 -m vicrep.margin FILE`` prints the figures again from
such a table. The figures follow A Novel Dummy Bitline Driver for Read Margin
Improvement in an eSRAM, Section 2 and Appendix A, with sample sigmas (n - 1):
``margin_mean_ps`` is mu_D, ``sigma_d_ps`` is sigma_D of eq. 1,
``margin_3sigma_ps`` is 3 sigma_D, ``required_margin_ps`` is the required mean
margin of eq. 3, which rescales sigma_B with mu_B, ``probability`` is eq. 2 and
``criterion`` is mu_A mu_B / (mu_B - mu_A)^2 of Section 4, eq. 4. Eq. 2 and
eq. 4 hold only for mu_B above mu_A, so the bench fails when the race is lost
in the mean, after printing the figures before them.

Sequencer
---------

``tb/sequencer_tb.sv`` drives the sequencer as the macro does. A model of the
gated rail collapses it 3 ns after PD rises and brings it back 2.5 ns after PD
falls. The detector model pulls PGOOD low 0.2 ns after PD rises and raises it
3 ns after both PD has fallen and the rail is back. ISO_FB is ISO delayed by a
transport delay that the bench sets (0.05 to 40 ns), and the bench holds it
low while the rail is down. In the macro ctrl does not drive ISO_FB then: it
floats, at about 0.6 V after a fast power-up, and leaks low slowly, which the
power-up bench covers. The directed cases are the
power-up, PD pulses of 0.01 to 20 ns through the detector model, pulses of
0.01 to 1.5 ns with PGOOD held high (design review row S5), PGOOD falling and
pulsing while PD is low, ISO_FB 5 and 40 ns late (row M2), ISO_FB held low, and
PD rising in every state of the sequencer. A fixed-seed walk then draws 240
pulse widths, low times and PGOOD drops at four feedback delays.

Each directed step checks SLEEP, ISO and RDY. Every change of a pin also checks
that no output is unknown, that SLEEP follows PD, that PD high holds ISO high
and RDY low, and that RDY is high only with ISO and ISO_FB low. RDY may rise
only after ctrl has returned this ISO high and then low, and may fall only
with PD. ISO may fall only with PD low and PGOOD high after ctrl has returned
it high, and may rise only with PD. ``tb/sequencer_reset_tb.sv`` starts with
every input and both latches unknown and fails on any unknown output while PD
is high and after PD falls with PGOOD low. Both benches run on the RTL and on
``build/sequencer/sequencer.v`` with the kit's cell models (``-DFUNCTIONAL``,
zero delay), and the command bench sums their checks and failures.

``flow/run.sh`` takes the RTL through the stock OpenROAD flow for sky130hd at
the slow (ss, 1.60 V, -40 C) and fast (ff, 1.95 V, -40 C) Liberty corners, on
at most two cores, into ``build/flow``. The flow's ``make lvs`` is left out,
because its deck cannot read a resistor of the cells' CDL. Each corner is
then timed in an OpenROAD session of its own on the routed design and its
extraction, with the committed constraints and a 5% derate early and late.
The sequencer has no clock, so ``flow/sequencer.sdc`` holds every stage to
2 ns: each input to the latch enables, to the latch data and to the outputs,
and each latch to the outputs. A clock created on the latch enable pins gives
each latch a clock, so that ``check_setup`` is clean, and the bench fails
unless it is. The latch data pins have no hold check, because each latch
keeps its stored value through its own hold term while its enable closes.
Outputs are held to a minimum delay of 0.

Model bench
-----------

The model bench compares the real-number model (``model/vicrep_model.sv``)
with the macro at the corner that it runs in. It simulates the block decks of
``benches/model/`` one at a time through the corner's netlist, runs the model
in Icarus Verilog with their figures as plusargs, and then runs
``benches/model.sp`` on the macro. There the macro wakes from power-up, words 0
and 15 are written with aaaa and 5555 and read back, and the access time of the
second read, in which every Q bit changes, is measured as in the read bench.
The bench prints ``access_error_pct``, 100 times the magnitude of model minus
macro over macro, beside both access times, the model's split and wake-up
beside the macro's wake-up from power-up (``macro_wake_ns``), and every
parameter of the model.
The core and column decks bring the dummy bitline and the bitline out of a copy
of the core under test and of the column, written by the bench.

=============== ================================================================
Deck            Figures
=============== ================================================================
trip.sp         the trip inverter's threshold V_trip, the dummy bitline swept
                in DC with precharge on
core.sp         C_DBL from VDD to V_trip, the driver's mean current I_DBD over
                that swing (VDD - V_trip over the integral of dV/I), and the
                driver gate's level at half the driver's current
column.sp       C_BL and the cell's mean current I_cell over a fall of 20% of
                VDD, and the wordline's level at half the cell's current
path.sp         gate segments through the split netlist with an output latch
                and its Q load, once with each cell value: CLK to BUSY, BUSY
                to WLSUM, WLSUM to the driver gate at half current, DBL at
                V_trip to SAE_RAW, SAE_RAW to SAE, BUSY to the wordline at
                half current, SAE to the falling sense output and that output
                to Q
header_dc.sp    the header's mean current I_header while its rail rises to 95%
                of VDD
header_ac.sp    the header's own charge on the rail, from its capacitance at
                five levels
rail.sp         the charge of one register, one column and the rest of the
                gated rail's loads on a ramped rail, scaled by the 21 registers
                and 16 columns of the macro
pgood.sp        the detector's rising threshold V_th, on a 40 ns ramp
wake.sp         PD to SLEEP, SLEEP to each header stage, the weak stage's share
                of the header current, the filter's time constant tau, V_th
                to PGOOD, and PGOOD to RDY through ISO and its loads
=============== ================================================================

The model's equations, with m = I_DBD / I_cell and the charge Q = C_VVDD x
0.95 VDD, are these:

============ =================================================================
Figure       Equation
============ =================================================================
t_DBL        C_DBL (VDD - V_trip) / (m I_cell)
t_SAE        t_CLK-BUSY + t_lead + t_driver + t_DBL + t_trip + t_SAE stage
t_access     t_SAE + the larger of t_sense + t_dout over the two Q edges
split        I_cell (t_SAE - t_WL) / C_BL, with t_WL = t_CLK-BUSY +
             t_wordline
t_rail       t_weak + Q / I_weak on the weak stage alone (I_weak = share x
             I_header), otherwise t_main + (Q - I_weak (t_main - t_weak)) /
             I_header
t_filter     tau ln((VDD - v_f) / (VDD - V_th)), where v_f = s (T - tau
             (1 - exp(-T / tau))) is the filter at the end of a rail ramp of
             slope s = 0.95 VDD / T and length T = t_rail - t_weak
t_wake       t_sleep + t_rail + t_filter + t_detect + t_ISO-RDY
============ =================================================================

Both discharges start where their gate reaches the level of half its current,
which lies well above half of VDD (67 to 79% of VDD for the wordline and 59 to
70% for the driver gate at the five corners), not at the gate's 50% point.

The block decks cap the step at 20 ps, as the split deck does, and the macro
deck at 100 ps, as the read deck does. At tt the path deck's CLK to Q (cell
value 1) is 1451 ps with a 20 ps cap and 1492 ps with 100 ps (copies of the
deck on commit ff232db), so about 2.7 points of the model's error at tt come
from the macro deck's cap. Most of the rest lies in the control path: in a copy
of the macro deck that saved the segment nodes, CLK to BUSY and BUSY to WLSUM
of the second read took 299 and 485 ps at tt, against 293 and 466 ps in the
path deck with the same cap. The macro's clock net carries 22 flops and its
gated rail the whole periphery, where the split netlist has two registers and
one column.

Runs of ``signoff sim signoff/vicrep.toml model --corner CORNER`` on commit
ff232db, with the extracted replica core, gave these figures. The model's split
is to be read against the split of the band's code in the trim table of the
README (262, 356, 237, 206 and 264 mV).

=========================== ====== ======= ====== ====== =======
Figure                      tt     ss_cold ff_hot sf_hot fs_cold
=========================== ====== ======= ====== ====== =======
model access, ns            1.452  2.258   1.086  1.761  1.836
macro access, ns            1.520  2.349   1.155  1.852  1.872
access error, %             4.49   3.83    6.01   4.95   1.92
model split, mV             248.5  335.7   219.6  185.4  255.8
model wake-up, ns           3.866  5.580   3.006  4.421  4.461
macro wake-up, ns           3.934  5.609   3.121  4.441  4.528
bench CPU time, s           128    113     122    111    127
=========================== ====== ======= ====== ====== =======

Schedule format
---------------

One step a line, ``#`` starts a comment.

=====================  =========================================================
Step                   Meaning
=====================  =========================================================
``period T``           cycle time in ns for the cycles that follow
``write A DDDD``       write word A (0 to 15) with four hex digits of data
``read A DDDD``        read word A and expect the data
``read A DDDD extra``  read and measure, but leave out of ``correct_bits``
``idle``               one cycle with CEN high
``deselect A DDDD``    one cycle with CEN high, WEN low, and A and D driven
``sleep T``            PD high for T ns, then low, T longer than one edge
                       (a short PD pulse)
``sleep T high``       the same, with every other input pin driven high from
                       2 ns after PD rises until PD falls (``low`` likewise),
                       T longer than 4 ns
``wake T``             wait T ns before the next cycle
``powerup T``          first step only: the deck brings VDD up on its source
                       ``vsup`` with PD high, the bench supply follows
                       ``vsup``, and PD falls at T ns instead of 2 ns
``ready T``            right after PD falls: the next cycle's CLK edge is
                       launched by RDY, and T ns is the latest it may come
``probe wordlines``    print the peak of every unselected wordline in each
                       access and on every row in a deselected edge
``probe access``       print the access time of the reads
``probe timing``       print the wordline-to-precharge gap and the SAE_RAW to
                       wordline turn-off
=====================  =========================================================

The macro starts with PD high, and PD falls at 2 ns (or at T ns after
``powerup T``), so a schedule starts with a ``wake`` or ``ready`` step before
its first cycle. The time PD falls is written as ``t_release``.

A cycle after ``ready`` is launched by the macro itself. CLK comes from a
``sky130_fd_sc_hd__a21o_2`` on the bench supply, which passes the schedule's
clock edges and, inside a window that opens 0.5 ns after PD falls, RDY delayed
by one ``sky130_fd_sc_hd__dlygate4sd1_1``. That delay stands for the RDY to CLK
setup of 1 ns, and it is shorter than that at every corner, so the first read
after a wake comes no later than a user may clock it. The
cycle's inputs change as PD falls, and ``rdy_to_clk_ns`` is printed. Such a
cycle is left out of the wordline-to-precharge gap and the SAE_RAW to
wordline turn-off, because its window opens while the gated rail is still
ramping and SAE_RAW and PRE_N follow the ramp before the CLK edge comes.

Time step
---------

The read deck caps the time step at 100 ps, because its timing figures move
with the cap. Copies of the read deck at tt, on the circuit of commit 150f9d4
(before the self-timing rework), gave these figures:

========  ==========  ========  =====================  ================
Step cap  access, ns  wake, ns  wordline to PRE_N, ps  analysis time, s
========  ==========  ========  =====================  ================
50 ps     1.635       3.67      -650                   377
100 ps    1.699       3.68      -705                   262
200 ps    1.681       3.34      -696                   218
500 ps    1.681       3.16      -891                   193
1 ns      1.682       3.16      -891                   173
========  ==========  ========  =====================  ================

The split and path-B decks cap the step at 5 ps. Nominal copies of the split
deck's run at ss_cold and ff_hot on commit 163ff2a's tree, with the cap at 5
and 10 ps:

==========  ========  ==========  =========  ==========
Corner      Step cap  Split, mV   B - A, ps  CPU time, s
==========  ========  ==========  =========  ==========
ss_cold     5 ps      290.08      37.28      12.7
ss_cold     10 ps     290.54      37.59      7.6
ff_hot      5 ps      235.35      6.14       8.9
ff_hot      10 ps     237.61      6.63       7.4
==========  ========  ==========  =========  ==========

Halving the cap from 10 ps moves the split by 2.3 mV at ff_hot, more than the
2 mV allowed, so the cap stays at 5 ps. At ss_cold the run takes 672 time
points, the 3.3 ns of the deck at the cap, and 2.4 to 4.1 s of its 12 to 14 s
go to expanding the subcircuits and parameters before the operating point
(ngspice's ``rusage all`` in three runs of the same deck).

The split and path-B decks set the start state of the front's cells on one
storage node each (``benches/front_cells.inc``), where both nodes were set
before. In one pair of nominal runs at ss_cold the operating point took 0.74 s
against 1.23 s with both nodes set, and the split agreed to 0.01 mV. The split deck's CLK still waits 1 ns, because the drawn core's dummy
cells start at the metastable point and resolve in the first nanoseconds at the
hot corners; their extracted nodes carry no names that an ``.ic`` could
reach. The path-B deck, whose cores are schematic with named dummy cells,
starts CLK at 0.3 ns, and both decks end a few hundred picoseconds after the
latest SAE that their benches reach.

The checkerboard, power and retention decks cap the step at 100 ps as well.
On the circuit of commit 150f9d4 a 1 ns cap moved the power by 0.2% (372.8
against 371.9 uW, in 204 and 78 s of analysis), but on the reworked timing
loop it gave false reads in the checkerboard and retention runs, whose races
are decided within tens of picoseconds.

Every run uses ngspice's KLU solver (``klu`` in the ``[spice]`` options of
``signoff/vicrep.toml``), with one thread as before. On the macro decks it
takes half the time or less of the default Sparse solver: single runs on
commit d68cc96's tree gave the checkerboard at tt in 11.3 CPU-minutes against
18.3, the retention bench at ff_hot in 8.6 CPU-minutes (15.1 minutes of wall
time in the CI run of commit 5c1301b, five runs at once), and a copy of the checkerboard cut to four cycles 44.6 s of analysis
against 96.1 s. The figures held: access 2.578 ns and wake 5.776 ns in the
read bench at ss_cold, 512 and 256 correct bits, retention 0.210 uA and power
365.3 uW, as in the clean-clone CI run of commit 5c1301b. On the split deck
it gains nothing (10.6 against 10.9 s of analysis) and moves the split at
ss_cold by 0.7 mV (310.8 against 311.5 mV).

Records outside CI
------------------

These decks run once, from the Makefile, and their figures are recorded in
the documents that use them.

======================  ===========================================================
Target                  Deck and figures
======================  ===========================================================
``make power-blocks``   ``benches/power_blocks.sp``: the power deck on a copy of the
                        macro top written by ``python3 -m vicrep.blocks``, with a
                        0 V sense source in each block's supply, ``BLOCK_uw``
``make retention-low``  ``benches/retention_low.sp``: retention with every pin but
                        PD held low in power-down
``make dbd-sizing``     ``benches/dbd_sizing.sp``: the replica drivers' current,
                        delay and mismatch (see the replica driver sizing notes)
``make plots``          ``benches/waves.sp`` (``benches/waves.toml``): two writes, a
                        power-down, a wake-up and two reads at tt, with the nodes of
                        the datasheet's read and wake-up plots written to
                        ``waves.txt``; the margin bench's ``samples.csv`` at ss_cold
``make area``           no deck: the area estimate by block from the netlists and the
                        drawn core's GDS (``python3 -m vicrep.area``)
``make crossings``      ``benches/crossings.toml``: the read, split, trim and rnm benches
                        at crossings of the supply, temperature and filter ranges,
                        PD pulses, IADJ 0000 and PD at its setup after a write
                        (see the crossings record)
======================  ===========================================================

The input register's characterisation deck runs with ``signoff sim
benches/dff_char.toml dff_char --corner tt``.

