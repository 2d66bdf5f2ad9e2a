# sram32x8: views from source, unit tests and sign-off

PYTHON ?= python3
KIT_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
KIT_SPICE := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
REBUILT := build/rebuilt
export TMPDIR := /tmp

.PHONY: all views tables drivers ctrl top stimulus read test unit signoff crossings clean

all: views read

# VIEWS
# Each generated file is rebuilt under build/rebuilt, and signoff compares it with the committed one.
views: tables drivers ctrl top stimulus

tables:
	$(PYTHON) tables/gmid.py $(REBUILT)/tables
	$(PYTHON) tables/delay.py $(REBUILT)/tables

drivers:
	$(PYTHON) generator/drivers.py $(REBUILT)/generator

ctrl:
	mkdir -p build/synth $(REBUILT)/circuits
	LIBERTY=$(KIT_LIB) NETLIST=build/synth/sram_ctrl.v yosys -q -l build/synth/yosys.log -c synth/sram_ctrl.tcl
	$(PYTHON) synth/to_spice.py build/synth/sram_ctrl.v $(KIT_SPICE) $(REBUILT)/circuits/sram_ctrl.sp

top:
	$(PYTHON) circuits/top.py $(REBUILT)/circuits/sram32x8.sp

stimulus:
	$(PYTHON) benches/sequences.py $(REBUILT)/benches/stimulus

# MAIN JOB
read:
	signoff sim signoff/sram.toml read --corner tt

# CHECKS
test: views unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run signoff/sram.toml

# CROSSINGS
# Outside CI and make test. rnm runs once without mismatch, sense with 2 draws.
CROSSINGS := ss_hot,ff_low_hot,ff_cold,ss_cold_bcs,ff_hot_wcs

# Both runs go ahead when the first one fails, and the target fails if either did.
crossings:
	status=0; \
	signoff sim signoff/crossings.toml read write rnm --corner $(CROSSINGS) --samples 0 -j 4 --out build/crossings/macro || status=1; \
	signoff sim signoff/crossings.toml sense --corner $(CROSSINGS) --samples 2 -j 4 --out build/crossings/sense || status=1; \
	exit $$status

clean:
	rm -rf build
