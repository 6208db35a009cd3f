LOGIC_SOURCES := logic/trim_sar.sv logic/trim_sar_cosim.sv

build/logic/trim_sar.vvp: $(LOGIC_SOURCES) logic/logic.mk
	mkdir -p $(@D)
	iverilog -g2012 -Wall -s trim_sar_cosim -o $@ $(LOGIC_SOURCES)

# ngspice expands no variable in sim_args and Icarus opens a relative image from the run
# folder, so the model line carries the absolute path of this checkout.
build/logic/trim_sar_cosim.inc: build/logic/trim_sar.vvp logic/logic.mk
	printf '.model trim_logic_sar d_cosim simulation="ivlng" delay=100p sim_args=["%s"]\n' \
	    $(abspath build/logic/trim_sar.vvp) > $@

.PHONY: logic
logic: build/logic/trim_sar.vvp build/logic/trim_sar_cosim.inc
