PYTHON ?= python3
COSIM_DIR := build/dzcal

all: cosim model layout probes
	signoff sim signoff/ldo.toml regulation --corner tt

# LOGIC CO-SIMULATION
cosim: $(COSIM_DIR)/dzcal_cosim.so $(COSIM_DIR)/dzcal_cosim.inc

# vlnggen names its output after a .v source only, so the .sv build comes out as .so and is renamed.
$(COSIM_DIR)/dzcal_cosim.so: rtl/dzcal.sv rtl/dzcal_cosim.sv
	rm -rf $(COSIM_DIR) && mkdir -p $(COSIM_DIR)
	cd $(COSIM_DIR) && ngspice -- vlnggen --top-module dzcal_cosim ../../rtl/dzcal.sv ../../rtl/dzcal_cosim.sv
	mv $(COSIM_DIR)/.so $@

# The path goes straight into the model line: ngspice lowercases a string passed through .param,
# which breaks a checkout whose path holds capitals.
$(COSIM_DIR)/dzcal_cosim.inc: $(COSIM_DIR)/dzcal_cosim.so
	printf '.model calctl_sar d_cosim simulation="%s" delay=200p\n' "$(abspath $<)" > $@

# MODEL
model: build/models/ldo.osdi

build/models/ldo.osdi: models/ldo.va
	mkdir -p $(dir $@)
	openvaf $< -o $@

# LAYOUT
layout: build/layout/ringamp.gds

build/layout/ringamp.gds: layout/ringamp.py cells/ringamp.sp
	$(PYTHON) layout/ringamp.py --out $@

# Magic numbers the devices of the flat extraction, so the benches that probe a device of the
# drawn core take its extracted name from this include.
PROBED := xm3n xm3p

probes: build/probes/ringamp.sp

build/probes/ringamp.sp: build/layout/ringamp.gds cells/ringamp.sp scripts/devnames.py
	signoff extract signoff/ringamp.toml ringamp
	$(PYTHON) scripts/devnames.py --schematic cells/ringamp.sp --extracted build/extracted/ringamp.spice \
	  --cell ringamp $(addprefix --device ,$(PROBED)) --out $@

# TRIAL
# A changed ring amplifier is tried on its schematic with the extraction's wiring capacitance on
# the nets it shares with the drawn core: build/trial/ldo.toml is signoff/ldo.toml with that
# schematic and no layout key, for signoff sim only. The extraction is the drawn core's as it
# stands (make probes, before the schematic changes), so the trial does not redraw the layout.
trial: build/trial/ldo.toml

build/wired/ringamp.sp: cells/ringamp.sp scripts/wiring.py
	@test -f build/extracted/ringamp.spice || { echo "no extraction of the drawn core: make probes first"; exit 1; }
	$(PYTHON) scripts/wiring.py --schematic cells/ringamp.sp --extracted build/extracted/ringamp.spice \
	  --cell ringamp --out $@

build/trial/ldo.toml: signoff/ldo.toml build/wired/ringamp.sp
	mkdir -p $(dir $@)
	sed -e 's|^schematic = "cells/ringamp.sp"|schematic = "build/wired/ringamp.sp"|' \
	  -e '\|^layout = "build/layout/ringamp.gds"|d' $< > $@

# Rewrites doc/ringamp_layout.png from the GDS.
layout-png: build/layout/ringamp.gds
	$(PYTHON) layout/render.py --gds $< --out doc/ringamp_layout.png

# SIZING TABLES
tables:
	$(PYTHON) sizing/gmid.py

# CALIBRATION SWEEP
# SAR code against a static sweep of all 64 codes on the replica, and regulation at code 000000.
# Too long for CI; it rewrites doc/calsweep.rst, failures too.
calsweep: cosim
	$(PYTHON) scripts/calsweep.py --corner tt --corner ss_cold --corner ff_hot

# CROSSINGS
# Each block's shortest bench once at the crossings of crossings/ldo_crossings.toml. Outside CI;
# doc/crossings.rst records the results.
CROSSING_CORNERS := ss_cold_bcs ff_hot_low ff_hot_low_wcs
CROSSING_RUNS := startup steady:1e-4 steady:0.02 load_step

crossings: cosim layout probes
	mkdir -p build/crossings
	for corner in $(CROSSING_CORNERS); do for run in $(CROSSING_RUNS); do \
	  bench=$${run%%:*}; load=$${run#*:}; at=""; tag=$$bench; \
	  if [ "$$load" != "$$run" ]; then at="--at iload=$$load"; tag=$${bench}_$$load; fi; \
	  signoff sim crossings/ldo_crossings.toml $$bench --corner $$corner $$at \
	    --out build/crossings/$${tag}_$$corner > build/crossings/$${tag}_$$corner.log 2>&1 || true; \
	  grep -h "^row\|^$$bench " build/crossings/$${tag}_$$corner.log; \
	done; done

# PACKET BURSTS
# Seeded packet-burst load profiles on the Verilog-A model at every corner, after the model bench.
# Too long for CI; it rewrites doc/bursts.rst and doc/bursts.png, failures too.
bursts: cosim model layout probes
	$(PYTHON) scripts/bursts.py

# MISMATCH
# Regulation with 30 mismatch samples at tt and ss_hot, drawn with a seed that CI does not use.
# Too long for CI; it rewrites doc/mismatch.rst.
MISMATCH_SEED := 7

mismatch: cosim layout probes
	signoff sim signoff/ldo.toml regulation --corner tt,ss_hot --samples 30 --seed $(MISMATCH_SEED) \
	  --out build/mismatch > build/mismatch.log 2>&1 || { tail -5 build/mismatch.log; exit 1; }
	$(PYTHON) scripts/mismatch.py build/mismatch/spec/values.csv --corner tt --corner ss_hot --samples 30 \
	  --seed $(MISMATCH_SEED)

# DATASHEET
# The rows table, the curves and the README's table from the last signoff run of the LDO.
DATASHEET_RUN ?= $(error name the run, for example DATASHEET_RUN="CI run of commit 1234abc")

datasheet:
	$(PYTHON) scripts/datasheet.py build/signoff/ldo --run "$(DATASHEET_RUN)" --readme README.md

# TESTS
test: cosim model layout probes
	$(PYTHON) -m pytest -q tests
	signoff run signoff/ringamp.toml
	signoff run signoff/ldo.toml

clean:
	rm -rf build

.PHONY: all cosim model layout probes trial layout-png tables calsweep crossings bursts mismatch datasheet test clean
