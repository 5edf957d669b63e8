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

## Results

Every figure is from the schematic (no layout is drawn yet), simulated in ngspice with the kit's
models by `signoff run signoff/vicrep.toml` in the clean-clone run of `.ci/run` named below. Rows
with samples use signoff's fixed seeds.

| Row | Limit | tt | ss_cold | ff_hot | sf_hot | fs_cold | Status |
|---|---|---|---|---|---|---|---|
| Read access, CLK to slowest Q | at most 5 ns | 1.44 | 2.20 | 1.11 | 1.75 | 1.81 | met |
| Short pattern read back | at least 64 bits | 64 | 64 | 64 | 64 | 64 | met |
| Checkerboard and inverse | at least 512 bits | 512 | | | | | met |
| Split at SAE, mean minus 3 sigma, 50 samples | at least 100 mV | | 107 | | | | met |
| Sense-amplifier offset sigma, 50 samples | at most 12 mV | 6.28 | | | | | met |
| Read noise margin | at least 130 mV | 344 | 366 | 288 | 240 | 397 | met |
| Retention, VDD pin and every input pin, pins high | at most 2 uA | | | 0.188 | | | met |
| Array read back after power-down | at least 256 bits | | | 256 | | | met |
| Wake-up, PD falling to RDY | at most 20 ns | 3.96 | 5.61 | 3.09 | 4.43 | 4.53 | met |
| Gated rail at RDY | at least 95 % | 99.97 | 99.98 | 99.95 | 99.97 | 99.98 | met |
| First read after wake-up | at least 16 bits | 16 | 16 | 16 | 16 | 16 | met |
| Power at 50 MHz | at most 200 uW | 301 | | | | | missed |
| Wordline to precharge gap (own row) | at least 0 ps | 85 | 148 | 65 | 110 | 104 | met |
| Gated rail as PD falls (own row) | at most 50 mV | 1.6 | 1.6 | 1.2 | 2.3 | 1.7 | met |
| Path B sigma over mean, proposed driver (stretch) | 10% below stacked | | 0.0248 | | | | 3% below |
| Path B sigma over mean, stacked driver (stretch) | | | 0.0256 | | | | printed |

Run: `bash .ci/run` in a clean clone of commit c8474b0 on 2026-12-23, 8 cores, `signoff run -j 5`,
last line `SIGNOFF OPEN` (everything that failed is in `signoff/pending`). The model, sequencer and
flow rows have no bench yet and stand in the pending list.

Figures that the run prints and no row judges:

| Figure | tt | ss_cold | ff_hot | sf_hot | fs_cold |
|---|---|---|---|---|---|
| SAE_RAW to selected wordline at 10%, ps | 265 | 377 | 212 | 330 | 338 |
| Peak of an unselected wordline, mV | 38 | 33 | 43 | 33 | 32 |
| RDY to the first CLK after wake-up, ns | 0.38 | 0.63 | 0.28 | 0.55 | 0.45 |
| Peak VDD pin current in wake-up, mA | 8.7 | 5.0 | 13.2 | 6.0 | 6.4 |
| Gated-rail drop during the reads, % of VDD | 1.8 | 1.5 | 2.1 | 1.9 | 1.6 |

The split at SAE over the 50 samples at ss_cold has a mean of 321 mV and a sigma of 71 mV, with path A
at 1594 ps (sigma 40 ps) and path B at 1634 ps (sigma 42 ps). WLSUM to the dummy-bitline trip takes
380 ps and the trip to SAE 150 ps. The mean is above the 300 mV aim because the cell's own current
mismatch sets most of the sigma, and the low-band code is chosen so that mean minus 3 sigma holds
100 mV. Retention with every pin but PD held low in power-down is 0.201 uA at ff_hot with 256 bits
read back (`make retention-low` on commit c8474b0, outside CI).

Power misses its limit by about 100 uW. The split by block below is from `make power-blocks` on commit
f615ebc (the circuit of the run above), averaged over the four measured cycles. The plan's budget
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
sense-amplifier latch nodes follow the bitlines in writes. The failure note on power records the three
attempts and the cuts still open.

## Use

    make          # netlists, synthesised sequencer, stimulus, and a read at tt
    make check    # unit tests and the whole sign-off run

`make check` is the test command. It runs `pytest` on the Python package and then
`signoff run -j N signoff/vicrep.toml`, with N the smaller of the cores and one bench per 3 GB of
available memory after 6 GB held back, because a macro run holds about 2.9 GB. One bench at one
corner runs with `signoff sim signoff/vicrep.toml BENCH --corner tt`. The records outside CI run
with `make power-blocks` (power split by block), `make retention-low` (retention with every pin low)
and `make dbd-sizing` (the replica drivers' sizing runs).

## Tools

xschem, ngspice, Yosys (with read_slang), Python 3.11 with pytest, GNU make, and `signoff`, the
project's sign-off command. Only a last line of SIGNOFF PASS from `signoff run` is signed off;
SIGNOFF OPEN means that everything that failed is on the pending list. The kit is sky130A under
$PDK_ROOT.

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | xschem leaf cells, one block a file |
| spice/ | hand-written SPICE levels: column, array, decoder, rcore, readpath, vicrep |
| rtl/ | the clockless sequencer and its Yosys script |
| vicrep/ | stimulus generator for the macro benches, the gate-netlist writer for the sequencer, and the per-block supply copy of the macro top |
| benches/ | ngspice decks and access schedules |
| signoff/ | configuration, locked limits and the pending list |
| doc/ | bench notes, design review, replica driver sizing, failure notes |

## CPU time

Wall time of each ngspice run in the run named above (the time its log was last written less the time
its deck was written), summed by bench. Each run is one ngspice thread, so its wall time stands for
its CPU time.

| Bench | Runs | CPU minutes | Longest run, minutes |
|---|---|---|---|
| checker | 1 | 18.3 | 18.3 |
| pathb | 50 | 16.9 | 0.4 |
| read | 5 | 16.3 | 3.4 |
| retention | 1 | 9.8 | 9.8 |
| offset | 50 | 6.9 | 0.1 |
| split | 50 | 4.8 | 0.1 |
| power | 1 | 3.2 | 3.2 |
| rnm | 5 | 0.0 | 0.0 |
| all | 163 | 76.2 | |

The whole of `.ci/run` took 21.5 minutes of wall time and 77 CPU-minutes (the shell's `time`). The
plan's budget is 90 CPU-minutes and 30 minutes of wall time for the whole run and 20 CPU-minutes for
any one run, so the run is inside it; the checkerboard run, at 18.3 minutes, has the least room. All
macro decks cap the time step at 100 ps and the split and path-B decks at 20 ps (see the bench notes).

## Pending

Everything in `signoff/pending` is open: power, which misses, the rows with no bench yet (the model's
access error, the sequencer bench and its flow), the parts not built yet (the drawn replica core, the
trim search, the crossing runs, the model, the margin module, the datasheet and the four planted
faults), and the project's own open items (the wordline turn-off, the split window across corners and
the power budget from switched capacitance).
