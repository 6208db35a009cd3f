.subckt trim_logic CLK RST_N DECISION OVERRIDE_EN OVERRIDE_ROUND OC4 OC3 OC2 OC1 OC0
+ TC4 TC3 TC2 TC1 TC0 ROUND STROBE DONE OUT_OF_RANGE VDD VSS

* BRIDGES AND LOGIC
* Every delay and edge is set, because XSPICE defaults to 1 ns. The input bridges switch
* at half the rail after 1 ps, the logic adds 100 ps from clock to output, and the output
* bridges give 100 ps edges between 0 and the 1.2 V rail parameter.
ain [CLK RST_N DECISION OVERRIDE_EN OVERRIDE_ROUND OC4 OC3 OC2 OC1 OC0]
+ [d_clk d_rst_n d_decision d_override_en d_override_round d_oc4 d_oc3 d_oc2 d_oc1 d_oc0]
+ trim_logic_in
asar [d_clk d_rst_n d_decision d_override_en d_override_round d_oc4 d_oc3 d_oc2 d_oc1 d_oc0]
+ [d_tc4 d_tc3 d_tc2 d_tc1 d_tc0 d_round d_strobe d_done d_out_of_range] trim_logic_sar
aout [d_tc4 d_tc3 d_tc2 d_tc1 d_tc0 d_round d_strobe d_done d_out_of_range]
+ [TC4 TC3 TC2 TC1 TC0 ROUND STROBE DONE OUT_OF_RANGE] trim_logic_out

.model trim_logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model trim_logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=100p t_fall=100p

* The d_cosim model is written by make (logic/logic.mk) with the image's absolute path.
.include ../../build/logic/trim_sar_cosim.inc
.ends
