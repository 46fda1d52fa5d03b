# ampsar build and checks
SHELL := /bin/bash
# The project's Python packages live in a virtual environment inside the checkout,
# because a Debian system Python is externally managed. Its bin/ goes first on PATH,
# so the benches' python3 commands under signoff use it too.
VENV := $(CURDIR)/.venv
export PATH := $(VENV)/bin:$(PATH)
PYTHON := $(VENV)/bin/python3
# KLayout's Python module comes with the kit's tools, not from PyPI
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
PDK_ROOT ?= /opt/pdk
SIGNOFF_CONFIG := signoff/ampsar.toml

.PHONY: all setup gmid budget cells layout layout_png layout_rules test typical signoff check crossings offset100 clean \
	logic_flow logic_bench logic_reset model_sweeps power_split datasheet

all: cosim cells layout

# Debian and PyPI packages that the build and tests use; the EDA tools and
# the kit are part of the machine image
setup:
	apt-get update -qq
	DEBIAN_FRONTEND=noninteractive apt-get install -y -qq make g++ rsync patch python3-venv
	test -x $(PYTHON) || /usr/bin/env -u VIRTUAL_ENV python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --no-cache-dir -r requirements.txt
	@for tool in ngspice verilator iverilog vvp openroad yosys signoff; do \
		command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; done
	@test -d "$(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models" || \
		{ echo "missing kit: ihp-sg13g2 under PDK_ROOT=$(PDK_ROOT)"; exit 1; }

# sizing tables
gmid:
	$(PYTHON) -m ampsar.gmid --out build/gmid --jobs 2

budget:
	$(PYTHON) -m ampsar.budget

# generated netlists
cells: cells/cap_dac.sp

cells/cap_dac.sp: tools/gen_cap_dac.py
	$(PYTHON) tools/gen_cap_dac.py

# the reference buffer's leaves, drawn; the GDS stays in build/
LAYOUT_CELLS := ref_ota booster_n booster_p
layout:
	$(PYTHON) tools/draw_ref_buffer.py --out build/layout

# the README's picture of the drawn leaves (KLayout's Python module)
layout_png: layout
	$(KLAYOUT_PYTHON) tools/plot_layout.py --gds build/layout --out doc/img/ref_buffer_layout.png

# LU.b and the wide-metal spacings, measured by our own script on the same GDS
layout_rules: layout
	$(PYTHON) -m ampsar.layout_rules $(LAYOUT_CELLS:%=build/layout/%.gds)

# the converter at typical on the eight inputs
# signoff sim exits non-zero while any adc_dc row is unmet or not measured yet;
# its verdict stays printed, and the target fails only when the codes are missing.
typical: cosim cells layout
	@signoff sim $(SIGNOFF_CONFIG) adc_dc --corner tt || \
		echo "typical: not every adc_dc row is met or measured at tt (listed above)"
	$(PYTHON) -m ampsar.codes_report build/signoff/ampsar.sim.adc_dc/spec/adc_dc tt

test: cosim cells
	$(PYTHON) -m pytest -q tests

# The codes are read from the run's own records after it ends, so its verdict
# is repeated as the last line.
signoff: cosim cells layout
	@echo "== signoff/pending"; cat signoff/pending
	@status=0; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
		name=$$(basename $$config .toml); \
		signoff run -v $$config 2>&1 | tee build/signoff-$$name.log; \
		[ $${PIPESTATUS[0]} -eq 0 ] || status=1; done; \
	$(PYTHON) -m ampsar.codes_report; \
	for log in build/signoff-*.log; do tail -n 1 $$log; done; exit $$status

# the project's test command
check: test layout_rules signoff

# Crossings of the specification's ranges that CI leaves out. The configuration
# sits outside signoff/ so that CI never runs it. Each corner is a run of its own,
# so that signoff prints its verdict of every row there, and the corners run side
# by side with JOBS benches each. A missed row makes signoff sim exit 1, which is a
# result here, and a run that breaks off leaves a log without its closing line, on
# which the page writer stops. Every bench that prints a specification row at the
# corners is here, the model among them; the logic's benches have no corners.
CROSSINGS_CONFIG := crossings/crossings.toml
CROSSINGS_OUT := build/crossings
CROSSING_CORNERS := ss_cold_high ss_hot_bcs ff_cold_wcs
CROSSING_BENCHES := refbuf_loop refbuf_boost refbuf_step comp_noise comp_offset \
	bias_startup switch_track comp_decide adc_dc model
