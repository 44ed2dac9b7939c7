PYTHON ?= python3
SIGNOFF ?= signoff
JOBS ?= 8

include flow/Makefile.inc

.PHONY: all sim regulation loop logic flow budget plots model-records test layout wells crossings mismatch-long open-loop psrr-phases clean

all: ctrl layout

# start-up from enable and the first regulated events at tt: the loop deck cut to 200 us
SIM_STOP ?= 200u

sim: ctrl layout
	mkdir -p build/sim
	sed -e 's|^\.include \.\./|.include ../../|' -e 's|^\.include stimulus|.include ../../bench/stimulus|' \
	  -e 's|^\.tran 10n 650u |.tran 10n $(SIM_STOP) |' bench/loop.sp > build/sim/start.sp
	grep -q '^\.tran 10n $(SIM_STOP) ' build/sim/start.sp
	$(SIGNOFF) sim signoff/records/sim.toml start --corner tt

# the whole circuit from a settled regulated cycle to its second event at tt: the mismatch bench's nominal sample
regulation: ctrl layout
	$(SIGNOFF) sim signoff/bias_pump.toml mismatch --corner tt --samples 0

# the loop bench at one corner, as CI runs it
LOOP_CORNER ?= tt

loop: ctrl layout
	$(SIGNOFF) sim signoff/bias_pump.toml loop --corner $(LOOP_CORNER)

# controller testbench in Icarus, on the RTL and on the synthesised netlist
logic: ctrl
	$(PYTHON) measure/logic_bench.py

# stock OpenROAD flow on the synthesised controller, run in build/flow
NUM_CORES ?= 2

flow: ctrl
	NUM_CORES=$(NUM_CORES) flow/run_flow.sh

# drawn pump core; signoff extracts it with Magic
layout: build/pump_chain.gds

build/pump_chain.gds: layout/pump_chain.py
	$(PYTHON) layout/pump_chain.py --out $@

# The well junctions of the drawing, committed. It is never rebuilt by layout or test,
# so that the test of the committed file against the drawing can fail.
wells:
	$(PYTHON) layout/pump_chain.py --out build/pump_chain.gds --wells design/pump_wells.spice

# the picture in doc/ needs the klayout module, which the kit's Python has
doc/pump_chain_layout.png: build/pump_chain.gds layout/plot_pump_chain.py
	$(PYTHON_EXE) layout/plot_pump_chain.py $< $@

# divider ratios and the filter's drop at every corner, for doc/error_budget.rst, outside CI
budget:
	mkdir -p build/records
	$(SIGNOFF) sim signoff/records/budget.toml budget --corner tt,ss_cold,ff_hot -j 3 \
	  2>&1 | tee build/records/budget.log

# the datasheet's curves, from the raw files of make sim and make regulation and the model's records
PLOT_COMMIT ?= $(shell git rev-parse --short HEAD)

plots:
	$(PYTHON) measure/datasheet_plots.py --commit $(PLOT_COMMIT) \
	  --start-raw build/signoff/sim.sim.start/spec/start/tt/loop.raw \
	  --regulation-raw build/signoff/bias_pump.sim.mismatch/spec/mismatch/tt/mismatch.raw

# unit tests, then every configuration in signoff/, whole
test: ctrl layout
	$(PYTHON) -m pytest -q tests
	set -e; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  $(SIGNOFF) run $$config -j $(JOBS); \
	done

# block benches at the crossings of the ranges, once, outside CI
CROSSING_BENCHES ?= chain unreg comparator failsafe overvoltage
CROSSING_CORNERS ?= ss_cold_low_rc,ff_hot_low_vdd,ff_hot_high_rc

crossings: ctrl
	mkdir -p build/records
	$(SIGNOFF) sim signoff/records/crossings.toml $(CROSSING_BENCHES) -j $(JOBS) \
	  --corner $(CROSSING_CORNERS) 2>&1 | tee build/records/crossings.log

