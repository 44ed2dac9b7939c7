PYTHON ?= python3
SIGNOFF ?= signoff
JOBS ?= 8

include flow/Makefile.inc

.PHONY: all sim test clean layout

all: ctrl

# loop bench at the typical corner
sim: ctrl
	$(SIGNOFF) sim signoff/bias_pump.toml loop --corner tt

# drawn pump core and its extraction with the well junctions
layout: build/pump_chain.gds build/pump_chain_extracted.spice

build/pump_chain.gds: layout/pump_chain.py
	$(PYTHON) layout/pump_chain.py --out $@

build/pump_chain_extracted.spice: build/pump_chain.gds layout/pump_chain.py layout/extract_pump_chain.py
	$(PYTHON) layout/extract_pump_chain.py --gds $< --out $@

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

clean:
	rm -rf build
