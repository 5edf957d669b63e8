XSCHEMRC ?= $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIG := signoff/vicrep.toml
PYTHON ?= python3
export TMPDIR := /tmp

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)
WIRED := build/netlist/dbd_wired.spice build/netlist/dbd_stacked_wired.spice
SCHEDULES := $(basename $(notdir $(wildcard benches/*.seq)))
STIMULI := $(SCHEDULES:%=build/stimulus/%.spice)
SEQUENCER := build/sequencer/sequencer.spice
MODEL := build/model/vicrep_model.vvp

# benches at once: a macro run peaks at 3.07 GB resident, a split sample at 0.98 GB
# and a path-B sample at 1.40 GB (/usr/bin/time -v, one run each). signoff may start
# the macro runs together, so each run counts as a macro run, at 3.3 GB, after 2 GB
# kept for signoff and the system: 6 on a 24 GB machine, 18.4 GB if all 6 are
# macro runs
JOBS ?= $(shell awk -v cores=$$(nproc) '/^MemAvailable/ { jobs = int(($$2 / 1e6 - 2) / 3.3); if (jobs > cores) jobs = cores; if (jobs < 1) jobs = 1; print jobs }' /proc/meminfo)

.PHONY: all build layout plots area netlists stimuli sequencer sequencer-bench sequencer-flow model read check test signoff power-blocks retention-low dbd-sizing crossings critical-point powerup-holds clean
all: read

build: netlists stimuli sequencer layout model

netlists: $(NETLISTS) $(WIRED)

stimuli: $(STIMULI)

sequencer: $(SEQUENCER)

model: $(MODEL)

# xschem exits 0 on a bad schematic, so the netlist itself is checked
build/netlist/%.spice: cells/%.sch $(wildcard cells/*.sym)
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o $(@D) $< > $(@D)/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt $* in $@, see $(@D)/$*.log"; exit 1; }

# xschem writes the flops into the control block's netlist
build/netlist/ctrl.spice: cells/dff.sch cells/cycflop.sch

# the path-B copies of both drivers carry the drawn core's wire on their inner nets
build/netlist/%_wired.spice: build/netlist/%.spice spice/%_wire.spice
	{ sed -n '/^\.subckt $* /,/^\.ends/p' $< | sed -e 's/^\.subckt $* /.subckt $*_wired /' -e '/^\.ends/d'; cat spice/$*_wire.spice; echo '.ends'; } > $@
	@grep -q '^\.subckt $*_wired ' $@ || { echo "no .subckt $*_wired in $@"; exit 1; }
	@for net in $$(awk '/^c/ { print $$2 }' spice/$*_wire.spice); do \
	  awk -v net=$$net '/^X/ { for (i = 2; i <= 5; i++) if ($$i == net) found = 1 } END { exit !found }' $< \
	    || { echo "$$net in spice/$*_wire.spice is no net of $*"; rm -f $@; exit 1; }; done

$(SEQUENCER): rtl/sequencer.sv rtl/synth.tcl vicrep/gates.py
	@mkdir -p $(@D)
	yosys -q -l $(@D)/synth.log -c rtl/synth.tcl
	$(PYTHON) -m vicrep.gates $(@D)/sequencer.json -o $@ --ports PD PGOOD ISO_FB SLEEP ISO RDY

# the Icarus bench runs on the RTL and on this netlist; the flow writes build/flow
sequencer-bench: $(SEQUENCER)
	$(PYTHON) -m vicrep.sequencer_bench

sequencer-flow:
	flow/run.sh

# the model bench compiles its own copy in its run folder; this one checks the sources
$(MODEL): model/vicrep_model.sv model/vicrep_model_top.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $^

build/stimulus/%.spice: benches/%.seq vicrep/stimulus.py
	@mkdir -p $(@D)
	$(PYTHON) -m vicrep.stimulus $< -o $@

# the core's LVS netlist: its level and the leaf cells it holds, without the
# estimated wire loads of the schematics, which the extraction replaces
RCORE_LEAVES := dbd bitcell precharge senseamp
build/lvs/rcore.spice: spice/rcore.spice spice/dummy_column.spice $(RCORE_LEAVES:%=build/netlist/%.spice)
	@mkdir -p $(@D)
	cat $(RCORE_LEAVES:%=build/netlist/%.spice) spice/dummy_column.spice $< | grep -v -i '^c' > $@

build/layout/rcore.gds: layout/rcore.tcl
	@mkdir -p $(@D)
	cd $(@D) && magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc $(CURDIR)/layout/rcore.tcl > rcore.log 2>&1 < /dev/null
	@test -s $@ || { echo "no $@, see $(@D)/rcore.log"; exit 1; }

layout: build/layout/rcore.gds build/lvs/rcore.spice

# the datasheet's plots, committed with these rules as their generator: the
# layout, the waveform run at tt and the margin bench's samples at ss_cold
PLOTS := doc/rcore_layout.png doc/read_waveform.png doc/wake_waveform.png doc/path_histogram.png
plots: $(PLOTS)

WAVES := build/signoff/waves.sim.waves/spec/waves/tt/waves.txt
SAMPLES := build/signoff/vicrep.sim.margin/spec/margin/ss_cold/samples.csv

$(WAVES): build benches/waves.sp benches/waves.seq
	signoff sim benches/waves.toml waves --corner tt
	@test -s $@ || { echo "no $@"; exit 1; }

$(SAMPLES): build
	signoff sim $(CONFIG) margin --corner ss_cold
	@test -s $@ || { echo "no $@"; exit 1; }

doc/read_waveform.png doc/wake_waveform.png &: $(WAVES) vicrep/plots.py
	$(PYTHON) -m vicrep.plots --waves $(WAVES) --read doc/read_waveform.png --wake doc/wake_waveform.png

doc/path_histogram.png: $(SAMPLES) vicrep/plots.py
	$(PYTHON) -m vicrep.plots --samples $(SAMPLES) --paths $@

# the macro's area by block, at the drawn core's density
area: build
	$(PYTHON) -m vicrep.area --netlists spice/*.spice $(SEQUENCER) $(NETLISTS) --core build/lvs/rcore.spice --gds build/layout/rcore.gds

doc/rcore_layout.png: build/layout/rcore.gds layout/plot.py
	$(PYTHON) layout/plot.py $< $@

read: build
	signoff sim $(CONFIG) read --corner tt

test:
	$(PYTHON) -m pytest -q tests

# every configuration runs whole, even after one has failed
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: build
	@echo "signoff runs $(JOBS) benches at once"
	@status=0; for config in $(CONFIGS); do signoff run -j $(JOBS) $$config || status=1; done; exit $$status

check: test signoff

# records outside CI: the power split by block, and retention with every pin low
build/blocks/vicrep.spice: spice/vicrep.spice vicrep/blocks.py
	@mkdir -p $(@D)
	$(PYTHON) -m vicrep.blocks $< -o $@ -m $(@D)/measures.spice

power-blocks: build build/blocks/vicrep.spice
	signoff sim benches/power_blocks.toml power_blocks --corner tt

retention-low: build build/stimulus/retention_low.spice
	signoff sim benches/retention_low.toml retention_low --corner ff_hot

# record run of the replica drivers, two ngspice runs at a time
DBD_SIZING_CASES := $(foreach b,1 2 3 4 5,tt_b$(b):tt:1.8:27:$(b):1 ss_cold_b$(b):ss:1.62:-20:$(b):1) \
	$(foreach s,$(shell seq 1 50),ss_mm_s$(s):ss_mm:1.62:-20:4:$(s))

dbd-sizing: netlists
	rm -rf build/dbd_sizing
	@echo $(DBD_SIZING_CASES) | tr ' :' '\n ' | xargs -P 2 -L 1 benches/dbd_sizing.sh
	awk -f benches/dbd_sizing_summary.awk build/dbd_sizing/*/figures.txt | tee build/dbd_sizing/summary.txt

# records at the crossings of the specification's ranges, CROSSING_JOBS ngspice
# runs at a time, the longest first
CROSSINGS := pd_pulse:ss_cold pd_pulse:ff_hot $(foreach c,ss_high_cold ff_low_hot ff_high_cold ss_mid_cold,read:$(c)) \
	read:rc_fast_ss_cold read:rc_slow_ff_hot read_iadj0:ss_cold $(foreach c,ss_cold fs_cold tt sf_hot ff_hot,write_busy:$(c)) \
	pd_setup:ss_cold pd_setup:fs_cold \
	$(foreach c,ss_high_cold ff_low_hot ff_high_cold ss_mid_cold,split:$(c) trim:$(c) rnm:$(c))

CROSSING_JOBS ?= 2
crossings: build
	rm -rf build/crossings
	@mkdir -p build/crossings
	@echo $(CROSSINGS) | tr ' ' '\n' | xargs -P $(CROSSING_JOBS) -I RUN benches/crossing.sh RUN
	benches/crossings_summary.sh $(CROSSINGS) > build/crossings/summary.txt; status=$$?; cat build/crossings/summary.txt; exit $$status

# record of the race's criterion at every process, supply and temperature point,
# the split deck without samples, SWEEP_JOBS ngspice runs at a time
SWEEP_JOBS ?= 2
critical-point: build
	rm -rf build/critical_point
	@mkdir -p build/critical_point
	$(PYTHON) -m vicrep.critical_point corners build/critical_point/corners.toml
	$(PYTHON) -m vicrep.critical_point names | xargs -P $(SWEEP_JOBS) -I RUN benches/critical_point.sh RUN
	$(PYTHON) -m vicrep.critical_point table

# record of the power-up with PD high: the power-up bench's rows with 24 samples
# after a supply step, with PD falling 1 ns after VDD is up, and after a 10 ns
# ramp, POWERUP_JOBS ngspice runs at a time. The 1 ns sweep finds the in-flight
# latch still set as PD falls, so its latch row misses and the target ends with
# status 1
POWERUP_JOBS ?= 2
powerup-holds: build
	rm -rf build/powerup
	@mkdir -p build/powerup
	@status=0; for run in "step" "hold1 --at hold_ns=1" "ramp --at ramp_ns=10"; do \
	  set -- $$run; name=$$1; shift; \
	  signoff sim $(CONFIG) powerup --samples 24 -j $(POWERUP_JOBS) "$$@" --out build/powerup/$$name > build/powerup/$$name.txt 2>&1 || status=1; \
	  cat build/powerup/$$name.txt; done; exit $$status

clean:
	rm -rf build
