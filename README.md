# Vicrep

Vicrep is a 256-bit self-timed SRAM hard macro, 16 words of 16 bits, in SKY130 for the sensor hub of
a wearable patch monitor. Sense-enable comes from a replica bitline: a 16-cell dummy column discharged
by a dummy bitline driver whose pass-gate branches are unstacked and share one pull-down, with static
IADJ pins that set the branch count for the supply band. The periphery runs on a gated rail behind a
two-stage PMOS header, a Schmitt-trigger detector reports the rail settled, and a clockless sequencer
releases RDY.

```
 A[3:0] CEN WEN D[15:0]   CLK                                PD          IADJ[4:1]
    |                      |                                  |              |
 input registers -----> ctrl --WLEN--> predecoders -> 16 wlrow   sequencer --SLEEP--> header --VVDD--> periphery
 (dff, on VVDD)            |     \---> replica row --WLSUM--> DBD  ^  |  \--ISO--> wlrow clamps, ctrl, dout
    |                      |                 dummy column          |  RDY   (ISO_FB returns from ctrl)
    |                      |<--SAE_RAW--------- trip inverter    pgood <-- Schmitt + RC filter <-- VVDD
    |              PRE_N, WE, SAE (one buffer stage)
    v                      v
 write drivers -> 16 columns (precharge+equalise, 16 bitcells, SA) -> dout latches (VDD) -> Q[15:0]
```

## Results

Every figure below is from the schematic (no layout is drawn yet), simulated in ngspice with the
kit's models through `signoff sim signoff/vicrep.toml BENCH --corner CORNER`.

| Row | Limit | Figure | Corner | Run |
|---|---|---|---|---|
| Read noise margin | at least 130 mV | 344 mV | tt | `signoff sim ... rnm --corner tt` |
| Read noise margin | at least 130 mV | 240 mV | sf_hot | `signoff sim ... rnm --corner sf_hot` |
| Read noise margin | at least 130 mV | 366 mV, 288 mV, 397 mV | ss_cold, ff_hot, fs_cold | `signoff sim ... rnm` at each |
| Wake-up, PD low to RDY | at most 20 ns | RDY high between 3 and 8 ns after PD falls, from samples of the start-up wake | tt | copy of the read deck with inner nets saved |
| Read access, function | at most 5 ns, 64 bits | not met: no access completes (see below) | tt | `signoff sim ... read --corner tt` |

The macro does not complete an access yet. In the read bench at tt the macro wakes, the registers
switch and BUSY, PRE_N and WE follow the clock, but WLEN never rises, so no wordline and no WLSUM
rises, the dummy bitline never trips, and the cycle never ends. Every row that needs an access is
therefore unmet and listed in `signoff/pending`.

## Use

    make          # netlists, synthesised sequencer, stimulus, and a read at tt
    make check    # unit tests and the whole sign-off run

`make check` is the test command. It runs `pytest` on the Python package and then
`signoff run signoff/vicrep.toml`.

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

The whole sign-off run of this landing, on 8 cores in a clean clone, took 1044 s of wall time for
the specification check. Per-bench CPU times were not extracted from that run. The read bench alone
took 147 s of CPU at tt (`signoff sim signoff/vicrep.toml read --corner tt`), about 18 s a cycle with
the macro idling, against the 10 s a cycle in the plan. The checker run at tt was ended by ngspice
with exit code -9 before it finished, so its time is not known.

## Pending

Everything in `signoff/pending` is open: the macro's access, and with it every row that needs one,
the model, the margin module, the sequencer bench and flow, the drawn replica core, the trim search,
the datasheet and the four planted faults.
