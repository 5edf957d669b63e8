# Vicrep

Vicrep is a 256-bit self-timed SRAM hard macro, 16 words of 16 bits, in SKY130 for the sensor hub of
a wearable patch monitor. Sense-enable comes from a replica bitline: a 16-cell dummy column discharged
by a dummy bitline driver whose pass-gate branches are unstacked and share one pull-down, with static
IADJ pins that set the branch count for the supply band. The periphery runs on a gated rail behind a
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

A cycle starts when CLK rises with CEN low and RDY high: the cycle flop takes the CEN pin and RDY
on its D input, on the same clock net as the 21 input registers (A, D and WEN). The predecoders
follow the registered address only. After a delay chain that outlasts the slowest register and
the predecoders, ctrl lets the shared row source drive the selected row, and four stages earlier
it launches the replica row, so that the replica path stands in for the last stages of the real
row as in the reference paper. The dummy bitline trips SAE_RAW, which fires SAE through one stage
and sets the latched WLOFF; WLOFF cuts the row source and pulls every row down. A write ends the
same way after a short extension. Precharge returns only when a copy of a real row has fallen.
The input registers take D and CLK on gates only, so a pin held at either level in power-down
draws no current from the collapsed rail.

The replica core (driver, dummy column, precharge, sense amplifier and write-driver drains) is
drawn in Magic by `layout/rcore.tcl`, and the macro's benches simulate its extracted netlist. Its
driver has a base branch of four cell pass gates and four IADJ branches of one each on a shared
pull-down of three cell pull-downs. The layout and its sign-off are described in the replica
core notes (`doc/replica_core.rst`).

A real-number SystemVerilog model (`model/vicrep_model.sv`) covers access time, bitline split
and wake-up, with its parameters taken from block simulations at each corner, and a Python
module (`vicrep/margin.py`) gives the statistical margin of the race between the wordline path
and the sense-enable path after the reference paper. The pins, timing, IADJ codes, power, race
margin and area are in the datasheet (`doc/datasheet.rst`).

![replica core](doc/rcore_layout.png)

## Results

The figures are from `bash .ci/run` in a clean clone of commit 5d42647 on 2026-12-23 (empty HOME,
CI=true, 8 cores, `signoff run -j 5`), exit 0, 28.6 minutes of wall time. `signoff run
signoff/rcore.toml` ended in SIGNOFF PASS and `signoff run signoff/vicrep.toml` in SIGNOFF OPEN
(everything that failed is in `signoff/pending`). Only SIGNOFF PASS is signed off. Every macro and
split-netlist run simulated the extracted replica core and every other block from its schematic
with estimated wire loads; signoff's table marks these figures as schematic because the rest of
the macro is. The read noise margin and the offset are schematic, the path-B stretch rows compare
two schematic cores, and the model rows compare the model with the transistors. Rows with samples
use signoff's fixed seeds. Later commits change only documents and this list.

| Row | Limit | tt | ss_cold | ff_hot | sf_hot | fs_cold | Status |
|---|---|---|---|---|---|---|---|
| Read access, CLK to slowest Q, extracted core | at most 5 ns | 1.52 | 2.33 | 1.15 | 1.85 | 1.91 | met |
| Short pattern read back | at least 64 bits | 64 | 64 | 64 | 64 | 64 | met |
| Checkerboard and inverse, 5 ns cycle | at least 512 bits | 512 | | | | | met |
| Split at SAE, mean minus 3 sigma, 50 samples, extracted core | at least 100 mV | | 183 | | | | met |
| Sense-amplifier offset sigma, 50 samples | at most 12 mV | 6.30 | | | | | met |
| Read noise margin | at least 130 mV | 344 | 366 | 279 | 240 | 397 | met |
| Retention, VDD pin and every input pin, pins high | at most 2 uA | | | 0.203 | | | met |
| Array read back after power-down | at least 256 bits | | | 256 | | | met |
| Wake-up, PD falling to RDY | at most 20 ns | 4.05 | 5.77 | 3.15 | 4.56 | 4.63 | met |
| Gated rail at RDY | at least 95 % | 99.97 | 99.98 | 99.94 | 99.96 | 99.97 | met |
| First read after wake-up | at least 16 bits | 16 | 16 | 16 | 16 | 16 | met |
| Power at 50 MHz | at most 200 uW | 329 | | | | | missed |
| Model access error against the transistors | at most 10 % | 4.49 | 3.71 | 6.01 | 4.95 | 2.52 | met |
| Sequencer bench and reset test, failures | at most 0 | 0 | | | | | met |
| Sequencer bench checks | at least 10 | 5620 | | | | | met |
| Sequencer flow, routing violations | at most 0 | 0 | | | | | met |
| Sequencer flow, worst setup slack, slow and fast, 5% derate | at least 0 ns | 0.188 | | | | | met |
| Sequencer flow, worst hold slack, slow and fast, 5% derate | at least 0 ns | 0.232 | | | | | met |
| Wordline to precharge gap (own row) | at least 0 ps | 94 | 155 | 53 | 117 | 107 | met |
| Gated rail as PD falls (own row) | at most 50 mV | 1.8 | 1.7 | 1.3 | 2.6 | 1.8 | met |
| Band code's room in the split window (own row) | at least 0 mV | 9.3 | 16.1 | 6.3 | 18.8 | 3.8 | met |
| Race margin, mean less 3 sigma of B - A, 50 samples (own row) | at least 0 ps | | 15.4 | | | | met |
| Read after a 1 ns PD pulse (own row) | at least 32 bits | | 32 | | | | met |
| Path B sigma over mean, proposed driver (stretch) | 10% below stacked | | 0.0259 | | | | 11% above |
| Path B sigma over mean, stacked driver (stretch) | | | 0.0234 | | | | printed |
| Replica core bounding box (stretch) | | | 1977 um2 | | | | printed |

