export PDK := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk
export KLAYOUT_PATH := $(PDK_ROOT)/$(PDK)/libs.tech/klayout

PYTHON ?= python3
SIGNOFF ?= signoff
SAMPLES ?= 300

# the locked corners hold no 1.32 V hot point and no crossing of process and passives
CROSSINGS := ss_bcs_cold_1v08,ss_bcs_cold_1v32,ss_bcs_hot_1v08,ss_bcs_hot_1v32,ff_wcs_cold_1v08,ff_wcs_cold_1v32,ff_wcs_hot_1v08,ff_wcs_hot_1v32,ff_bcs_hot_1v32
CROSSING_BENCHES ?= cdu_ac cdu_peak

.PHONY: all netlist layout signoff pytest test crossings mc tables plot size clean

all: netlist layout signoff

netlist:
	sh xschem/netlist.sh

# the kit's pcell library writes its preprocessed modules under the temp folder by fixed names, so
# layouts built at the same time (the fault builds of signoff) each get a temp folder of their own
layout:
	tmp=$$(mktemp -d) && TMPDIR=$$tmp klayout -zz -r layout/cdu.py; status=$$?; rm -rf "$$tmp"; exit $$status

signoff: netlist layout
	$(SIGNOFF) run signoff/cddita.toml

pytest: netlist layout
	$(PYTHON) -m pytest -q tests

test: pytest
	$(SIGNOFF) run signoff/cddita.toml

# mismatch rows are left out here, since make mc covers them; bias spans the core current over the corners
CROSSING_BIAS ?= 0.6,1,1.5

crossings: netlist layout
	$(SIGNOFF) sim signoff/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 --at bias=$(CROSSING_BIAS) --out build/signoff/crossings

mc: netlist layout
	$(SIGNOFF) sim signoff/cddita.toml cdu_ac --corner tt --samples $(SAMPLES) --out build/signoff/mc

# the tables are committed; tests/test_tables.py fails when the kit's models or the table deck have changed
tables:
	$(PYTHON) -m hatchsize tables

plot:
	$(PYTHON) -m hatchsize plot

# sizes.toml is committed; the engine exits with status 1 while a target of spec/cddita.toml is missed
size:
	$(PYTHON) -m hatchsize size spec/cddita.toml

clean:
	rm -rf build benches/*.spice
