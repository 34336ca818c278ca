export PDK := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk
export KLAYOUT_PATH := $(PDK_ROOT)/$(PDK)/libs.tech/klayout

# the virtual environment is made from the first Python of 3.11 or later on the path
ifndef SYSTEM_PYTHON
SYSTEM_PYTHON := $(shell for candidate in python3 python3.13 python3.12 python3.11; do \
	"$$candidate" -c 'import sys; sys.exit(sys.version_info < (3, 11))' 2>/dev/null && command -v "$$candidate" && break; \
	done)
endif
ifeq ($(SYSTEM_PYTHON),)
$(error no Python 3.11 or later on the path)
endif
VENV ?= .venv
PYTHON ?= $(VENV)/bin/python

TABLE_CORNERS := $(shell $(SYSTEM_PYTHON) -c 'import tomllib; \
	print(*(corner["name"] for corner in tomllib.load(open("signoff/cddita.limits.toml", "rb"))["corner"]))')
ifeq ($(TABLE_CORNERS),)
$(error no corners in signoff/cddita.limits.toml)
endif
TABLE_FILES := $(TABLE_CORNERS:%=tables/%.npz)

SIGNOFF ?= signoff
SAMPLES ?= 300

# the locked corners hold no 1.32 V hot point and no crossing of process and passives
CROSSINGS := ss_bcs_cold_1v08,ss_bcs_cold_1v32,ss_bcs_hot_1v08,ss_bcs_hot_1v32,ff_wcs_cold_1v08,ff_wcs_cold_1v32,ff_wcs_hot_1v08,ff_wcs_hot_1v32,ff_bcs_hot_1v32
CROSSING_BENCHES ?= cdu_ac cdu_peak fvf_loop
# the bias cell's benches take no bias current of their own
CROSSING_BIAS_BENCHES ?= startup gm_track

.PHONY: all netlist layout signoff signoff-run pytest pytest-first pytest-rest test crossings mc tables plot size target targets clean $(TARGETS:%=target-%) \
	$(SIZED:%=sized-%)

all: tables netlist layout signoff

$(VENV)/installed: pyproject.toml
	[ -x $(VENV)/bin/python ] || $(SYSTEM_PYTHON) -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

netlist:
	sh xschem/netlist.sh

# the kit's pcell library writes its preprocessed modules under the temp folder by fixed names, so
# layouts built at the same time (the fault builds of signoff) each get a temp folder of their own
layout:
	for cell in cdu bias; do \
		tmp=$$(mktemp -d) && TMPDIR=$$tmp klayout -zz -r layout/$$cell.py; status=$$?; rm -rf "$$tmp"; \
		[ $$status -eq 0 ] || exit $$status; \
	done

# wall time of each part of make test, appended to build/times.txt, which .ci/run prints; the command's exit
# status is kept
TIMES := build/times.txt
TIMED = sh -c 'start=$$(date +%s); "$$@"; status=$$?; mkdir -p build; \
	echo "$$0: $$(( $$(date +%s) - start )) s" >> $(TIMES); exit $$status'

