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
same way after a short extension. Precharge returns only when a copy of a real row has fallen.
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

The figures are from `bash .ci/run` in a clean clone of commit 7722c47 on 2026-12-23 (empty HOME,
CI=true, 8 cores, `signoff run -j 5`, nothing else running on the machine). The run exited 0
after 41.0 minutes of wall time: `signoff run signoff/rcore.toml` and `signoff run
signoff/vicrep.toml` both ended in SIGNOFF OPEN, so everything that failed is on the pending
list and nothing here is signed off. Only SIGNOFF PASS is signed off. An earlier clean-clone run
of the same commit, made while other simulations shared the machine, printed the same figures.
Every macro and split-netlist run simulated the extracted replica core and every other block from
its schematic with estimated wire loads; signoff's table marks these figures as schematic because
the rest of the macro is. The read noise margin and the offset are schematic, the path-B stretch
rows compare two schematic cores on the drawn core's estimated wire, and the model rows compare
the model with the transistors. Rows with samples use signoff's fixed seeds, and every run uses
ngspice's KLU solver (the bench notes).

| Row | Limit | tt | ss_cold | ff_hot | sf_hot | fs_cold | Status |
|---|---|---|---|---|---|---|---|
| Read access, CLK to slowest Q, extracted core | at most 5 ns | 1.78 | 2.58 | 1.36 | 2.20 | 2.11 | met |
| Short pattern read back, 7 ns cycle | at least 64 bits | 64 | 64 | 64 | 64 | 64 | met |
| Checkerboard and inverse, 4 ns cycle | at least 512 bits | 512 | | | | | met |
| Split at SAE, mean minus 3 sigma, 50 samples, extracted core | at least 100 mV | | 148.1 | | | | met |
| Sense-amplifier offset sigma, 50 samples | at most 12 mV | 6.30 | | | | | met |
| Read noise margin | at least 130 mV | 344 | 366 | 279 | 240 | 397 | met |
| Retention, VDD pin and every input pin, pins high | at most 2 uA | | | 0.210 | | | met |
| Array read back after power-down | at least 256 bits | | | 256 | | | met |
| Wake-up, PD falling to RDY | at most 20 ns | 4.06 | 5.78 | 3.12 | 4.56 | 4.63 | met |
| Gated rail at RDY | at least 95 % | 99.97 | 99.98 | 99.94 | 99.96 | 99.98 | met |
| First read after wake-up | at least 16 bits | 16 | 16 | 16 | 16 | 16 | met |
| Power at 50 MHz | at most 200 uW | 365 | | | | | missed |
| Model access error against the transistors | at most 10 % | 1.23 | 0.95 | 0.74 | 0.29 | 0.36 | met |
| Sequencer bench and reset test, failures | at most 0 | 0 | | | | | met |
| Sequencer bench checks | at least 10 | 5620 | | | | | met |
| Sequencer flow, routing violations | at most 0 | 0 | | | | | met |
| Sequencer flow, worst setup slack, slow and fast, 5% derate | at least 0 ns | 0.188 | | | | | met |
| Sequencer flow, worst hold slack, slow and fast, 5% derate | at least 0 ns | 0.232 | | | | | met |
| Wordline to precharge gap (own row) | at least 0 ps | 85 | 158 | 56 | 111 | 113 | met |
| Gated rail as PD falls (own row) | at most 50 mV | 1.8 | 1.8 | 1.4 | 2.7 | 1.9 | met |
| Band code's room in the split window (own row) | at least 0 mV | 39.0 | 36.7 | 33.3 | 26.6 | 30.2 | met |
| Race margin, mean less 3 sigma of B - A, 50 samples (own row) | at least 0 ps | | -2.9 | | | | missed |
| Split at SAE at ff, 1.62 V, 85 C, mean minus 3 sigma, 50 samples (own row) | at least 100 mV | | | 120.4 | | | met |
| Split at SAE at sf_hot, mean minus 3 sigma, 50 samples (own row) | at least 100 mV | | | | 137.0 | | met |
| Read after a 1 ns PD pulse (own row) | at least 32 bits | | 32 | | | | met |
| Path B sigma over mean, proposed driver (stretch) | 10% below stacked | | 0.00602 | | | | 8.7% below |
| Path B sigma over mean, stacked driver (stretch) | | | 0.00659 | | | | printed |
| Replica core bounding box (stretch) | | | 1977 um2 | | | | printed |

