PYTHON ?= python3
COSIM_DIR := build/dzcal

all: cosim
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

# SIZING TABLES
tables:
	$(PYTHON) sizing/gmid.py

# CALIBRATION SWEEP
# SAR code against a static sweep of all 64 codes on the replica, and regulation at code 000000.
# Too long for CI; it rewrites doc/calsweep.rst, failures too.
calsweep: cosim
	$(PYTHON) scripts/calsweep.py --corner tt

# TESTS
test: cosim
	$(PYTHON) -m pytest -q tests
	signoff run signoff/ldo.toml

clean:
	rm -rf build

.PHONY: all cosim tables calsweep test clean
