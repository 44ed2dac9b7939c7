PYTHON ?= python3
SIGNOFF ?= signoff
JOBS ?= 8

include flow/Makefile.inc

.PHONY: all sim test clean

all: ctrl

# loop bench at the typical corner
sim: ctrl
	$(SIGNOFF) sim signoff/bias_pump.toml loop --corner tt

# unit tests, then every configuration in signoff/, whole
test: ctrl
	$(PYTHON) -m pytest -q tests
	set -e; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  $(SIGNOFF) run $$config -j $(JOBS); \
	done

clean:
	rm -rf build
