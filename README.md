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

![replica core](doc/rcore_layout.png)

## Results

The figures are from `bash .ci/run` in a clean clone of commit 747551e on 2026-12-23 (empty HOME,
CI=true, 8 cores, `signoff run -j 6`), exit 0. A second clean-clone run of commit 59788f3, whose
only change to a bench moves the read deck's measures into an include shared with its IADJ 0000
copy, exited 0 with the same two verdicts and every figure of signoff's table equal. `signoff run signoff/rcore.toml` ended in
SIGNOFF PASS and `signoff run signoff/vicrep.toml` in SIGNOFF OPEN (everything that failed is in
`signoff/pending`). Only SIGNOFF PASS is signed off. Every macro and split-netlist run simulated
the extracted replica core (each run's `cells.spice` begins with `rcore, extracted by Magic`) and
every other block from its schematic with estimated wire loads; signoff's table marks these
figures as schematic because the rest of the macro is. The read noise margin and the offset are
schematic, and the path-B stretch rows compare two schematic cores. Rows with samples use
signoff's fixed seeds.

| Row | Limit | tt | ss_cold | ff_hot | sf_hot | fs_cold | Status |
|---|---|---|---|---|---|---|---|
| Read access, CLK to slowest Q, extracted core | at most 5 ns | 1.52 | 2.33 | 1.15 | 1.85 | 1.89 | met |
| Short pattern read back | at least 64 bits | 64 | 64 | 64 | 64 | 64 | met |
| Checkerboard and inverse | at least 512 bits | 512 | | | | | met |
| Split at SAE, mean minus 3 sigma, 50 samples, extracted core | at least 100 mV | | 183 | | | | met |
| Sense-amplifier offset sigma, 50 samples | at most 12 mV | 6.30 | | | | | met |
| Read noise margin | at least 130 mV | 344 | 366 | 279 | 240 | 397 | met |
| Retention, VDD pin and every input pin, pins high | at most 2 uA | | | 0.197 | | | met |
| Array read back after power-down | at least 256 bits | | | 256 | | | met |
| Wake-up, PD falling to RDY | at most 20 ns | 3.99 | 5.62 | 3.05 | 4.48 | 4.54 | met |
| Gated rail at RDY | at least 95 % | 99.97 | 99.98 | 99.95 | 99.97 | 99.98 | met |
| First read after wake-up | at least 16 bits | 16 | 16 | 16 | 16 | 16 | met |
| Power at 50 MHz | at most 200 uW | 331 | | | | | missed |
| Wordline to precharge gap (own row) | at least 0 ps | 94 | 148 | 53 | 117 | 107 | met |
| Gated rail as PD falls (own row) | at most 50 mV | 1.8 | 1.7 | 1.3 | 2.6 | 1.8 | met |
| Band code's room in the split window (own row) | at least 0 mV | 9.3 | 16.1 | 6.3 | 18.8 | 3.8 | met |
| Read after a 1 ns PD pulse (own row) | at least 32 bits | | 32 | | | | met |
| Path B sigma over mean, proposed driver (stretch) | 10% below stacked | | 0.0259 | | | | 11% above |
| Path B sigma over mean, stacked driver (stretch) | | | 0.0234 | | | | printed |
| Replica core bounding box (stretch) | | | 1977 um2 | | | | printed |

The replica core's own configuration (`signoff/rcore.toml`) passed DRC (the kit's KLayout deck and
Magic's rules, no marker), LVS (161 devices, 10 ports), extraction, the planted layout fault, and
its row, WLSUM to SAE_RAW with the band's code: 278, 453 and 199 ps at tt, ss_cold and ff_hot
(150 to 550 ps). The planted bitcell fault (pass-gate and pull-down widths exchanged) failed the
read noise margin row in the same run. The model, sequencer and flow rows have no bench yet and
stand in the pending list.

The split at SAE over the 50 samples at ss_cold has a mean of 353 mV and a sigma of 56.5 mV, with
path A at 1724 ps (sigma 40 ps) and path B at 1780 ps (sigma 40 ps); WLSUM to the dummy-bitline
trip takes 450 ps and the trip to SAE 148 ps. With the same IADJ code and the schematic core
instead of the extracted one, the split at ss_cold is 60 mV (one run, `signoff sim
signoff/vicrep.toml split --corner ss_cold --samples 0 --schematic` on commit 747551e), and the
50-sample run of the same command gave no figure, because the split never reached 10% of VDD: the
core's level has no wire estimate of its own once drawn, and the drawn core has 15.5 fF of wire on
the dummy bitline.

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
| SAE_RAW to selected wordline at 10%, ps | 270 | 374 | 214 | 334 | 333 |
| Peak of an unselected wordline, mV | 37 | 32 | 43 | 31 | 31 |
| RDY to the first CLK after wake-up, ns | 0.38 | 0.63 | 0.28 | 0.50 | 0.45 |
| Peak VDD pin current in wake-up, mA | 8.8 | 5.0 | 13.2 | 6.0 | 6.5 |
| Gated-rail drop during the reads, % of VDD | 1.8 | 1.6 | 2.0 | 1.8 | 1.6 |

Records outside CI: the crossings of the supply, temperature and filter ranges, PD pulses, IADJ
0000 and PD at its setup after a write (`make crossings` on commit fb5562b, in the crossings
record); the replica drivers' sizing runs (`make dbd-sizing` on commit f52008c, in the driver
sizing notes). Retention with every pin low (`make retention-low`) and the power split by block
(`make power-blocks`) were last run before the core was drawn (0.201 uA on commit c8474b0, and the
table below on commit f615ebc) and not repeated.