The replica core's own configuration (`signoff/rcore.toml`) passed DRC, LVS, extraction, its
trip row at tt, ss_cold and ff_hot and the planted layout fault in the same run. The three planted
faults of `signoff/vicrep.toml` were each caught: the bitcell with its pass-gate and pull-down
widths exchanged fails the read noise margin; the bitcell with its pass gates at the pull-ups'
0.25 um length fails the band code's split window (-71.5 mV at ff_hot in one `signoff sim` run of
the trim bench on a patched copy of commit 8f256da) and moves the model's split at tt from 249 to
179 mV; and the sequencer patched to release RDY without waiting for ISO_FB fails its bench.

The margin bench gives, from the 50 split samples at ss_cold, path A 1723.8 ps (sigma 40.1) and
path B 1780.2 ps (sigma 40.3) with a correlation of 0.942, a mean margin of 56.4 ps against a
3-sigma margin of 41.0 ps, a probability of 0.999995 of meeting the race, and a criterion of 964.
The split has a mean of 352.8 mV and a sigma of 56.5 mV there. The criterion is computed at ss_cold
only, and single runs of the previous landing found it larger at ff with 1.62 V and 85 C and at
sf_hot (the pending list).

The trim bench's split in mV at each IADJ strength, from the same run (the band's code in bold):

| Corner | 0000 | 0001 | 0011 | 0111 | 1111 |
|---|---|---|---|---|---|
| tt (mid band) | 478 | 352 | 291 | **262** | 237 |
| ss_cold (low band, window raised to 270 to 408 mV) | 590 | 457 | 391 | **356** | 330 |
| ff_hot (high band) | 403 | 285 | **237** | 204 | 184 |
| sf_hot (low band) | 418 | 291 | 233 | **206** | 181 |
| fs_cold (low band) | 466 | 353 | 296 | **264** | 240 |

At three crossings that share the band codes the window is not held (the crossings record, and the
pending list).

Figures that the run prints and no row judges:

| Figure | tt | ss_cold | ff_hot | sf_hot | fs_cold |
|---|---|---|---|---|---|
| SAE_RAW to selected wordline at 10%, ps | 270 | 375 | 215 | 332 | 325 |
| Peak of an unselected wordline, mV | 37 | 32 | 43 | 31 | 31 |
| RDY to the first CLK after wake-up, ns | 0.40 | 0.62 | 0.29 | 0.50 | 0.46 |
| Peak VDD pin current in wake-up, mA | 8.8 | 5.1 | 13.2 | 6.0 | 6.5 |
| Gated-rail drop during the reads, % of VDD | 1.8 | 1.6 | 2.0 | 1.9 | 1.6 |
| Model access, ns | 1.452 | 2.258 | 1.086 | 1.761 | 1.836 |
| Model split at SAE, mV | 249 | 336 | 220 | 185 | 256 |
| Model wake-up from power-up, ns | 3.96 | 5.72 | 3.07 | 4.55 | 4.56 |

Records outside CI: the crossings of the supply, temperature and filter ranges, PD pulses, IADJ
0000 and PD at its setup after a write (`make crossings` on commit fb5562b, in the crossings
record); the replica drivers' sizing runs (`make dbd-sizing` on commit f52008c, in the driver
sizing notes). Retention with every pin low (`make retention-low`) and the power split by block
(`make power-blocks`) were last run before the core was drawn (0.201 uA on commit c8474b0, and the
table below on commit f615ebc) and not repeated.