# the run empties its folder first, so the hashes of what it judges are taken before it and written beside its
# report after it; the tests that read the report compare them with the tree
REPORT_DIR := build/signoff/cddita
JUDGED := sizes.toml build/netlist/*.spice benches/*.spice build/gds/*.gds

signoff: netlist layout
	$(MAKE) --no-print-directory signoff-run

signoff-run:
	judged=$$(mktemp) && sha256sum $(JUDGED) > "$$judged" || exit 1; \
	$(TIMED) "sign-off run" $(SIGNOFF) run signoff/cddita.toml; status=$$?; \
	mkdir -p $(REPORT_DIR) && mv "$$judged" $(REPORT_DIR)/judged.sha256; exit $$status

# pytest in two streams, so that both cores stay busy: the target sets' benches and the reading of the sign-off
# report in one, every other test in the other; each prints its own summary
PYTEST_FIRST := tests/test_targets.py tests/test_default.py tests/test_peak.py
PYTEST_REST := $(filter-out $(PYTEST_FIRST),$(sort $(wildcard tests/test_*.py)))

pytest: $(VENV)/installed tables netlist layout targets
	$(MAKE) --no-print-directory -k -j2 --output-sync=target pytest-first pytest-rest

pytest-first:
	$(TIMED) "pytest $(notdir $(PYTEST_FIRST))" $(PYTHON) -m pytest -q $(PYTEST_FIRST)

pytest-rest:
	$(TIMED) "pytest of the other $(words $(PYTEST_REST)) files" $(PYTHON) -m pytest -q $(PYTEST_REST)

# the sign-off run first, with the target sets built beside it, then the tests, some of which read its report;
# both run, and either fails the target
test:
	@mkdir -p build && rm -f $(TIMES)
	$(TIMED) "set-up (virtual environment, tables, netlists, layout)" \
		$(MAKE) --no-print-directory $(VENV)/installed tables netlist layout
	status=0; \
	$(MAKE) --no-print-directory -k -j2 --output-sync=target signoff-run targets || status=1; \
	$(MAKE) --no-print-directory -k -j2 --output-sync=target pytest-first pytest-rest || status=1; \
	exit $$status

# mismatch rows are left out here, since make mc covers them; bias spans the core current over the corners
CROSSING_BIAS ?= 0.6,1,1.6

crossings: netlist layout
	$(SIGNOFF) sim signoff/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 --at bias=$(CROSSING_BIAS) --out build/signoff/crossings
	$(SIGNOFF) sim signoff/crossings.toml $(CROSSING_BIAS_BENCHES) --corner $(CROSSINGS) --samples 0 --out build/signoff/crossings_bias

mc: netlist layout
	$(SIGNOFF) sim signoff/cddita.toml cdu_ac --corner tt --samples $(SAMPLES) --out build/signoff/mc

# one run makes every corner, with an ngspice run per corner in parallel; it fails when the kit's files or the
# table deck differ from tables/manifest.toml
tables: $(TABLE_FILES)

$(TABLE_FILES) &: tables/manifest.toml hatchsize/tables.py signoff/cddita.limits.toml | $(VENV)/installed
	$(PYTHON) -m hatchsize tables

plot: tables
	$(PYTHON) -m hatchsize plot

# sizes.toml is committed; missed targets are listed in it, and only a spec or table that cannot be read fails
size: tables
	$(PYTHON) -m hatchsize size spec/cddita.toml

# target sets: each spec/NAME.toml sized, drawn and extracted in build/targets/NAME, a copy of the tracked
# sources without sizes.toml, so that the netlist script, the layout and signoff run there as in the root. the
# folder is made anew every time and the stamp done is written last; a failed step removes the netlists, the
# layout and the extraction, and a failed sizing its sizes.toml as well. with TARGET_STEPS=size the copy is
# only sized, and its stamp is sized
TARGETS ?= fast lean
# the default set is only sized, for the test of the committed sizes.toml, since its benches are the sign-off run's
SIZED ?= cddita
TARGET ?= cddita
TARGET_STEPS ?= all
TARGET_DIR = build/targets/$(TARGET)
TARGET_PRODUCTS = $(TARGET_DIR)/build/netlist $(TARGET_DIR)/build/gds $(TARGET_DIR)/build/extracted $(TARGET_DIR)/benches
TARGET_FAIL = { rm -rf $(TARGET_PRODUCTS); exit 1; }

target: $(VENV)/installed tables
	git ls-files --error-unmatch spec/$(TARGET).toml > /dev/null || { echo "spec/$(TARGET).toml is not tracked" >&2; exit 1; }
	rm -rf $(TARGET_DIR)
	mkdir -p $(TARGET_DIR)
	git ls-files -z -- . ':(exclude)sizes.toml' > $(TARGET_DIR)/sources
	xargs -0 cp --parents -t $(TARGET_DIR) < $(TARGET_DIR)/sources
	(cd $(TARGET_DIR) && xargs -0 sha256sum < sources) > $(TARGET_DIR)/sources.sha256
	sha256sum $(TABLE_FILES) >> $(TARGET_DIR)/sources.sha256
	rm $(TARGET_DIR)/sources
	python=$$(realpath -s "$$(command -v $(PYTHON))") && (cd $(TARGET_DIR) && \
		"$$python" -m hatchsize size spec/$(TARGET).toml --out sizes.toml --tables $(CURDIR)/tables) \
		|| { rm -f $(TARGET_DIR)/sizes.toml; exit 1; }
	if [ "$(TARGET_STEPS)" = size ]; then touch $(TARGET_DIR)/sized; else \
		$(MAKE) -C $(TARGET_DIR) netlist layout || $(TARGET_FAIL); \
		(cd $(TARGET_DIR) && $(SIGNOFF) extract signoff/cddita.toml cdu bias) || $(TARGET_FAIL); \
		touch $(TARGET_DIR)/done; \
	fi

# two sets at a time, each sizing on one core
TARGET_JOBS ?= 2

targets: $(VENV)/installed tables
	$(TIMED) "target sets" $(MAKE) -j$(TARGET_JOBS) $(TARGETS:%=target-%) $(SIZED:%=sized-%)

target-%:
	$(MAKE) target TARGET=$*

sized-%:
	$(MAKE) target TARGET=$* TARGET_STEPS=size

clean:
	rm -rf build benches/*.spice $(TABLE_FILES)
