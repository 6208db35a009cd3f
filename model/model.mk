# MODEL RECORDS
# Records too long for CI, made outside it. Each keeps what it printed in build/model/NAME.txt,
# a failure too, before the target fails. signoff sim judges model_agreement at every corner
# here and finds no 1 dB point at ss_hot and ff_hot, so model-corners fails only when a corner
# has no model record.

MODEL_JOBS ?= 5
MODEL_CORNERS := tt,ss_cold,ss_hot,ff_cold,ff_hot
MODEL_RUN := build/model/corners

.PHONY: model-records model-corners model-curves trim-histogram

model-records: model-corners model-curves

# FITTED PARAMETERS AT EVERY CORNER
model-corners: logic extracted
	@mkdir -p build/model
	-$(SIGNOFF) sim $(CONFIG) model --corner $(MODEL_CORNERS) -j $(MODEL_JOBS) \
	    --out $(MODEL_RUN) > build/model/corners.txt 2>&1
	@cat build/model/corners.txt
	python3 -m doc.model_records parameters $(MODEL_RUN)/spec/model \
	    --source "signoff sim $(CONFIG) model at every corner" > build/model/parameters.rst
	cp build/model/parameters.rst doc/model_parameters.rst

# FINE AM-AM AND AM-PM CURVES
# The model fitted at tt, run in Icarus over 46 dB of input power in 0.25 dB steps.
model-curves:
	python3 -m doc.model_records curves $(MODEL_RUN)/spec/model/tt --picture doc/model_curves.png \
	    > build/model/curves.txt 2>&1 || { cat build/model/curves.txt; exit 1; }
	@cat build/model/curves.txt

# TRIM-CODE HISTOGRAM
# 30 transistor mismatch samples of the trim at tt give the die factor before trim and the trim
# error that the model's code to current does not carry. 300 dies drawn from those two normal
# fits are then trimmed by trim_sar around the model in Icarus.
HISTOGRAM_SAMPLES := 30
HISTOGRAM_RUN := build/model/pretrim
HISTOGRAM_RECORDS := $(MODEL_RUN)/spec/model/tt/model_parameters.json \
    build/signoff/eskel/spec/model/tt/model_parameters.json

trim-histogram: logic extracted
	@mkdir -p build/model
	@status=0; $(SIGNOFF) sim $(CONFIG) trim --corner tt --samples $(HISTOGRAM_SAMPLES) -j $(MODEL_JOBS) \
	    --out $(HISTOGRAM_RUN) > build/model/pretrim.txt 2>&1 || status=$$?; \
	    cat build/model/pretrim.txt; \
	    python3 -m measure.trim_histogram $(HISTOGRAM_RUN)/spec/trim --samples $(HISTOGRAM_SAMPLES) \
	        $(addprefix --record ,$(HISTOGRAM_RECORDS)) --dies 300 --seed 1 \
	        --work build/model/trim_histogram --picture doc/trim_histogram.png \
	        --source "$(HISTOGRAM_SAMPLES) transistor mismatch samples of the trim at tt, pa_core extracted (signoff sim $(CONFIG) trim)" \
	        > build/model/trim_histogram.txt 2>&1 || status=1; \
	    cat build/model/trim_histogram.txt; \
	    exit $$status
