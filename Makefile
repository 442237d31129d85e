BUILD  := build
VENV   := $(BUILD)/venv
# The Python packages live in a virtual environment under build/ (`make setup`), because
# Debian's python3 is externally managed. Its bin comes first on PATH for every recipe, so
# signoff's post scripts and command benches find the same python3.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
PYTHON ?= python3
LOGIC  := $(BUILD)/logic
CONFIG := signoff/rebquad.toml
PDK_ROOT ?= /opt/pdk
CORE   := rebquad_sine rebquad_cosine rebquad_combiner

.PHONY: all setup logic test budget whole off signoff layout extract pictures crossings sweep flow datasheet yield yield_report clean

all: logic extract

# CO-SIMULATION LIBRARY
# vlnggen names the library after the first .v source and must run in its output folder.
logic: $(LOGIC)/rebquad_cosim.so

$(LOGIC)/rebquad_cosim.so: rtl/rebquad_cosim.v rtl/rebquad_logic.sv
	rm -rf $(LOGIC) && mkdir -p $(LOGIC)
	cd $(LOGIC) && ngspice vlnggen -- --top-module rebquad_cosim -Wall \
	    $(CURDIR)/rtl/rebquad_cosim.v $(CURDIR)/rtl/rebquad_logic.sv > vlnggen.log 2>&1 \
	    || (cat vlnggen.log; exit 1)
	test -f $@ || (cat $(LOGIC)/vlnggen.log; exit 1)

# SET-UP
setup:
	test -x $(VENV)/bin/python3 || python3 -m venv $(VENV)
	$(VENV)/bin/python3 -m pip install --quiet --disable-pip-version-check -r requirements.txt

# TESTS
test:
	$(PYTHON) -m pytest -q tests

# FIT AND MARGIN SPLIT
budget:
	PYTHONPATH=python $(PYTHON) -m rebquad.budget

# MAIN JOB
whole: logic extract
	signoff sim $(CONFIG) whole --corner tt --samples 0
	$(PYTHON) benches/plot_spectrum.py build/signoff/rebquad.sim.whole/spec/whole/tt $(BUILD)/whole_spectrum.png

off:
	signoff sim $(CONFIG) off --corner fast_hot

# CROSSINGS, OUTSIDE CI
crossings: logic
	$(PYTHON) benches/crossings.py

# MODEL SWEEP, OUTSIDE CI
# The model bench at each corner, then the model over 36 tuning words; writes doc/sweep.csv
# and doc/sfdr_sweep.png, failures included.
sweep: logic extract
	$(PYTHON) benches/sweep.py

# MISMATCH YIELD, OUTSIDE CI
# The whole bench over fixed-seed mismatch samples at the two extreme corners, one
# corner after the other on all cores, then doc/yield.md from their figures. A sample under
# a row's limit is what the run is for, so signoff's status does not stop it, and the report
# fails instead on any sample whose figures are missing. The commit and the state of the tracked
# files are taken before the runs start, because the tree can change during the hour they take.
YIELD_CORNERS ?= slow_cold fast_hot
YIELD_SAMPLES ?= 30
YIELD_JOBS    ?= 8
YIELD_RECORD  := $(BUILD)/yield/commit.txt
yield: logic extract
	rm -f $(YIELD_RECORD)
	mkdir -p $(BUILD)/yield
	commit=$$(git rev-parse --short HEAD) && changes=$$(git status --porcelain --untracked-files=no) && \
	    printf 'commit = %s\ndirty = %s\n' "$$commit" "$$(if [ -n "$$changes" ]; then echo yes; else echo no; fi)" \
	    > $(YIELD_RECORD)
	for corner in $(YIELD_CORNERS); do \
	    rm -rf $(BUILD)/yield/$$corner; \
	    signoff sim $(CONFIG) whole --corner $$corner --samples $(YIELD_SAMPLES) -j $(YIELD_JOBS) \
	        --out $(BUILD)/yield/$$corner || true; \
	done
	$(MAKE) yield_report

yield_report:
	$(PYTHON) benches/yield_report.py --samples $(YIELD_SAMPLES) --record $(YIELD_RECORD) \
	    --command "make yield YIELD_SAMPLES=$(YIELD_SAMPLES) YIELD_CORNERS='$(YIELD_CORNERS)'" \
	    --output doc/yield.md $(foreach corner,$(YIELD_CORNERS),$(corner)=$(BUILD)/yield/$(corner))

# LOGIC FLOW ALONE
flow:
	flow/run.sh $(BUILD)/flow

# DATASHEET
# From the last sign-off run of $(CONFIG). RUN names it in the sheet, or, with LOG set to the
# console log of the .ci/run that made it, the commit and verdict are read from that log.
SIGNOFF_RUN := $(BUILD)/signoff/rebquad
RUN ?= the sign-off run of $(CONFIG) on the sources of commit $(shell git rev-parse --short HEAD 2>/dev/null)
LOG ?=
datasheet:
	PYTHONPATH=python $(PYTHON) -m rebquad.datasheet $(if $(LOG),--log $(LOG)) doc/datasheet_template.md $(SIGNOFF_RUN) \
	    $(CONFIG),signoff/rebquad.limits.toml doc/sweep.csv "$(RUN)" doc/datasheet.md
	$(PYTHON) benches/plot_spectrum.py $(SIGNOFF_RUN)/spec/whole/tt doc/whole_spectrum_tt.png
	$(PYTHON) benches/plot_wake.py $(SIGNOFF_RUN)/spec/whole/tt doc/wake_tt.png

signoff: logic extract
	signoff run $(CONFIG)
	signoff run signoff/rebquad_core.toml

# LAYOUT
layout:
	mkdir -p $(BUILD)/layout && cd $(BUILD)/layout && magic -dnull -noconsole \
	    -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc $(CURDIR)/layout/rebquad_core.tcl \
	    < /dev/null > magic.log 2>&1 || (cat magic.log; exit 1)
	for cell in $(CORE); do \
	    test -s $(BUILD)/layout/$$cell.gds || { echo "layout: $$cell.gds was not written"; exit 1; }; \
	done

# EXTRACTED CORE
# signoff's extraction gives every finger as a device of its own; the whole-circuit
# runs simulate the same netlist with parallel fingers merged, as the schematic has them.
extract: layout
	signoff extract layout/extract.toml $(CORE)
	for cell in $(CORE); do \
	    PYTHONPATH=python $(PYTHON) -m rebquad.fingers build/extracted/$$cell.spice \
	        $(BUILD)/layout/$$cell.extracted.spice || exit 1; \
	done

pictures: layout
	klayout -zz -r layout/picture.py

clean:
	rm -rf $(BUILD)
