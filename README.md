# Vicrep

Vicrep is a 256-bit self-timed SRAM hard macro, 16 words of 16 bits, in SKY130 for the sensor hub of
a wearable patch monitor. Sense-enable comes from a replica bitline: a 16-cell dummy column discharged
by a dummy bitline driver whose cell-sized pass-gate branches are unstacked into one shared node with
cell-sized pull-downs in parallel from it, with static IADJ pins that set the branch count for the
supply band. The periphery runs on a gated rail behind a
two-stage PMOS header, a Schmitt-trigger detector reports the rail settled, and a clockless sequencer
releases RDY.

```
 A[3:0] WEN D[15:0]        CEN, CLK                          PD          IADJ[4:1]
    |                         |                               |              |
 input registers --A--> predecoders --> 16 row drivers     sequencer --SLEEP--> header --VVDD--> periphery
 (dff, on VVDD)               |         ^  (shared gated     ^  |  \--ISO--> row clamps, ctrl, dout
    |                       ctrl --WLOFF-+   row source)     |  RDY   (ISO_FB returns from ctrl)
    |                         |  \--WLOFF_REPLICA--> replica row --WLSUM--> DBD --> dummy column
    |                         |<--SAE_RAW--------------------------------- trip inverter
    |                         |<--WLCOPY-- copy of a real row (releases precharge)
    |              PRE_N, WE, SAE (one buffer stage)        pgood <-- Schmitt + RC filter <-- VVDD
    v                         v
 write drivers -> 16 columns (precharge+equalise, 16 bitcells, SA) -> dout latches (VDD) -> Q[15:0]
```

