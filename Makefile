# Eskel builds, benches and design runs

SIGNOFF := signoff
CONFIG := signoff/eskel.toml
CORNER ?= tt
SAMPLES ?= 0
JOBS ?= 3
RUN ?= build/signoff/eskel
RUN_NAME ?= signoff run signoff/eskel.toml
MISMATCH_RUN ?= $(RUN)-mismatch

# Benches of the configuration, and those that a row with mismatch samples reads
BENCHES = $(shell python3 -c 'import tomllib; print(*(bench["name"] for bench in tomllib.load(open("$(CONFIG)", "rb"))["bench"]))')
MISMATCH_BENCHES = $(shell python3 -c 'import tomllib; config = tomllib.load(open("$(CONFIG)", "rb")); \
    rows = tomllib.load(open(config["include"], "rb")).get("spec", []) + config.get("spec", []); \
    print(*sorted({row["figure"].split(".")[0] for row in rows if "samples" in row}))')
STEPS := $(if $(filter 0,$(SAMPLES)),5,6)

.PHONY: all test benches mismatch packages pytest signoff pending plots datasheet clean layout layout-png extracted

# FIRST RUN
# Each step is its own make so that the step line comes out before the step's own output.
all:
	@echo "[1/$(STEPS)] Python packages"
	@$(MAKE) --no-print-directory packages
	@echo "[2/$(STEPS)] pa_core layout"
	@$(MAKE) --no-print-directory layout
	@echo "[3/$(STEPS)] pa_core extraction"
	@$(MAKE) --no-print-directory extracted
	@echo "[4/$(STEPS)] trim logic"
	@$(MAKE) --no-print-directory logic
	@echo "[5/$(STEPS)] $(words $(BENCHES)) benches at $(CORNER), $(JOBS) runs at a time, no mismatch samples"
	@echo "      (signoff sim prints the figures once the last run has ended)"
	@$(MAKE) --no-print-directory benches
ifneq ($(SAMPLES),0)
	@echo "[6/$(STEPS)] $(MISMATCH_BENCHES) at $(CORNER) with $(SAMPLES) mismatch samples, $(JOBS) runs at a time"
	@$(MAKE) --no-print-directory mismatch
endif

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
	$(SIGNOFF) sim $(CONFIG) $(BENCHES) --corner $(CORNER) --samples 0 -j $(JOBS) --out $(RUN)
	@echo "Figures of this run are in $(RUN)/spec (table.md, values.csv). make plots draws the plots from them."

# MISMATCH SAMPLES
# signoff sim draws its samples for every bench of the call, not only for the rows that have
# them, so the sampled benches get a call and a run folder of their own.
mismatch: packages extracted logic
	@test -n "$(MISMATCH_BENCHES)" || { echo "no row with samples found in $(CONFIG)" >&2; exit 1; }
	@test "$(SAMPLES)" != 0 || { echo "set SAMPLES to the number of mismatch samples" >&2; exit 1; }
	$(SIGNOFF) sim $(CONFIG) $(MISMATCH_BENCHES) --corner $(CORNER) --samples $(SAMPLES) -j $(JOBS) --out $(MISMATCH_RUN)
	@echo "Figures of the mismatch samples are in $(MISMATCH_RUN)/spec (table.md, values.csv)."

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

# PLOTS AND DATASHEET
# make plots draws whatever the run in RUN holds (make or signoff run) into build/plots. The
# datasheet's tables and plots in doc/ come from a whole signoff run, every corner and sample.
PLOTS ?= build/plots

plots:
	python3 -m doc.plots $(RUN) $(if $(wildcard $(MISMATCH_RUN)/spec),--mismatch $(MISMATCH_RUN)) -o $(PLOTS)

datasheet: layout-png
	python3 -m doc.datasheet_tables $(RUN) --name "$(RUN_NAME)"
	python3 -m doc.plots $(RUN) -o doc --every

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