The replica core's configuration passed DRC, LVS, extraction and its planted layout fault. Its
trip row, WLSUM to SAE_RAW with the core alone, gave 480.9, 745.7 and 353.6 ps at tt, ss_cold and
ff_hot, over its 550 ps at ss_cold (the pending list). The three planted faults of
`signoff/vicrep.toml` were each caught.

The three split rows come from 150 samples of the split deck, whose segments give the sigma of
each part of both paths at ss_cold: CLK to BUSY 4.6 ps, BUSY to the lead tap 5.2 ps, the lead tap
to WLSUM 3.2 ps and to WL 8.2 ps, WL to the 10% split 7.5 ps, WLSUM to SAE_RAW 8.2 ps and SAE_RAW
to SAE 0.8 ps. The split's mean and sigma are 291.9 and 48.0 mV at ss_cold, 226.1 and 35.2 mV at
ff with 1.62 V and 85 C, and 258.7 and 40.6 mV at sf_hot. The race margin row takes B - A from
the 50 samples at ss_cold: path A 2024.4 ps (sigma 15.1) and path B 2062.0 ps (sigma 13.2), a
correlation of 0.55, a mean margin of 37.6 ps against 40.6 ps for three sigma of the difference,
so -2.9 ps. The margin bench on the same seeds (`signoff sim signoff/vicrep.toml margin --corner
ss_cold` on the tree of commit 7722c47, which `make plots` runs; signoff no longer runs it) gives
the same figures, a probability of 0.99819 and a criterion of 2949. The same statistic, which no
row judges, is -9.5 ps at ff with 1.62 V and 85 C (B - A 15.0 ps, sigma 8.2) and -5.2 ps at
sf_hot (22.8 ps, sigma 9.3), from the samples of the two own split rows. The failure note on the
race margin records what was tried.

The split and path-B decks now set the start state of every cell of the column and of the
selected row. Before, the operating point left some of them at the metastable point, and which
ones depended on the solver, so that moving to the KLU solver alone had moved the race margin
from -2.7 to +0.7 ps (the margin bench on the tree of commit eedc7bb; a clean-clone CI run of that
commit found the row met and failed on its pending entry, and was not landed). The failure note
on the split deck's metastable cells has the runs.

The path-B pair (one front, two replica rows, two cores on the drawn core's wire, the stacked
reference sized to the same mean path B) gives, from its 50 samples at ss_cold, path B
2069.6 ps (sigma 12.5) for the proposed driver and 2067.6 ps (sigma 13.6) for the stacked one.
The common segments are CLK to BUSY 4.6 ps and BUSY to the tap 5.3 ps, the tap to WLSUM 3.6 and
3.5 ps, and the drivers' own WLSUM to SAE_RAW 7.5 ps (proposed) against 9.8 ps (stacked), with
SAE_RAW to SAE under 1 ps in both. The proposed driver's sigma over mean is 8.7% below the
stacked one's, short of the 10% asked, because the common front (7.0 ps together) still takes
about a third of the proposed path's variance.

The trim bench's split in mV at each IADJ strength, from the same run (the band's code 0111 in
bold, the window at ss_cold raised to 247 to 385 mV by the split row's sigma of 49.0 mV from the
run before, which the trim bench keeps):

| Corner | 0000 | 0001 | 0011 | 0111 | 1111 |
|---|---|---|---|---|---|
| tt (mid band) | 405 | 302 | 261 | **248** | 238 |
| ss_cold (low band) | 478 | 364 | 315 | **298** | 284 |
| ff_hot (high band) | 378 | 282 | 247 | **238** | 231 |
| sf_hot (low band) | 420 | 313 | 273 | **265** | 257 |
| fs_cold (low band) | 407 | 311 | 270 | **253** | 240 |

At two of the four crossings that share the band codes the window is not held, and the race's
critical point lies at ff at -20 C, not at ss_cold (the crossings record, and the pending list).

Figures that the run prints and no row judges: the CLK pin's input capacitance is 4.1, 4.6, 4.6,
4.7 and 4.2 fF at tt, ss_cold, ff_hot, sf_hot and fs_cold (the read bench, with 2 fF of pin wire),
and SAE_RAW to the selected wordline's 10% fall takes 267, 362, 210, 317 and 313 ps at the same
corners, more than the three gate delays planned (the pending list).

