# MODEL RECORDS
# Records too long for CI, made outside it. Each keeps what it printed in build/model/NAME.txt,
# a failure too, before the target fails.

MODEL_JOBS ?= 5
MODEL_CORNERS := tt,ss_cold,ss_hot,ff_cold,ff_hot
MODEL_RUN := build/model/corners

.PHONY: model-records model-corners model-curves

model-records: model-corners model-curves

# FITTED PARAMETERS AT EVERY CORNER
model-corners: logic extracted
	@mkdir -p build/model
	@status=0; $(SIGNOFF) sim $(CONFIG) model --corner $(MODEL_CORNERS) -j $(MODEL_JOBS) \
	    --out $(MODEL_RUN) > build/model/corners.txt 2>&1 || status=$$?; \
	    cat build/model/corners.txt; \
	    python3 -m doc.model_records parameters $(MODEL_RUN)/spec/model \
	        --source "signoff sim $(CONFIG) model at every corner" > doc/model_parameters.rst || exit 1; \
	    exit $$status

# FINE AM-AM AND AM-PM CURVES
# The model fitted at tt, run in Icarus over 46 dB of input power in 0.25 dB steps.
model-curves:
	python3 -m doc.model_records curves $(MODEL_RUN)/spec/model/tt --picture doc/model_curves.png \
	    > build/model/curves.txt 2>&1 || { cat build/model/curves.txt; exit 1; }
	@cat build/model/curves.txt