JOBS ?= 2

crossings: cosim cells layout
	rm -rf $(CROSSINGS_OUT)
	mkdir -p $(CROSSINGS_OUT)
	git describe --always --dirty > $(CROSSINGS_OUT)/commit 2>/dev/null || \
		echo unknown > $(CROSSINGS_OUT)/commit
	for corner in $(CROSSING_CORNERS); do \
		signoff sim $(CROSSINGS_CONFIG) $(CROSSING_BENCHES) --corner $$corner -j $(JOBS) \
			--out $(CROSSINGS_OUT)/$$corner > $(CROSSINGS_OUT)/$$corner.log 2>&1 & \
		done; wait
	for corner in $(CROSSING_CORNERS); do \
		echo "$$corner: $$(tail -n 1 $(CROSSINGS_OUT)/$$corner.log)"; done
	$(PYTHON) -m ampsar.crossings --config $(CROSSINGS_CONFIG) --runs $(CROSSINGS_OUT) \
		--corners "$(CROSSING_CORNERS)" --benches "$(CROSSING_BENCHES)" \
		--command "make crossings" --commit "$$(cat $(CROSSINGS_OUT)/commit)" \
		--out doc/crossings.rst

# The comparator offset from 100 samples at each corner, run once outside CI; CI's row
# takes 30. Each corner's verdict is kept in its log.
OFFSET_CORNERS := tt ss_hot ss_cold ff_cold ff_hot_low
offset100: cosim cells layout
	mkdir -p build/offset100
	for corner in $(OFFSET_CORNERS); do \
		signoff sim $(SIGNOFF_CONFIG) comp_offset --corner $$corner --samples 100 -j $(JOBS) \
			--out build/offset100/$$corner > build/offset100/$$corner.log 2>&1; \
		grep '^row' build/offset100/$$corner.log || { tail -n 5 build/offset100/$$corner.log; exit 1; }; \
	done

# the logic through OpenROAD-flow-scripts, into build/flow (the flow's log is build/flow/flow.log)
logic_flow:
	$(PYTHON) tools/logic_flow.py

# Records on the model too long for CI, from the model bench's parameters at one corner
# of a sign-off run; the page names that run.
MODEL_RUN ?= build/signoff/ampsar/spec/model/tt
model_sweeps:
	$(PYTHON) -m ampsar.model_sweeps --run $(MODEL_RUN) --out doc/model_sweeps.rst

# each block's power at tt, outside CI (power/power.toml)
POWER_RUN := build/signoff/power.sim.power_split/spec/power_split/tt
power_split: cosim cells layout
	signoff sim power/power.toml power_split --corner tt
	git describe --always --dirty > $(POWER_RUN)/commit

# The datasheet's tables and plots from a whole sign-off run (make check first) and
# make power_split. The tables name the run and its commit.
SIGNOFF_RUN ?= build/signoff
datasheet:
	$(PYTHON) -m ampsar.datasheet --run $(SIGNOFF_RUN) --out doc/datasheet_figures.rst
	$(PYTHON) tools/plot_datasheet.py --run $(SIGNOFF_RUN) --out doc/img

# the SAR logic's Icarus benches, in build/logic/
logic_bench logic_reset:
	$(PYTHON) -m ampsar.logic_sim $@

clean:
	rm -rf build

# ---- cosim: SAR logic for d_cosim -------------------------------------------
COSIM_DIR := build/cosim
COSIM_RTL := rtl/sar_cosim.sv rtl/sar_logic.sv

.PHONY: cosim
cosim: $(COSIM_DIR)/sar_cosim.so

# vlnggen names its library after the first .v source it is given and skips
# .sv files, so the wrapper is handed over through a .v link.
$(COSIM_DIR)/sar_cosim.so: $(COSIM_RTL)
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	ln -s $(abspath rtl/sar_cosim.sv) $(COSIM_DIR)/sar_cosim.v
	cd $(COSIM_DIR) && ngspice vlnggen -- -j 2 --top-module sar_cosim \
		sar_cosim.v $(abspath rtl/sar_logic.sv) > vlnggen.log 2>&1
	test -f $@
# ---- end cosim ----------------------------------------------------------------