Records outside CI: the crossings of the supply, temperature and filter ranges, PD pulses, IADJ
0000 and PD at its setup after a write (`make crossings` on commit fb5562b, in the crossings
record), the critical-point sweep (`make critical-point` on commit 0680760) and the trim bench at
the four band crossings (commit d4001aa, and again on the tree of commit 7722c47), both in the
crossings record; the replica drivers'
sizing runs (`make dbd-sizing` on commit f52008c, in the driver sizing notes). Retention with
every pin low (`make retention-low`) and the power split by block (`make power-blocks`) were last
run before the core was drawn (0.201 uA on commit c8474b0, and the table below on commit f615ebc)
and not repeated.

Power misses its limit by 165 uW. The split by block below is from `make power-blocks` on commit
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

The power bench's figure went from 329 uW in the landing before to 365 uW here: the local clock
buffer now charges the clock net from the macro's VDD, which the bench's driver paid before, and
the lead of copies with its quarter-scale SAE stage switches every cycle. The failure note on
power records the earlier attempts and the cuts still open.

## Use

    make          # netlists, synthesised sequencer, model, stimulus, layout, and a read at tt
    make check    # unit tests and the whole sign-off run

`make check` is the test command. It runs `pytest` on the Python package and then `signoff run`
on each configuration in `signoff/` (`rcore.toml` and `vicrep.toml`), with `-j N`, N the smaller
of the cores and one bench per 3.3 GB of available memory after 2 GB held back, because a macro run
peaks at 3.07 GB resident and signoff may start the macro runs together (6 on a 24 GB machine);
`.ci/run` prints the run's peak used memory at the end of its log. One bench at one corner runs
with `signoff sim signoff/vicrep.toml BENCH --corner tt`. The records outside CI run with `make crossings`, `make critical-point`, `make power-blocks`,
`make retention-low` and `make dbd-sizing`. `make sequencer-bench` and `make sequencer-flow` run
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
its deck was written), summed by bench. Each ngspice run is one thread, but five ran at once, so
the wall time of a run is more than its own CPU time.

| Bench | Runs | Minutes | Longest run, minutes |
|---|---|---|---|
| split | 150 | 53.1 | 0.6 |
| pathb | 50 | 28.4 | 1.0 |
| read | 5 | 13.9 | 3.0 |
| model | 5 | 11.3 | 2.5 |
| checker | 1 | 10.9 | 10.9 |
| retention | 1 | 10.0 | 10.0 |
| trim | 5 | 9.7 | 2.1 |
| offset | 50 | 9.1 | 0.3 |
| power | 1 | 2.3 | 2.3 |
| pd_short | 1 | 1.7 | 1.7 |
| flow | 1 | 1.2 | 1.2 |
| rnm | 5 | 0.1 | 0.0 |
| sequencer | 1 | 0.0 | 0.0 |
| all | 276 | 151.7 | |

The whole of `.ci/run` took 41.0 minutes of wall time and 156 CPU-minutes (the shell's `time`),
and the planted faults 9 minutes of it, over the plan's 120 CPU-minutes and 30 minutes (the
pending list), against 46.5 minutes and 178 CPU-minutes in the landing before. Every run now uses
ngspice's KLU solver, which took the checkerboard from 17.7 to 10.9 minutes (11.3 CPU-minutes
alone at tt, within the 12 aimed at) and the retention run from 15.1 to 10.0, and the race margin
row reads the split row's samples, so the margin bench no longer repeats them. The 150 samples of
the three split rows and the 50 of the path-B pair are most of what is left; the split deck was
kept at its 5 ps step cap and its 1 ns idle start (the failure note on the race margin says why).
A run of commit eedc7bb, before the split and path-B decks set every cell's start state, took 132
CPU-minutes and 37.8 minutes of wall time; the cost of the start states was not looked into. A
clean-clone run of commit 6e783e9, which changed only documents and the pending texts, printed the
same figures in 37.0 minutes and 150 CPU-minutes, so the times vary by a few percent from run to
run.

## Pending

Everything in `signoff/pending` is open: power, which misses, and the race margin of the
project's own, which missed in the run above; the core's trip row; and the project's own open
items (the wordline turn-off, the power budget from switched capacitance, the band codes at two
crossings, the critical point at the cold fast corner, and the CI time budget).