# two ss_cold mismatch samples run to 1.5 ms (signoff takes no single sample), against the short mismatch bench
mismatch-long: ctrl
	mkdir -p build/records
	$(SIGNOFF) sim signoff/records/long.toml mismatch_long --corner ss_cold --samples 2 -j 2 \
	  2>&1 | tee build/records/mismatch_long.log
	$(SIGNOFF) sim signoff/bias_pump.toml mismatch --corner ss_cold --samples 2 -j 2 \
	  2>&1 | tee build/records/mismatch_short.log

# the whole circuit at ff_hot with the regulation decision held at pump, on a patched copy, outside CI
OPEN_LOOP_COPY ?= build/open_loop

open-loop: ctrl layout
	rm -rf $(OPEN_LOOP_COPY) && mkdir -p $(OPEN_LOOP_COPY)/build build/records
	git ls-files -z | xargs -0 tar -cf - | tar -xf - -C $(OPEN_LOOP_COPY)
	cp build/pump_ctrl.spice build/pump_chain.gds $(OPEN_LOOP_COPY)/build/
	cd $(OPEN_LOOP_COPY) && patch -p1 < tests/faults/open_loop.patch
	cd $(OPEN_LOOP_COPY) && $(SIGNOFF) sim signoff/records/open_loop.toml open_loop --corner ff_hot \
	  2>&1 | tee $(CURDIR)/build/records/open_loop.log

# supply rejection with the tone started at eight points of the event cycle, at each corner and
# tone frequency, once, outside CI. runs add up in build/records/psrr_phases, so a part of the
# grid can be rerun alone; remove that folder to start a new record. signoff's exit status is
# logged and not acted on, because a run under 40 dB is a figure of the record, and the record
# script fails on any run that is missing or broken.
PSRR_TONES ?= 10000 100000
PSRR_PHASES ?= 0,0.125,0.25,0.375,0.5,0.625,0.75,0.875
PSRR_RECORD = build/records/psrr_phases
PSRR_NOTE ?=
PSRR_JOBS ?= 3
PSRR_CIRCUIT = design rtl flow layout bench/stimulus.inc bench/mismatch_state.inc
comma = ,

psrr-phases: ctrl layout
	mkdir -p $(PSRR_RECORD)
	for tone in $(PSRR_TONES); do \
	  log=$(PSRR_RECORD)/$$tone-$(subst $(comma),-,$(PSRR_PHASES)).log; \
	  echo "circuit: commit $$(git log -1 --format=%h -- $(PSRR_CIRCUIT))$$(git diff --quiet HEAD -- $(PSRR_CIRCUIT) || echo ' with changes')" > $$log; \
	  $(SIGNOFF) sim signoff/records/psrr_phases.toml psrr --corner tt,ss_cold,ff_hot -j $(PSRR_JOBS) \
	    --at tone_hz=$$tone --at tone_phase=$(PSRR_PHASES) --out $${log%.log} >> $$log 2>&1 \
	    || echo "signoff sim exited with status $$?" >> $$log; \
	done
	$(PYTHON) measure/psrr_phases.py $(PSRR_RECORD)/*.log --record signoff/records/psrr_phases.md \
	  --log signoff/records/psrr_phases.log --note "$(PSRR_NOTE)"

# model curves at every corner and transistor points at four loads, once, outside CI. signoff's
# exit status is not acted on, because the record script reads each corner's line in the log and
# records a failed run as failed.
MODEL_RECORD = build/records/model
MODEL_CIRCUIT = design layout model bench/stimulus.inc

model-records: ctrl layout
	mkdir -p build/records
	$(SIGNOFF) sim signoff/records/model.toml model_records --corner tt,ss_cold,ff_hot -j 2 \
	  --out $(MODEL_RECORD) > build/records/model_records.log 2>&1 || true
	cp build/records/model_records.log signoff/records/model_records.log
	$(PYTHON) model/record.py $(MODEL_RECORD)/spec/model_records --log signoff/records/model_records.log \
	  --circuit "commit $$(git log -1 --format=%h -- $(MODEL_CIRCUIT))$$(git diff --quiet HEAD -- $(MODEL_CIRCUIT) || echo ' with changes')" \
	  --record signoff/records/model.md

clean:
	rm -rf build
