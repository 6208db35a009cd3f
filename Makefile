# Eskel builds, benches and design runs

SIGNOFF := signoff
CONFIG := signoff/eskel.toml
BENCHES = $(shell python3 -c 'import tomllib; print(*(bench["name"] for bench in tomllib.load(open("$(CONFIG)", "rb"))["bench"]))')
CORNER ?= tt
SAMPLES ?= 0
JOBS ?= 3
RUN ?= build/signoff/eskel

.PHONY: all test benches packages pytest signoff pending plots clean layout layout-png extracted

# FIRST RUN
# Each step is its own make so that the step line comes out before the step's own output.
all:
	@echo "[1/5] Python packages"
	@$(MAKE) --no-print-directory packages
	@echo "[2/5] pa_core layout"
	@$(MAKE) --no-print-directory layout
	@echo "[3/5] pa_core extraction"
	@$(MAKE) --no-print-directory extracted
	@echo "[4/5] trim logic"
	@$(MAKE) --no-print-directory logic
	@echo "[5/5] $(words $(BENCHES)) benches at $(CORNER), $(JOBS) runs at a time, $(if $(filter 0,$(SAMPLES)),no mismatch samples,$(SAMPLES) mismatch samples)"
	@echo "      (signoff sim prints the figures once the last run has ended)"
	@$(MAKE) --no-print-directory benches

include logic/logic.mk
-include design/design.mk
include model/model.mk
include logic/flow/flow.mk

packages:
	@python3 -c 'import numpy, scipy, skrf, matplotlib' || \
	    { echo "Install the Python packages with: python3 -m pip install -r requirements.txt" >&2; exit 1; }

# BENCHES AT ONE CORNER
# Every bench goes into one signoff sim call, because each call empties its run folder.
benches: packages extracted logic
	@test -n "$(BENCHES)" || { echo "no bench found in $(CONFIG)" >&2; exit 1; }
	$(SIGNOFF) sim $(CONFIG) $(BENCHES) --corner $(CORNER) --samples $(SAMPLES) -j $(JOBS) --out $(RUN)
	@echo "Figures of this run are in $(RUN)/spec (table.md, values.csv). make plots draws the plots from them."

# CI
# The pending list is printed whatever the verdict, and the verdict sets the exit status.
test: logic extracted
	python3 -m pytest
	@status=0; \
	    $(SIGNOFF) run signoff/pa_core.toml || status=$$?; \
	    $(SIGNOFF) run $(CONFIG) || status=$$?; \
	    $(MAKE) --no-print-directory pending; exit $$status

pytest:
	python3 -m pytest

signoff: logic
	$(SIGNOFF) run $(CONFIG)

# DATASHEET PLOTS
# Drawn from the tt records of the run in RUN, either make or signoff run.
plots:
	python3 -m doc.plots $(RUN)

# PA_CORE LAYOUT
PYTHON_EXE ?= python3

layout: build/gds/pa_core.gds

build/gds/pa_core.gds: layout/pa_core.py $(wildcard layout/pa_core_trim.py)
	$(PYTHON_EXE) layout/pa_core.py $@

# EXTRACTED PA_CORE
# signoff extract writes Magic's own netlist only while the extracted key is empty. Its
# parallel fingers are then merged back into the schematic's devices.
MERGED := build/merged/pa_core.spice

extracted: $(MERGED)

$(MERGED): build/gds/pa_core.gds circuits/pa_core.sp measure/merge_extracted.py
	$(SIGNOFF) extract signoff/pa_core.toml -D merged=
	@mkdir -p $(@D)
	python3 -m measure.merge_extracted build/extracted/pa_core.spice \
	    --schematic circuits/pa_core.sp --cell pa_core -o $@

layout-png: build/gds/pa_core.gds
	$(PYTHON_EXE) layout/png.py $< doc/pa_core_layout.png

pending:
	@echo "Pending (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