Power misses its limit by 131 uW. The split by block below is from `make power-blocks` on commit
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
failure note on power records the three attempts and the cuts still open.

## Use

    make          # netlists, synthesised sequencer, stimulus, layout, and a read at tt
    make check    # unit tests and the whole sign-off run

`make check` is the test command. It runs `pytest` on the Python package and then `signoff run`
on each configuration in `signoff/` (`rcore.toml` and `vicrep.toml`), with `-j N`, N the smaller
of the cores and one bench per 3 GB of available memory after 6 GB held back, because a macro run
holds about 2.9 GB. One bench at one corner runs with `signoff sim signoff/vicrep.toml BENCH
--corner tt`. The records outside CI run with `make crossings`, `make power-blocks`,
`make retention-low` and `make dbd-sizing`, and `make plots` writes the layout plot.
`make sequencer-bench` and `make sequencer-flow` run the sequencer's Icarus bench and its
OpenROAD flow outside signoff.

## Tools

xschem, ngspice, Yosys (with read_slang), Icarus Verilog, OpenROAD and the stock OpenROAD flow
under $FLOW_HOME, Magic, Netgen, KLayout (its Python module for the plot),
Python 3.11 with pytest, GNU make, and `signoff`, the project's sign-off command. Only a last line
of SIGNOFF PASS from `signoff run` is signed off; SIGNOFF OPEN means that everything that failed
is on the pending list. The kit is sky130A under $PDK_ROOT.

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | xschem leaf cells, one block a file |
| spice/ | hand-written SPICE levels: column, array, decoder, replica core, dummy column, split netlist, macro top |
| layout/ | the Magic script of the replica core and its plot script |
| rtl/ | the clockless sequencer and its Yosys script |
| tb/ | the sequencer's Icarus bench and reset test |
| flow/ | the stock OpenROAD flow script for the sequencer, its configuration and constraints |
| vicrep/ | stimulus generator for the macro benches, the gate-netlist writer for the sequencer, the per-block supply copy of the macro top, the trim search, and the sequencer and flow benches |
| benches/ | ngspice decks, access schedules and the crossing configuration |
| signoff/ | configurations, locked limits and the pending list |
| tests/ | unit tests, their cases, and the planted faults |
| doc/ | bench notes, design review, replica core, driver sizing, crossings, failure notes |

## CPU time

Wall time of each ngspice run in the run named above (the time its log was last written less the time
its deck was written), summed by bench. Each run is one ngspice thread, but six ran at once, so the
wall time of a run is more than its own CPU time.

| Bench | Runs | Minutes | Longest run, minutes |
|---|---|---|---|
| read | 5 | 30.6 | 6.3 |
| checker | 1 | 22.9 | 22.9 |
| pathb | 50 | 19.0 | 0.6 |
| retention | 1 | 12.0 | 12.0 |
| offset | 50 | 9.8 | 0.2 |
| split | 50 | 9.0 | 0.2 |
| power | 1 | 3.8 | 3.8 |
| trim | 5 | 3.5 | 0.7 |
| pd_short | 1 | 2.4 | 2.4 |
| rnm | 5 | 0.0 | 0.0 |
| all | 169 | 113.4 | |

The whole of `.ci/run` took 29.2 minutes of wall time and 111 CPU-minutes (the shell's `time`),
against the plan's budget of 90 CPU-minutes and 30 minutes of wall time, and the checkerboard run
took 22.9 minutes against 20 for any one run. The second run took 27.1 minutes of wall time and
105 CPU-minutes, with the checkerboard run at 22.1 minutes. Both budgets are missed (the pending list). On the
schematic core the same benches took 76 CPU-minutes in the run of commit c8474b0, with five runs at
once. All macro decks cap the time step at 100 ps and the split and path-B decks at 20 ps (see the
bench notes).

## Pending

Everything in `signoff/pending` is open: power, which misses; the rows with no bench yet (the model's
access error, the sequencer bench and its flow); the parts not built yet (the model, the margin
module, the datasheet, the circuit fault that moves a figure of the model and the logic fault); and
the project's own open items (the wordline turn-off, the band codes at three crossings, the power
budget from switched capacitance, and the CI time budget).