A cycle starts when CLK rises with CEN low and RDY high. The CLK pin drives one local clock
buffer, and its output clocks the 21 input registers (A, D and WEN) and the cycle flop, which
takes the CEN pin and RDY on its D input. The predecoders follow the registered address only.
After a short chain that outlasts the slowest register, ctrl launches the replica row from the
lead tap and, through a lead built of copies of the fixed gates of the sense-enable path (the
driver's g1 and g2, the trip inverter and its buffer, and the SAE stage, each with its load),
lets the shared row source drive the selected row. The dummy bitline trips SAE_RAW, which fires
SAE through one stage and sets the latched WLOFF; WLOFF cuts the row source and pulls every row down. A write ends the
same way after a short extension. The cycle flop's reset pulls its slave node up directly, so a
cycle ends at the same time wherever CLK falls. Precharge returns only when a copy of a real row has fallen.
The input registers take D and CLK on gates only, so a pin held at either level in power-down
draws no current from the collapsed rail.

The replica core (driver, dummy column, precharge, sense amplifier and write-driver drains) is
drawn in Magic by `layout/rcore.tcl`, and the macro's benches simulate its extracted netlist. Its
driver has twenty cell-sized pass gates from the dummy bitline into one node, twelve on the base
branch and one, two, two and three on the IADJ branches, and twenty cell-sized pull-downs in
parallel from that node. A cut-off inverter on SAE_RAW drives the pull-downs' gates, so the driver
stops once the balanced trip inverter has fired. The layout and its sign-off are described in the
replica core notes (`doc/replica_core.rst`).

A real-number SystemVerilog model (`model/vicrep_model.sv`) covers access time, bitline split
and wake-up, with its parameters taken from block simulations at each corner, and a Python
module (`vicrep/margin.py`) gives the statistical margin of the race between the wordline path
and the sense-enable path after the reference paper. The pins, timing, IADJ codes, power, race
margin and area are in the datasheet (`doc/datasheet.rst`).

![replica core](doc/rcore_layout.png)

## Results

The figures are from `bash .ci/run` in a clean clone of commit 725aa0b on 2026-12-24 (HOME empty,
CI=true, 8 cores, `signoff run -j 6`, nothing else running on the machine). The run exited 0
after 48.2 minutes of wall time. The circuits are those of the run of commit 53c754b, and every
row's figure that both runs judged, the CLK pin capacitance, RDY to the first CLK, the SAE_RAW
to wordline turn-off and the trim bench's split at ss_cold were compared and are the same; the
other figures below that no row judges (segment and margin statistics, the path-B segments, the
trim table at the other corners) are quoted from that run and were not compared. `signoff run signoff/rcore.toml` ended in SIGNOFF PASS, so the
replica core's configuration is signed off; `signoff run signoff/vicrep.toml` ended in SIGNOFF
OPEN, with power its one failed row, which is on the pending list, so the macro is not signed
off. Only SIGNOFF PASS is signed off. Every macro and split-netlist run simulated the extracted
replica core and every other block from its schematic with estimated wire loads; signoff's table
marks these figures as schematic because the rest of the macro is. The read noise margin and the
offset are schematic, the path-B stretch rows compare two schematic cores on the drawn core's
estimated wire, and the model rows compare the model with the transistors. Rows with samples use
signoff's fixed seeds, and every run uses ngspice's KLU solver (the bench notes). The per-corner
figures below were read from the run's logs under `build/signoff/`.

| Row | Limit | tt | ss_cold | ff_hot | sf_hot | fs_cold | Status |
|---|---|---|---|---|---|---|---|
| Read access, CLK to slowest Q, extracted core | at most 5 ns | 1.56 | 2.26 | 1.20 | 1.93 | 1.87 | met |
| Short pattern read back, 7 ns cycle | at least 64 bits | 64 | 64 | 64 | 64 | 64 | met |
| Checkerboard and inverse, 4 ns cycle | at least 512 bits | 512 | | | | | met |
| Split at SAE, mean minus 3 sigma, 50 samples, extracted core | at least 100 mV | | 163.5 | | | | met |
| Sense-amplifier offset sigma, 50 samples | at most 12 mV | 6.30 | | | | | met |
| Read noise margin | at least 130 mV | 344 | 366 | 279 | 240 | 397 | met |
| Retention, VDD pin and every input pin, pins high | at most 2 uA | | | 0.210 | | | met |
| Array read back after power-down | at least 256 bits | | | 256 | | | met |
| Wake-up, PD falling to RDY | at most 20 ns | 4.06 | 5.78 | 3.08 | 4.56 | 4.63 | met |
| Gated rail at RDY | at least 95 % | 99.97 | 99.99 | 99.94 | 99.97 | 99.98 | met |
| First read after wake-up | at least 16 bits | 16 | 16 | 16 | 16 | 16 | met |
| Power at 50 MHz | at most 200 uW | 372.9 | | | | | missed |
| Model access error against the transistors | at most 10 % | 0.07 | 0.56 | 0.63 | 1.01 | 0.04 | met |
| Sequencer bench and reset test, failures | at most 0 | 0 | | | | | met |
| Sequencer bench checks | at least 10 | 5620 | | | | | met |
| Sequencer flow, routing violations | at most 0 | 0 | | | | | met |
| Sequencer flow, worst setup slack, slow and fast, 5% derate | at least 0 ns | 0.188 | | | | | met |
| Sequencer flow, worst hold slack, slow and fast, 5% derate | at least 0 ns | 0.232 | | | | | met |
| Wordline to precharge gap (own row) | at least 0 ps | 85 | 161 | 56 | 117 | 114 | met |
| Gated rail as PD falls (own row) | at most 50 mV | 1.9 | 1.9 | 1.4 | 2.8 | 1.9 | met |
| Band code's room in the split window (own row) | at least 0 mV | 9.4 | 5.8 | 4.3 | 8.6 | 11.8 | met |
| Race margin, mean less 3 sigma of B - A, 50 samples (own row) | at least 0 ps | | 4.8 | | | | met |
| Split at SAE at ff, 1.62 V, 85 C, mean minus 3 sigma, 50 samples (own row) | at least 100 mV | | | 119.2 | | | met |
| Split at SAE at sf_hot, mean minus 3 sigma, 50 samples (own row) | at least 100 mV | | | | 134.7 | | met |
| Split at SAE at fs, 1.98 V, 85 C, the race's critical point, mean minus 3 sigma, 50 samples (own row) | at least 100 mV | | | | | 130.1 | met |
| Read after a 1 ns PD pulse (own row) | at least 32 bits | | 32 | | | | met |
| Power-up, PD 5 ns after VDD, PD falling to RDY, 8 samples (own row) | at most 20 ns | | 5.96 | | | 4.71 | met |
| Power-up, gated rail at RDY, 8 samples (own row) | at least 95 % | | 99.98 | | | 99.97 | met |
| Power-up, first read, 8 samples (own row) | at least 16 bits | | 16 | | | 16 | met |
| Power-up, in-flight latch as PD falls, 8 samples (own row) | at most 10 % of VDD | | 0.046 | | | 0.022 | met |
| Power-up, PD 3 ns after VDD, PD falling to RDY, 8 samples (printed) | | | 5.87 | | | | printed |
| Path B sigma over mean, proposed driver (stretch) | 10% below stacked | | 0.00412 | | | | 8.5% below |
| Path B sigma over mean, stacked driver (stretch) | | | 0.00451 | | | | printed |
| Replica core bounding box (stretch) | | | 2471 um2 | | | | printed |

The replica core's configuration passed DRC, LVS (201 devices and 10 ports), extraction (207 fF
of wiring), its trip row (WLSUM to SAE_RAW with the core alone: 319.1, 517.5 and 229.9 ps at tt,
ss_cold and ff_hot, within 150 to 550 ps) and its planted layout fault. The three planted faults
of `signoff/vicrep.toml` were each caught.

