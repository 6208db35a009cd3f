# DESIGN RUNS
# Review runs outside CI. Each run is one bench at one corner, kept in build/design/runs as
# BENCH.CORNER.txt, and each target prints its runs as tables into build/design/TARGET.txt.

DESIGN_CONFIG := design/runs.toml
DESIGN_RUNS := build/design/runs
DESIGN_SIM := signoff sim $(DESIGN_CONFIG) --samples 0 -j 1
DESIGN_REPORT := python3 design/report.py
DESIGN_INPUTS := $(DESIGN_CONFIG) design/report.py $(wildcard circuits/*.sp benches/*.sp benches/lib/*.inc benches/design/*.sp benches/design/*.py)
DESIGN_LOGIC := $(wildcard logic/*.sv)

DESIGN_CORNERS := tt ss_cold ss_hot ff_cold ff_hot
DESIGN_CROSSINGS := ss_cold_high ff_hot_low
DESIGN_LOGIC_BENCHES := trim large_signal psat_fine psat_window late_pa_after late_pa_before trim_late_pa
IREF_STEPS := 100u,100.485u,100.97u,101.455u,101.94u

runs_of = $(foreach corner,$(2),$(DESIGN_RUNS)/$(1).$(corner).txt)

CORE_HALF_RUNS := $(call runs_of,core_half,tt ss_hot)
END_CODES_RUNS := $(call runs_of,end_codes,$(DESIGN_CORNERS))
REPLICA_RATIO_RUNS := $(call runs_of,replica_ratio,tt)
IREF_STEP_RUNS := $(DESIGN_RUNS)/trim.tt_iref_step.txt
PSAT_TMAX_RUNS := $(call runs_of,large_signal,tt) $(call runs_of,psat_window,tt) $(call runs_of,psat_fine,tt)
LATE_PA_RUNS := $(call runs_of,late_pa_after,tt) $(call runs_of,late_pa_before,$(DESIGN_CORNERS)) \
    $(call runs_of,trim_late_pa,tt)
COMPARATOR_TRIP_RUNS := $(call runs_of,comparator_trip,tt ss_cold ff_hot)
CROSSINGS_RUNS := $(call runs_of,bias_loop,$(DESIGN_CROSSINGS)) $(call runs_of,end_codes,$(DESIGN_CROSSINGS)) \
    $(call runs_of,comparator_trip,$(DESIGN_CROSSINGS)) $(call runs_of,trim,$(DESIGN_CROSSINGS)) \
    $(call runs_of,large_signal,$(DESIGN_CROSSINGS) ss_hot_driver)

DESIGN_TARGETS := core-half end-codes replica-ratio iref-step psat-tmax late-pa comparator-trip crossings

# LOGIC IMAGE
# The co-simulated benches read build/logic/trim_sar_cosim.inc, which logic/logic.mk writes.
.PHONY: design-logic
design-logic:
	$(MAKE) -f logic/logic.mk logic

# FINE-STEP DECK
# The large_signal deck with TMAX 2 ps from start to end. Only the RF window is stored, which
# leaves the trim and RF figures unchanged.
build/design/psat_fine.sp: benches/large_signal.sp
	@mkdir -p $(@D)
	grep -q '^tran 5n 5.012u 0 5n$$' $<
	sed -e '1s/.*/Eskel saturated output power at 3.0 GHz, TMAX 2 ps throughout/' \
	    -e 's/^tran 5n 5.012u 0 5n$$/tran 2p 5.012u 4.98u 2p/' $< > $@

# The same deck at TMAX 5 ns, with a bench-only PWL source whose corners every 2 ps over the
# RF window stop each step there. ngspice cannot change TMAX within a run, and every corner
# restarts the integration at first order, so this check is no copy of the one above.
build/design/psat_window.sp: benches/large_signal.sp
	@mkdir -p $(@D)
	grep -q '^\.control$$' $<
	awk 'BEGIN { print "Eskel saturated output power at 3.0 GHz, 2 ps steps over the RF window" } \
	    NR == 1 { next } \
	    /^\.control$$/ { printf "Vgrid grid 0 pwl(0 0 4.999u 0"; \
	        for (k = 0; k <= 6000; k++) printf "\n+ %.6fn %d", 5000 + 0.002 * k, k % 2; \
	        print ")\nRgrid grid 0 1k" } { print }' $< > $@

$(DESIGN_RUNS)/psat_fine.tt.txt: build/design/psat_fine.sp
$(DESIGN_RUNS)/psat_window.tt.txt: build/design/psat_window.sp

# ONE RUN
$(DESIGN_RUNS)/%.txt: $(DESIGN_INPUTS)
	@mkdir -p $(@D)
	$(DESIGN_REPORT) run $@ $(basename $*) -- $(DESIGN_SIM) $(basename $*) \
	    --corner $(subst .,,$(suffix $*)) --out $(DESIGN_RUNS)/$*

$(IREF_STEP_RUNS): $(DESIGN_INPUTS)
	@mkdir -p $(@D)
	$(DESIGN_REPORT) run $@ trim -- $(DESIGN_SIM) trim --corner tt --at iref=$(IREF_STEPS) \
	    --out $(DESIGN_RUNS)/trim.tt_iref_step

# Runs of benches with the trim logic wait for its image and follow its sources.
DESIGN_ALL_RUNS := $(sort $(CORE_HALF_RUNS) $(END_CODES_RUNS) $(REPLICA_RATIO_RUNS) $(IREF_STEP_RUNS) \
    $(PSAT_TMAX_RUNS) $(LATE_PA_RUNS) $(COMPARATOR_TRIP_RUNS) $(CROSSINGS_RUNS))
$(filter $(foreach bench,$(DESIGN_LOGIC_BENCHES),$(DESIGN_RUNS)/$(bench).%),$(DESIGN_ALL_RUNS)): \
    $(DESIGN_LOGIC) | design-logic

# TARGETS
define design_target
.PHONY: $(1)
$(1): build/design/$(1).txt
	@cat $$<
build/design/$(1).txt: $(2)
	$$(DESIGN_REPORT) table $(1) $$^ > $$@.part && mv $$@.part $$@
endef

$(eval $(call design_target,core-half,$(CORE_HALF_RUNS)))
$(eval $(call design_target,end-codes,$(END_CODES_RUNS)))
$(eval $(call design_target,replica-ratio,$(REPLICA_RATIO_RUNS)))
$(eval $(call design_target,iref-step,$(IREF_STEP_RUNS)))
$(eval $(call design_target,psat-tmax,$(PSAT_TMAX_RUNS)))
$(eval $(call design_target,late-pa,$(LATE_PA_RUNS)))
$(eval $(call design_target,comparator-trip,$(COMPARATOR_TRIP_RUNS)))
$(eval $(call design_target,crossings,$(CROSSINGS_RUNS)))

.PHONY: design-runs
design-runs: $(DESIGN_TARGETS)
