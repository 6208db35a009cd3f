# Eskel builds, benches and design runs

SIGNOFF := signoff
CONFIG := signoff/eskel.toml
BENCHES := logic flow transformer trim bias_loop small_signal large_signal model

.PHONY: all test benches pytest signoff pending plots clean layout layout-png extracted

all: logic benches

include logic/logic.mk
-include design/design.mk
include model/model.mk
include logic/flow/flow.mk

# TYPICAL-CORNER BENCHES
benches: logic
	@for bench in $(BENCHES); do \
	    $(SIGNOFF) sim $(CONFIG) $$bench --corner tt || exit 1; \
	done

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
# Drawn from the tt records of the last signoff run.
plots:
	python3 -m doc.plots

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
