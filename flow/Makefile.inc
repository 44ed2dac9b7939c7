YOSYS ?= yosys
PYTHON ?= python3

.PHONY: ctrl
ctrl: build/pump_ctrl.v build/pump_ctrl.spice

# abc hangs when TMPDIR is a long path
build/pump_ctrl.v build/pump_ctrl.json &: rtl/pump_ctrl.sv flow/synth.tcl
	mkdir -p build
	TMPDIR=/tmp $(YOSYS) -q -l build/pump_ctrl.log -c flow/synth.tcl

build/pump_ctrl.spice: rtl/pump_ctrl.sv flow/synth.tcl flow/write_spice.py build/pump_ctrl.json
	$(PYTHON) flow/write_spice.py build/pump_ctrl.json $@