Power misses its limit by 129 uW. The split by block below is from `make power-blocks` on commit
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

ctrl drives SAE into 16 sense amplifiers, PRE_N into 17 precharge cells, WE into 16 write drivers and
WLOFF into the row source and 17 pull-downs, each every cycle or every other one, and the array's
sense-amplifier latch nodes follow the bitlines in writes. The drawn core's wire, the stronger
driver, the wider lead and the bitline wire taken from the drawn column added 30 uW since. The
failure note on power records the three attempts and the cuts still open. The power
bench's figure went from 331 uW in the previous landing to 329 uW here, and the sequencer's
netlist is the only circuit that changed between them.

## Use

    make          # netlists, synthesised sequencer, model, stimulus, layout, and a read at tt
    make check    # unit tests and the whole sign-off run

`make check` is the test command. It runs `pytest` on the Python package and then `signoff run`
on each configuration in `signoff/` (`rcore.toml` and `vicrep.toml`), with `-j N`, N the smaller
of the cores and one bench per 3 GB of available memory after 6 GB held back, because a macro run
holds about 2.9 GB. One bench at one corner runs with `signoff sim signoff/vicrep.toml BENCH
--corner tt`. The records outside CI run with `make crossings`, `make power-blocks`,
`make retention-low` and `make dbd-sizing`. `make sequencer-bench` and `make sequencer-flow` run
the sequencer's Icarus bench and its OpenROAD flow outside signoff, `make area` prints the area
estimate by block, and `make plots` writes the datasheet's four plots (the waveform run at tt and
the margin bench at ss_cold, about 7 CPU-minutes, and the layout).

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
| spice/ | hand-written SPICE levels: column, array, decoder, replica core, dummy column, split netlist, macro top |
| layout/ | the Magic script of the replica core and its plot script |
| rtl/ | the clockless sequencer and its Yosys script |
| model/ | the real-number model and the top that prints its figures |
| tb/ | the sequencer's Icarus bench and reset test |
| flow/ | the stock OpenROAD flow script for the sequencer, its configuration and constraints |
| vicrep/ | stimulus generator for the macro benches, the gate-netlist writer for the sequencer, the per-block supply copy of the macro top, the trim search, the margin module and bench, the model bench, the sequencer and flow benches, the plot script and the area estimate |
| benches/ | ngspice decks, access schedules and the crossing configuration |
| signoff/ | configurations, locked limits and the pending list |
| tests/ | unit tests, their cases, and the planted faults |
| doc/ | datasheet and its plots, bench notes, design review, replica core, driver sizing, crossings, failure notes |

## CPU time

Wall time of each run in the run named above (the time its folder was last written less the time
its command line was written), summed by bench. Each ngspice run is one thread, but five ran at
once, so the wall time of a run is more than its own CPU time.

| Bench | Runs | Minutes | Longest run, minutes |
|---|---|---|---|
| read | 5 | 25.3 | 5.5 |
| pathb | 50 | 13.6 | 0.4 |
| checker | 1 | 13.0 | 13.0 |
| model | 5 | 12.6 | 2.6 |
| retention | 1 | 10.0 | 10.0 |
| offset | 50 | 7.6 | 0.2 |
| split | 50 | 6.4 | 0.2 |
| margin | 1 | 6.2 | 6.2 |
| power | 1 | 3.5 | 3.5 |
| trim | 5 | 2.8 | 0.6 |
| pd_short | 1 | 1.9 | 1.9 |
| flow | 1 | 0.9 | 0.9 |
| rnm | 5 | 0.1 | 0.0 |
| sequencer | 1 | 0.0 | 0.0 |
| all | 177 | 104.0 | |

The whole of `.ci/run` took 28.6 minutes of wall time and 108 CPU-minutes (the shell's `time`), and
the planted faults 3 minutes of it. That is inside the plan's 120 CPU-minutes and 30 minutes of
wall time but over the aim of 90 CPU-minutes, and the wall time is close to its limit (the pending
list). The checkerboard now runs at a 5 ns period and took 13.0 minutes here, against 22.9 in the
previous landing; alone at tt it took 11.1 CPU-minutes (`signoff sim signoff/vicrep.toml checker
--corner tt` on commit f2cca84). All macro decks cap the time step at 100 ps and the split and
path-B decks at 20 ps (see the bench notes).

## Pending

Everything in `signoff/pending` is open: power, which misses; the project's own open items (the
wordline turn-off, the band codes at three crossings, the power budget from switched capacitance
and the CI time budget); and the findings of the review of the drawn-core landing that wait for
the replica-tracking work (tracking over process and temperature, the critical-point sweep and its
split rows, the path-B comparison on equal terms, the split deck's step cap and the local clock
buffer).
