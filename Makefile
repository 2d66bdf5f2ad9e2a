# sram32x8: views from source, unit tests and sign-off

PYTHON ?= python3
KIT_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
KIT_SPICE := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
REBUILT := build/rebuilt
export TMPDIR := /tmp
# The unit tests and the own rule check, run by their targets and beside the macro's sign-off in make test
UNIT = $(PYTHON) -m pytest -q tests
RULES = $(PYTHON) layout/rules.py build/gds/sram_core.gds sram_core

.PHONY: all setup views tables drivers ctrl routed top stimulus layout rules layout-png flow logic read sae-times plots test unit signoff crossings write-draws clean

all: setup views read

# SET-UP
# The Python packages that the scripts import, installed from PyPI on a machine that lacks them
setup:
	@$(PYTHON) -c "import numpy, gdstk, pytest" 2>/dev/null || \
	    $(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check --root-user-action=ignore -r requirements.txt

# VIEWS
# Each generated file is rebuilt under build/rebuilt, and signoff compares it with the committed one.
views: tables drivers ctrl routed top stimulus

tables drivers ctrl routed top stimulus: | setup

tables:
	$(PYTHON) tables/gmid.py $(REBUILT)/tables
	$(PYTHON) tables/delay.py $(REBUILT)/tables

drivers:
	$(PYTHON) generator/drivers.py $(REBUILT)/generator

ctrl:
	mkdir -p build/synth $(REBUILT)/circuits
	LIBERTY=$(KIT_LIB) NETLIST=build/synth/sram_ctrl.v yosys -q -l build/synth/yosys.log -c synth/sram_ctrl.tcl
	$(PYTHON) synth/to_spice.py build/synth/sram_ctrl.v $(KIT_SPICE) $(REBUILT)/circuits/sram_ctrl.sp

# The controller as the flow delivers it, with its clock tree, hold and output buffers
routed:
	flow/run.sh build/flow
	mkdir -p $(REBUILT)/circuits
	$(PYTHON) synth/to_spice.py --routed build/flow/results/ihp-sg13g2/sram_ctrl/base/6_final.v $(KIT_SPICE) \
	    $(REBUILT)/circuits/sram_ctrl_routed.sp

top:
	$(PYTHON) circuits/top.py $(REBUILT)/circuits

stimulus:
	$(PYTHON) benches/sequences.py $(REBUILT)/benches/stimulus

# LAYOUT
# The drawn core, redrawn when a script, a table or a netlist it sizes from changes, and the project's own LU.b
# and wide-metal measurement on it.
GDS := build/gds/sram_core.gds
LAYOUT_SOURCES := $(wildcard layout/*.py generator/*.py generator/*.sp tables/*.csv circuits/*.sp)

layout: $(GDS)

$(GDS): $(LAYOUT_SOURCES) | setup
	$(PYTHON) layout/sram_core.py build/gds

rules: $(GDS)
	$(RULES)

# The layout picture in doc/, drawn by KLayout's Python module (not part of the checks)
layout-png: $(GDS)
	$(PYTHON_EXE) layout/plot.py build/gds/sram_core.gds doc/sram_core_layout.png

# SEQUENCER
# The stock OpenROAD flow on sram_ctrl (2 threads, build/flow) and its Icarus benches.
flow:
	flow/run.sh build/flow

logic:
	$(PYTHON) benches/logic.py

# MAIN JOB
read: $(GDS)
	signoff sim signoff/sram.toml read --corner tt

# The read bench at the five corners, whose sae times place the checkerboard's step windows (about 10 minutes on
# five cores). `python3 benches/sequences.py` then types out the windows into benches/stimulus.
SAE_CORNERS := tt ss_cold ff_hot sf_cold fs_hot

sae-times: $(GDS)
	mkdir -p build/sae
	for corner in $(SAE_CORNERS); do \
	    signoff sim signoff/sram.toml read --corner $$corner --out build/sae/$$corner > build/sae/$$corner.log 2>&1 & \
	done; wait
	$(PYTHON) benches/sae_times.py $(foreach corner,$(SAE_CORNERS),build/sae/$(corner).log) \
	    --source "signoff sim signoff/sram.toml read at each corner, commit $$(git rev-parse --short HEAD)"

# PLOTS
# The datasheet's curves, redrawn from a whole sign-off run of the macro (drawn with ImageMagick's magick)
RUN ?= build/signoff/sram

plots:
	$(PYTHON) doc/plot_read.py $(RUN) tt doc/read_tt.png
	$(PYTHON) doc/plot_read.py $(RUN) ss_cold doc/read_ss_cold.png
	$(PYTHON) doc/plot_access.py $(RUN) doc/access_corners.png
	$(PYTHON) doc/plot_sense.py $(RUN) doc/sense_margin.png
	$(PYTHON) doc/plot_butterfly.py $(RUN) doc/rnm_butterfly.png
	$(PYTHON) doc/corner_table.py $(RUN)

# CHECKS
# The macro's sign-off takes nearly all of the time, on every core, while the steps before it run on one. So the
# views and the layout are built side by side, the macro's sign-off starts once they are built, and the unit
# tests, the own rule check and the core's sign-off run beside it. Their logs go to build/logs and are printed as
# each ends; the macro's prints as it runs. The target fails if any of them fails.
test: setup
	$(MAKE) -j 4 views layout
	mkdir -p build/logs
	status=0; \
	signoff run signoff/sram.toml & macro=$$!; \
	$(UNIT) > build/logs/unit.log 2>&1 || status=1; \
	cat build/logs/unit.log; \
	$(RULES) > build/logs/rules.log 2>&1 || status=1; \
	cat build/logs/rules.log; \
	signoff run signoff/sram_core.toml > build/logs/sram_core.log 2>&1 || status=1; \
	cat build/logs/sram_core.log; \
	wait $$macro || status=1; \
	exit $$status

unit:
	$(UNIT)

signoff: layout
	status=0; \
	signoff run signoff/sram_core.toml || status=1; \
	signoff run signoff/sram.toml || status=1; \
	exit $$status

# CROSSINGS
# Outside CI and make test. rnm runs once without mismatch, sense with 2 draws.
CROSSINGS := ss_hot,ff_low_hot,ff_cold,ss_cold_bcs,ff_hot_wcs

# Both runs go ahead when the first one fails, and the target fails if either did.
crossings: layout
	status=0; \
	signoff sim signoff/crossings.toml read write rnm --corner $(CROSSINGS) --samples 0 -j 4 --out build/crossings/macro || status=1; \
	signoff sim signoff/crossings.toml sense --corner $(CROSSINGS) --samples 2 -j 4 --out build/crossings/sense || status=1; \
	exit $$status

# WRITE DRAWS
# Outside CI: the write bench with a drawn core in every slice, five draws (300 writes of each value) at every
# corner, where the sign-off takes five at sf_cold and two elsewhere (about 50 minutes on 8 cores).
WRITE_CORNERS := tt,ss_cold,ff_hot,sf_cold,fs_hot

write-draws: layout
	signoff sim signoff/sram.toml write_mismatch --corner $(WRITE_CORNERS) --samples 5 -j 8 --out build/write_draws

clean:
	rm -rf build