The four split rows come from 200 samples of the split deck, 50 at each point, whose segments
give the sigma of each part of both paths at ss_cold: CLK to BUSY 4.1 ps, BUSY to the lead tap
3.4 ps, the lead tap to WLSUM 3.0 ps and to WL 4.8 ps, WL to the 10% split 8.7 ps, WLSUM to
SAE_RAW 5.1 ps and SAE_RAW to SAE 0.9 ps. The split's mean and sigma are 288.6 and 41.7 mV at
ss_cold, 208.5 and 29.8 mV at ff with 1.62 V and 85 C, 235.8 and 33.7 mV at sf_hot, and 200.5 and
23.5 mV at fs with 1.98 V and 85 C. The race margin row takes B - A from the 50 samples at
ss_cold: path A 1704.1 ps (sigma 11.5) and path B 1740.2 ps (sigma 7.8), a correlation of 0.46,
a mean margin of 36.1 ps against 31.4 ps for three sigma of the difference, so 4.8 ps.
`python3 -m vicrep.margin` on a table of the same samples, written from the run's logs, gives a
probability of 0.999874 and a criterion of 2270. The same statistic, which no row judges, is
-8.5 ps at ff with 1.62 V and 85 C (B - A 10.7 ps, sigma 6.4), -4.1 ps at sf_hot (17.3 ps,
sigma 7.1) and -15.0 ps at the critical point, fs with 1.98 V and 85 C (0.3 ps, sigma 5.1,
probability 0.526), from the samples of the three own split rows.

The path-B pair (one front, two replica rows, two cores on the drawn core's wire, the stacked
reference sized to the same mean path B) gives, from its 50 samples at ss_cold, path B 1838.8 ps
(sigma 7.6) for the proposed driver and 1841.6 ps (sigma 8.3) for the stacked one. The common
segments are CLK to BUSY 4.1 ps and BUSY to the tap 3.4 ps; the tap to WLSUM is 3.7 and 3.6 ps,
the drivers' own WLSUM to SAE_RAW 4.7 ps (proposed) against 4.9 ps (stacked), and SAE_RAW to SAE
0.9 and 0.7 ps. The proposed driver's sigma over mean is 8.5% below the stacked one's, short of
the 10% asked: the common front (5.3 ps together) and each copy's replica row (3.7 ps) carry about
two thirds of the proposed path's variance, and the drivers' own segments differ by 0.2 ps. Path B in the pair is about
100 ps longer than the macro's (1838.8 against 1740.2 ps), because both copies' replica rows
hang on one WLOFF_REPLICA (the bench notes).

The trim bench's split in mV at each IADJ strength, from the same run (the band's code 0111 in
bold; at ss_cold the window is raised to 218 to 356 mV by the split row's sigma of 39.4 mV from
the run on commit 163ff2a, which the trim bench keeps; with this run's 41.7 mV the same splits
would leave 12.7 mV of room there):

| Corner | 0000 | 0001 | 0011 | 0111 | 1111 |
|---|---|---|---|---|---|
| tt (mid band) | 452 | 362 | 279 | **229** | 189 |
| ss_cold (low band) | 539 | 442 | 350 | **290** | 241 |
| ff_hot (high band) | 436 | 353 | 279 | **236** | 202 |
| sf_hot (low band) | 492 | 386 | 291 | **238** | 197 |
| fs_cold (low band) | 411 | 335 | 262 | **214** | 174 |

