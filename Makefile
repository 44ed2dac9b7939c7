PYTHON ?= python3
SIGNOFF ?= signoff
JOBS ?= 8

include flow/Makefile.inc

.PHONY: all sim test layout wells crossings mismatch-long open-loop clean

all: ctrl layout

# loop bench at the typical corner
sim: ctrl
	$(SIGNOFF) sim signoff/bias_pump.toml loop --corner tt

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

# unit tests, then every configuration in signoff/, whole
test: ctrl layout
	$(PYTHON) -m pytest -q tests
	set -e; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  $(SIGNOFF) run $$config -j $(JOBS); \
	done

# block benches at the crossings of the ranges, once, outside CI
CROSSING_BENCHES ?= chain unreg comparator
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
	cp build/pump_ctrl.spice build/pump_chain.gds build/pump_chain_extracted.spice $(OPEN_LOOP_COPY)/build/
	cd $(OPEN_LOOP_COPY) && patch -p1 < tests/faults/open_loop.patch
	cd $(OPEN_LOOP_COPY) && $(SIGNOFF) sim signoff/records/open_loop.toml open_loop --corner ff_hot \
	  2>&1 | tee $(CURDIR)/build/records/open_loop.log

clean:
	rm -rf build
