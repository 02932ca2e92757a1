# Two-step ADC core
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all test unit tools machine layout layout-picture extraction signoff convert clock ramp crossed crossed-doc clean

all: test

# Install pytest where the machine lacks it
tools:
	@$(PYTHON) -c "import pytest" 2>/dev/null || { \
	  echo "installing pytest"; \
	  $(PYTHON) -m pip install --quiet --disable-pip-version-check pytest || \
	  $(PYTHON) -m pip install --quiet --disable-pip-version-check --user pytest; }
	@$(PYTHON) -m pytest --version

# Check the simulator, the sign-off command and the PDK of the machine image
machine:
	@for tool in ngspice signoff; do \
	  command -v $$tool >/dev/null 2>&1 || { echo "missing tool: $$tool"; exit 1; }; \
	done
	@[ -d "$${PDK_ROOT:-/opt/pdk}/sky130A" ] || { echo "missing the SKY130 PDK under $${PDK_ROOT:-/opt/pdk}"; exit 1; }

# Draw the fine array; the picture in doc/ is made by the same script
layout:
	$(PYTHON) layout/fine_array.py --out build/gds/fine_array.gds

layout-picture:
	$(PYTHON) layout/fine_array.py --out build/gds/fine_array.gds --png doc/fine_array_layout.png

# Extract the drawn array with Magic and merge its parallel fingers, the netlist that the benches simulate
extraction: machine layout
	rm -f build/merged/fine_array.spice
	signoff extract signoff/fine_array.toml fine_array
	$(PYTHON) -m twostep.extraction build/extracted/fine_array.spice build/merged/fine_array.spice

# Unit tests of the measurement package
unit: tools
	$(PYTHON) -m pytest -q tests

# Sign-off of every configuration; prints the pending list at the end
signoff: machine extraction
	@status=0; \
	for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

test: unit signoff

# The whole converter at typical: 16 conversions and their code errors
convert: machine extraction
	signoff sim signoff/twostep.toml convert --corner tt

clock: machine extraction
	signoff sim signoff/twostep.toml clock --corner tt

ramp: machine extraction
	signoff sim signoff/twostep.toml ramp --corner tt

# Each block's shortest bench at the crossed corners, outside CI, into doc/crossed_corners.md
CROSSED_BENCHES := startup th_settle clock ladder_trim line_settle coarse_decide latch_offset fine_array stability vcmr_load convert
CROSSED_CORNERS := ss_low_hot,ss_high_cold,ff_low_hot,ff_high_cold,ss_passives_low,ff_passives_high
JOBS ?= 8
CROSSED_RERUNS ?=

crossed: machine extraction
	-signoff sim sweeps/crossed.toml $(CROSSED_BENCHES) --corner $(CROSSED_CORNERS) --samples 0 --out build/crossed -j $(JOBS)
	$(MAKE) crossed-doc

# Rewrite the record, with the spec folders of benches rerun after a fix in CROSSED_RERUNS
crossed-doc:
	$(PYTHON) -m twostep.crossed build/crossed/spec $(CROSSED_RERUNS) > doc/crossed_corners.md

clean:
	rm -rf build spec