At three of the four crossings that share the band codes the window is not held, and the race's
critical point lies at fs with 1.98 V and 85 C, not at ss_cold (the crossings record, and the
pending list).

Figures that the run prints and no row judges: the CLK pin's input capacitance is 4.1, 4.7, 5.1,
4.8 and 4.2 fF at tt, ss_cold, ff_hot, sf_hot and fs_cold (the read bench, with 2 fF of pin
wire); RDY to the first CLK in the read bench is 0.25, 0.39, 0.16, 0.31 and 0.32 ns; and SAE_RAW
to the selected wordline's 10% fall takes 251, 355, 201, 306 and 308 ps at the same corners, more
than the three gate delays planned (the pending list).

Records outside CI: the crossings of the supply, temperature and filter ranges, PD pulses, IADJ
0000, the write's end at the five corners and PD at its setup after a write (`make crossings`
and single runs on the circuits of commit d512526), and the critical-point sweep (`make
critical-point` on the same circuits), both in the crossings record; the replica drivers' sizing
runs (`make dbd-sizing` on commit f52008c, in the driver sizing notes); and the power-up bench's
rows with 24 samples after a supply step, with PD 1 ns after VDD and after a 10 ns ramp (`make
powerup-holds` on the circuits of commit d512526, in the failure note on the power-up PD hold),
which found the in-flight latch clear within 1.92 ns of VDD at ss_cold and 0.58 ns at fs_cold,
and still set as PD fell 1 ns after VDD in 12 of 24 samples at ss_cold. Retention with every pin
low (`make retention-low`) and the power split by block (`make power-blocks`) were last run
before the core was drawn (0.201 uA on commit c8474b0, and the table below on commit f615ebc) and
not repeated.

Power misses its limit by 173 uW. The split by block below is from `make power-blocks` on commit
f615ebc, when the macro drew 301 uW, averaged over the four measured cycles. The plan's budget
lines are set beside it.

| Block | Plan's budget lines | Plan, uW | Measured, uW |
|---|---|---|---|
| array | write bitlines 35, read bitlines 10, sense amplifiers and SAE 20 | 65 | 81.6 |
| ctrl | PRE_N 20, ctrl and replica 15 | 35 | 92.7 |
| replica core | (in the two lines above) | | 21.3 |
| decoder and wordlines | 15 | 15 | 35.2 |
| registers and clock | 25 | 25 | 39.9 |
| output latches and Q | 15 | 15 | 29.6 |
| header, detector and sequencer | leakage, under 1 | 1 | 0.0 |
| all | | 156 | 300.2 (power bench: 301.2) |

The power bench's figure went from 301 uW then to 365 uW in the run of commit 7722c47 and 372.9
uW here: the local clock buffer charges the clock net from the macro's VDD, which the bench's
driver paid before, and the lead of copies with its quarter-scale SAE stage switches every cycle;
the 8 uW since the run of commit 7722c47 came with the changes made after it (among them the
twenty-unit driver and the cycle flop's reset pull-up) and were not split by block. The failure note on power records the earlier attempts and the cuts still open.

## Use

    make          # netlists, synthesised sequencer, model, stimulus, layout, and a read at tt
    make check    # unit tests and the whole sign-off run

`make check` is the test command. It runs `pytest` on the Python package and then `signoff run`
on each configuration in `signoff/` (`rcore.toml` and `vicrep.toml`), with `-j N`, N the smaller
of the cores and one bench per 3.3 GB of available memory after 2 GB held back, because a macro run
peaks at 3.07 GB resident and signoff may start the macro runs together (6 on a 24 GB machine);
`.ci/run` prints the run's peak used memory at the end of its log. One bench at one corner runs
with `signoff sim signoff/vicrep.toml BENCH --corner tt`. The records outside CI run with `make crossings`, `make critical-point`, `make power-blocks`,
`make retention-low`, `make dbd-sizing` and `make powerup-holds`. `make sequencer-bench` and `make sequencer-flow` run
the sequencer's Icarus bench and its OpenROAD flow outside signoff, `make area` prints the area
estimate by block, and `make plots` writes the datasheet's four plots (the waveform run at tt and
the margin bench at ss_cold, about 14 CPU-minutes, and the layout).

