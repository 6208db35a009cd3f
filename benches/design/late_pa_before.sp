Eskel trim with the core rails rising last, reset released before them
.include circuits/eskel.sp
.include benches/lib/trim_logic.inc
.param iref=100u t_release=1.5u

* SUPPLIES
* VDD and IREF ramp in 0.5 us, VDD_PA and VDD_PA_REF from 2.0 to 2.5 us, each through 0.1 ohm.
* RST_N is released at 1.5 us, while VDD_PA and VDD_PA_REF are still at 0.
Vvdd vdd_src 0 pwl(0 0 0.5u {vdd})
Rvdd vdd_src vdd 0.1
Vvdd_pa vdd_pa_src 0 pwl(0 0 2u 0 2.5u {vdd_pa})
Rvdd_pa vdd_pa_src vdd_pa 0.1
Vvdd_pa_ref vdd_pa_ref_src 0 pwl(0 0 2u 0 2.5u {vdd_pa})
Rvdd_pa_ref vdd_pa_ref_src vdd_pa_ref 0.1
Iiref 0 iref pwl(0 0 0.5u {iref})

* CLOCK, RESET AND TESTER PINS
Vclk clk_src 0 pulse(0 {vdd} 50n 100p 100p 49.9n 100n)
Rclk clk_src clk 50
Vrst rst_src 0 pwl(0 0 {t_release} 0 {t_release+100p} {vdd})
Rrst rst_src rst_n 50
Vovr ovr 0 0
Voc4 oc4 0 0
Voc3 oc3 0 0
Voc2 oc2 0 0
Voc1 oc1 0 0
Voc0 oc0 0 0

* TRIM LOGIC AND DUT
Xlogic clk rst_n decision ovr oc4 oc3 oc2 oc1 oc0 tc4 tc3 tc2 tc1 tc0 round strobe done vdd 0 trim_logic
Xdut rfin_p rfin_n rfout_p rfout_n vdd vdd_pa vdd_pa_ref 0 iref tc4 tc3 tc2 tc1 tc0 round strobe decision eskel

* RF PORTS AT REST
Rin_p rfin_p 0 50
Rin_n rfin_n 0 50
Rload rfout_p rfout_n 50

.option method=gear reltol=1e-4
.control
save i(vvdd_pa) i(vvdd_pa_ref) i(vvdd) v(vdd) v(vdd_pa) v(vdd_pa_ref) v(done) v(tc4) v(tc3) v(tc2) v(tc1) v(tc0) v(round)
tran 5n 7.5u 0 5n
let points = length(time)
echo "points = $&points"

* IDLE FIGURES FROM THE TRANSIENT
meas tran i_pa_pre avg i(vvdd_pa) from=2.8u to=2.95u
meas tran i_pa avg i(vvdd_pa) from=7u to=7.5u
meas tran i_ref avg i(vvdd_pa_ref) from=7u to=7.5u
meas tran i_dd avg i(vvdd) from=7u to=7.5u
meas tran v_done find v(done) at=7.5u
meas tran b4 find v(tc4) at=7.5u
meas tran b3 find v(tc3) at=7.5u
meas tran b2 find v(tc2) at=7.5u
meas tran b1 find v(tc1) at=7.5u
meas tran b0 find v(tc0) at=7.5u
meas tran v_dd find v(vdd) at=7.5u
meas tran v_pa find v(vdd_pa) at=7.5u
meas tran v_ref find v(vdd_pa_ref) at=7.5u
let iq_ma = -1000*i_pa
let iq_pretrim_ma = -1000*i_pa_pre
let pq_mw = -1000*(i_pa*v_pa + i_ref*v_ref + i_dd*v_dd)
let trim_done = v_done gt v_dd/2
let trim_code = 16*(b4 gt v_dd/2) + 8*(b3 gt v_dd/2) + 4*(b2 gt v_dd/2) + 2*(b1 gt v_dd/2) + (b0 gt v_dd/2)
echo "iq_ma = $&iq_ma"
echo "iq_pretrim_ma = $&iq_pretrim_ma"
echo "pq_mw = $&pq_mw"
echo "trim_done = $&trim_done"
echo "trim_code = $&trim_code"
.endc
.end
