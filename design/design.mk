# DESIGN RUNS
# Review runs outside CI. Each target runs its benches through signoff sim on the design
# configuration and keeps the printed figures in build/design/TARGET.txt.

DESIGN_CONFIG := design/runs.toml
DESIGN_JOBS ?= 2
DESIGN_CORNERS := tt,ss_cold,ss_hot,ff_cold,ff_hot
DESIGN_CROSSINGS := ss_cold_high,ff_hot_low
SUPPLY_ENDS := tt_low,tt_high,ss_cold_high,ss_hot_high,ff_cold_low,ff_hot_low
COMPARATOR_CM := 0.95,1.25
IREF_STEPS := 100e-6,100.485e-6,100.97e-6,101.455e-6,101.94e-6
DESIGN_TARGETS := core-half held-codes held-codes-mismatch replica-ratio iref-step psat-tmax late-pa comparator-trip crossings \
    window-length coil-q

comma := ,

# RECORD
# $(call design_record,RUN,BENCHES AND OPTIONS[,SAMPLES]) runs signoff sim into build/design/RUN
# and keeps its output in build/design/RUN.txt, only when it ends without an error. SAMPLES
# mismatch samples are drawn for the stretch rows of the design configuration, none by default.
define design_record
	@mkdir -p build/design
	signoff sim $(DESIGN_CONFIG) $(2) --samples $(or $(3),0) -j $(DESIGN_JOBS) --out build/design/$(1) \
	    > build/design/$(1).part 2>&1 || { cat build/design/$(1).part; exit 1; }
	@mv build/design/$(1).part build/design/$(1).txt
	@cat build/design/$(1).txt
endef

.PHONY: design-runs $(DESIGN_TARGETS)
design-runs: $(DESIGN_TARGETS)

# FINE-STEP DECK
# The large_signal deck with a bench-only flat PWL source whose time points, every 2 ps from
# 5 us to the end of the transient, are breakpoints that bound each step there to 2 ps. ngspice
# cannot change TMAX within a run, and TMAX 2 ps from the start would take millions of steps
# over the trim. The first pass reads the stop time of the deck's tran line in us. With the
# package this run stops at a "Timestep too small" (design notes, R8).
build/design/psat_window.sp: benches/large_signal.sp
	@mkdir -p $(@D)
	grep -q '^\.control$$' $<
	grep -q '^tran [^ ]* [0-9.]*u ' $<
	awk 'NR == FNR { if ($$1 == "tran") { stop = $$3; sub(/u$$/, "", stop) } next } \
	    FNR == 1 { print "Eskel output power at 3.0 GHz, 2 ps steps over the RF window"; next } \
	    /^\.control$$/ { printf "Vgrid grid 0 pwl(0 0 4.999u 0"; \
	        for (k = 0; k <= int((stop - 5) * 500000 + 0.5); k++) printf "\n+ %.6fn 0", 5000 + 0.002 * k; \
	        print ")\nRgrid grid 0 1k" } { print }' $< $< > $@

# WINDOW-LENGTH DECK
# The large_signal deck with its sweep replaced by one step to the top drive, held 600 ns.
build/design/window_length.sp: benches/large_signal.sp
	@mkdir -p $(@D)
	grep -q '^Venv env 0 pwl(' $<
	awk 'BEGIN { print "Eskel output power at the top drive against time after the onset" } \
	    NR == 1 { next } \
	    /^Venv env 0 pwl\(/ { skip = 1; print "Venv env 0 pwl(0 0 5u 0 5.002u 0.7 5.6u 0.7)" } \
	    skip && /\)$$/ { skip = 0; next } skip { next } \
	    /^tran / { print "tran 5n 5.6u 0 5n"; next } { print }' $< > $@

# TARGETS
core-half:
	$(call design_record,$@,core_half --corner tt$(comma)ss_hot)

held-codes:
	$(call design_record,$@,held_codes --corner $(DESIGN_CORNERS))

held-codes-mismatch:
	$(call design_record,$@,held_codes --corner ss_cold,5)

replica-ratio:
	$(call design_record,$@,replica_ratio --corner $(DESIGN_CORNERS)$(comma)$(SUPPLY_ENDS))

iref-step: logic
	$(call design_record,$@,trim --corner tt --at iref=$(IREF_STEPS))

psat-tmax: logic build/design/psat_window.sp
	$(call design_record,$@,large_signal psat_window --corner tt)

# RST_N is released at 1.5 us, before VDD_PA and VDD_PA_REF rise from 2 us.
late-pa: logic
	$(call design_record,$@,trim --corner $(DESIGN_CORNERS) --at t_pa=2e-6 --at t_release=1.5e-6)

comparator-trip:
	$(call design_record,$@,comparator_trip --corner $(DESIGN_CORNERS) --at cm=$(COMPARATOR_CM))

crossings: logic
	$(call design_record,$@,bias_loop held_codes comparator_trip trim large_signal \
	    --corner $(DESIGN_CROSSINGS))
	$(call design_record,$@-driver,large_signal --corner ss_hot_driver)

window-length: logic build/design/window_length.sp
	$(call design_record,$@,window_length --corner tt$(comma)ss_hot)

# LOSSIER COIL
# The whole circuit at ss_hot with the autotransformer's Q at 5 and 3 in a copy of circuits/,
# against the specification's Q of 10 in the sign-off run.
COIL_Q := 5 3

build/design/coil_q%/autotransformer2.sp: circuits/autotransformer2.sp $(wildcard circuits/*.sp)
	@mkdir -p $(@D)
	cp circuits/*.sp $(@D)
	grep -q '^+ q=10 ' $<
	sed 's/^+ q=10 /+ q=$* /' $< > $@

coil-q: $(foreach q,$(COIL_Q),coil-q$(q))

coil-q%: logic extracted build/design/coil_q%/autotransformer2.sp
	signoff sim design/coil.toml large_signal -D circuits=build/design/coil_q$* --samples 0 \
	    --out build/design/$@ > build/design/$@.part 2>&1 || { cat build/design/$@.part; exit 1; }
	@mv build/design/$@.part build/design/$@.txt
	@echo "Q $*:"; cat build/design/$@/spec/large_signal/ss_hot/post.log