## Tools

xschem, ngspice, Yosys (with read_slang), Icarus Verilog, OpenROAD and the stock OpenROAD flow
under $FLOW_HOME, Magic, Netgen, KLayout (its Python module for the layout plot and the area
estimate), Python 3.11 with pytest and matplotlib (for the plots), GNU make, and `signoff`, the
project's sign-off command, which the project needs. Only a last line of SIGNOFF PASS from
`signoff run` is signed off; SIGNOFF OPEN means that everything that failed is on the pending
list. The kit is sky130A under $PDK_ROOT.

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | xschem leaf cells, one block a file |
| spice/ | hand-written SPICE levels: column, array, decoder, replica core, dummy column, split netlist, path-B netlist and the drivers' wire, macro top |
| layout/ | the Magic script of the replica core and its plot script |
| rtl/ | the clockless sequencer and its Yosys script |
| model/ | the real-number model and the top that prints its figures |
| tb/ | the sequencer's Icarus bench and reset test |
| flow/ | the stock OpenROAD flow script for the sequencer, its configuration and constraints |
| vicrep/ | stimulus generator for the macro benches, the gate-netlist writer for the sequencer, the per-block supply copy of the macro top, the trim search, the margin module and bench, the critical-point sweep, the model bench, the sequencer and flow benches, the plot script and the area estimate |
| benches/ | ngspice decks, access schedules and the crossing configuration |
| signoff/ | configurations, locked limits and the pending list |
| tests/ | unit tests, their cases, and the planted faults |
| doc/ | datasheet and its plots, bench notes, design review, replica core, driver sizing, crossings, failure notes |

## CPU time

Wall time of each run in the run named above (the time its folder was last written less the time
its deck was written), summed by bench. Each ngspice run is one thread, but six ran at once, so
the wall time of a run is more than its own CPU time.

| Bench | Runs | Minutes | Minutes in the run of 53c754b | Longest run, minutes |
|---|---|---|---|---|
| split | 200 | 82.1 | 40.3 | 0.6 |
| powerup | 24 | 37.5 | | 1.9 |
| pathb | 50 | 27.3 | 12.7 | 0.7 |
| read | 5 | 20.4 | 11.6 | 4.4 |
| checker | 1 | 16.8 | 9.0 | 16.8 |
| model | 5 | 16.7 | 8.4 | 3.4 |
| offset | 50 | 16.5 | 5.8 | 0.4 |
| retention | 1 | 11.1 | 5.9 | 11.1 |
| trim | 5 | 10.8 | 4.4 | 2.4 |
| power | 1 | 3.7 | 2.0 | 3.7 |
| pd_short | 1 | 2.3 | 1.3 | 2.3 |
| flow | 1 | 1.9 | 0.7 | 1.9 |
| rnm | 5 | 0.1 | 0.0 | 0.0 |
| sequencer | 1 | 0.0 | 0.0 | 0.0 |
| trip (rcore) | 3 | 0.1 | 0.0 | 0.0 |
| all | 353 | 247.3 | 102.2 | |

The whole of `.ci/run` took 48.2 minutes of wall time and 247.4 CPU-minutes of user time (and
10.2 of system time; `/usr/bin/time -v`), over the plan's 120 CPU-minutes and 30 minutes on 8
cores, and the planted faults 5.3 minutes of it. The checkerboard run took 16.8 minutes, over the
12 aimed at. Every bench that both runs had took 1.7 to 2.8 times as long as in the run of
commit 53c754b on the same circuits and decks (the run of 53c754b took 20.9 minutes and 102.2
CPU-minutes), so the machine ran this session's simulations about twice as slowly; the power-up
bench's 24 runs added 37.5 minutes of the 247. The CI time is on the pending list. The run's
peak used memory was 19.0 GB of 24.7 GB, with six ngspice runs at once.

## Pending

Everything in `signoff/pending` is open: power, which misses; and the project's own open items
(the wordline turn-off, the power budget from switched capacitance, the band codes at three
crossings, the lead's tracking across process, which leaves the race's critical point at fs
with 1.98 V and 85 C instead of ss_cold, and the CI time).
