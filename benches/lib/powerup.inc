* power-up stimulus and trim logic around eskel

* SUPPLIES
* RST_N is released at t_release, after the rails and IREF have settled, as the port table
* requires.
.include supplies.inc

* CLOCK, RESET AND TESTER PINS
Vclk clk_src 0 pulse(0 {vdd} 50n 100p 100p 49.9n 100n)
Rclk clk_src clk 50
Vrst rst_src 0 pwl(0 0 {t_release} 0 {t_release+100p} {vdd})
Rrst rst_src rst_n 50
Vovr ovr 0 0
Vovr_round ovr_round 0 0
Voc4 oc4 0 0
Voc3 oc3 0 0
Voc2 oc2 0 0
Voc1 oc1 0 0
Voc0 oc0 0 0

* TRIM LOGIC AND DUT
* The DUT sits on its pad nodes. The bench includes package.inc or no_package.inc to reach them.
* OUT_OF_RANGE is left on its own node.
Xlogic clk rst_n decision ovr ovr_round oc4 oc3 oc2 oc1 oc0
+ tc4 tc3 tc2 tc1 tc0 round strobe done out_of_range vdd_pad vss_pad trim_logic
Xdut rfin_p_pad rfin_n_pad rfout_p_pad rfout_n_pad vdd_pad vdd_pa_pad vdd_pa_ref_pad vss_pad iref
+ tc4 tc3 tc2 tc1 tc0 round strobe decision eskel

