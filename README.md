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
| Read access, CLK to slowest Q | at most 5 ns | 1.69 | 2.53 | 1.28 | 2.03 | 2.16 | met |
| Short pattern read back | at least 64 bits | 64 | 64 | 64 | 64 | 64 | met |
| Checkerboard and inverse | at least 512 bits | 512 | | | | | met |
| Split at SAE, mean minus 3 sigma, 50 samples | at least 100 mV | | 1081 | | | | met |
| Sense-amplifier offset sigma, 50 samples | at most 12 mV | 6.28 | | | | | met |
| Read noise margin | at least 130 mV | 344 | 366 | 288 | 240 | 397 | met |
| Retention, VDD pin and every input pin | at most 2 uA | | | 1056 | | | missed |
| Array read back after power-down | at least 256 bits | | | 256 | | | met |
| Wake-up, PD falling to RDY | at most 20 ns | 3.66 | 5.34 | 2.76 | 4.08 | 4.30 | met, see below |
| Gated rail at RDY | at least 95 % | 99.99 | 100.0 | 99.96 | 99.98 | 100.0 | met |
| First read after wake-up | at least 16 bits | 16 | 16 | 16 | 16 | 16 | met |
| Power at 50 MHz | at most 200 uW | 370 | | | | | missed |
| Path B sigma over mean, proposed driver (stretch) | 10% below stacked | | 0.0179 | | | | 12% below |
| Path B sigma over mean, stacked driver (stretch) | | | 0.0205 | | | | printed |

Run: `bash .ci/run` in a clean clone of commit 8a5223c on 2026-12-22, 8 cores, `signoff run -j 5`,
last line `SIGNOFF OPEN` (everything that failed is in `signoff/pending`).

The gated rail does not yet collapse in power-down. An input pin held high drives the transmission
gate at the input of its register, whose pfet is on while the rail is down, so each such pin feeds
the rail with about 68 uA at tt. The rail sits at 432 to 856 mV when PD falls (`rail_asleep_mv`
in the read bench), so the wake-up figures start from a partly charged rail and the retention
figure is dominated by the pins. The split at SAE is far above its 200 to 300 mV target (mean
1413 mV, sigma 110 mV at ss_cold), because SAE follows the dummy-bitline trip through several
gate delays while the cell's bitline keeps falling. Both are the next design work, as is power.

## Use

    make          # netlists, synthesised sequencer, stimulus, and a read at tt
    make check    # unit tests and the whole sign-off run

`make check` is the test command. It runs `pytest` on the Python package and then
`signoff run -j N signoff/vicrep.toml`, with N the smaller of the cores and one bench per 3 GB of
available memory after 6 GB held back, because a macro run holds about 2.9 GB. One bench at one
corner runs with `signoff sim signoff/vicrep.toml BENCH --corner tt`.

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
| vicrep/ | stimulus generator for the macro benches, and the gate-netlist writer for the sequencer |
| benches/ | ngspice decks and access schedules |
| signoff/ | configuration, locked limits and the pending list |
| doc/ | bench notes, design review, failure notes |

## CPU time

Wall time of each ngspice run in the run named above (the time its log was last written less the time
its deck was written), summed by bench. Each run is one ngspice thread, so its wall time stands for
its CPU time.

| Bench | Runs | CPU minutes | Longest run, minutes |
|---|---|---|---|
| checker | 1 | 20.3 | 20.3 |
| read | 5 | 26.6 | 5.5 |
| pathb | 50 | 18.5 | 0.6 |
| retention | 1 | 14.2 | 14.2 |
| split | 50 | 10.0 | 0.3 |
| offset | 50 | 8.3 | 0.3 |
| power | 1 | 6.8 | 6.8 |
| rnm | 5 | 0.1 | 0.0 |
| all | 163 | 104.9 | |

The whole of `.ci/run` took 25.7 minutes of wall time and 103 CPU-minutes (the shell's `time`),
the sign-off run 1533 s of it. The plan's budget is 90 CPU-minutes and 30 minutes of wall time for
the whole run, and 20 CPU-minutes for any one run, so the total and the checkerboard run (20.3
minutes, with four other benches running beside it) are over budget.

## Pending

Everything in `signoff/pending` is open: retention and power, which miss, and the rows with no bench
yet (the model's access error, the sequencer bench and its flow), and the parts not built yet: the
drawn replica core, the trim search, the crossing runs, the model, the margin module, the datasheet
and the four planted faults.
