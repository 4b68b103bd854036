PYTHON ?= python3
CONFIGS := signoff/saddle_tank.toml signoff/core.toml
PYTHON_EXE ?= python3

.PHONY: lo test pytest layout cosim signoff crossings sequencer flow

# main job: top bench at tt on the drawn core, lo figures
lo: layout
	signoff sim signoff/saddle_tank.toml top --corner tt

test: pytest layout cosim signoff

pytest:
	$(PYTHON) -m pytest -q tests

# drawn core, its own extracted netlist and the layout picture, all under build/ but the png
layout:
	mkdir -p build/layout/tmp
	TMPDIR=$(CURDIR)/build/layout/tmp $(PYTHON_EXE) layout/core.py
	TMPDIR=$(CURDIR)/build/layout/tmp $(PYTHON_EXE) layout/extract.py build/layout/core.gds core cells/core.spice build/extracted/core.spice
	$(PYTHON_EXE) layout/plot.py

# the two sequencers that the testmode bench runs in icarus through d_cosim
cosim: build/rtl/testmode.vvp

build/rtl/testmode.vvp: rtl/sequencer.sv benches/testmode_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -s testmode_cosim -o $@ $^

# test sequencer: self-checking bench with the reset test, and the stock flow
sequencer:
	rtl/tb/run.sh build/sequencer

flow:
	flow/run.sh build/flow

signoff:
	@for c in $(CONFIGS); do signoff run $$c || exit 1; done

# once, outside ci: each block's shortest bench where the specification's ranges cross
CROSS_BENCHES := rail startup bias_start detector buffer comparator amplitude class_b core_tune
CROSS_CORNERS := ss_bcs ff_wcs ff_hot_low_vdd ff_hot_low_vddd

crossings:
	mkdir -p build/crossings
	@for b in $(CROSS_BENCHES); do for c in $(CROSS_CORNERS); do \
	  echo "== $$b $$c"; signoff sim crossings/crossings.toml $$b --corner $$c --samples 0; \
	done; done 2>&1 | tee build/crossings/crossings.log
