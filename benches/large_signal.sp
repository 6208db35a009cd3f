Eskel output power and gain compression at 3.0 GHz after its own trim
.include circuits/eskel.sp
.include benches/lib/trim_logic.inc
.param iref=100u t_pa=0 t_release=1.5u t_rf=5u
.include benches/lib/powerup.inc
.include benches/lib/package.inc
.include benches/lib/rf_ports.inc

* DRIVE SWEEP
* EMF a side, from t_rf after DONE, through thirteen levels from small signal to the rated
* drive, each read on its last ten periods. Every step takes 1 ns. The levels where the
* class-AB gain expands hold 20 ns, because there the gain follows the core bias and the
* supply and ground bond wires, which settle over 10 to 15 ns after each step. The last levels
* are 0.1 to 0.15 V apart around the 1 dB compression input. The top level of 0.7 V is the
* largest drive that keeps the core lv gate within its 1.6 V bound at every corner and supply
* crossing: 1.57 V at ss, -40 C with both rails high, where 1.0 V gave 1.62 V for 0.1 dB more
* output.
Venv env 0 pwl(0 0 5u 0
+ 5.001u 0.005 5.011u 0.005 5.012u 0.01 5.022u 0.01 5.023u 0.03 5.038u 0.03
+ 5.039u 0.06 5.054u 0.06 5.055u 0.1 5.075u 0.1 5.076u 0.13 5.096u 0.13
+ 5.097u 0.16 5.117u 0.16 5.118u 0.2 5.132u 0.2 5.133u 0.25 5.147u 0.25
+ 5.148u 0.35 5.162u 0.35 5.163u 0.45 5.177u 0.45 5.178u 0.55 5.192u 0.55
+ 5.193u 0.7 5.207u 0.7)

.option method=gear reltol=1e-4
.control
* XSPICE lowers trtol from 7 to 1 for the whole circuit when any A device is present, which
* doubles the RF steps. The trim logic's bridges do not need it, so the default is kept.
set xtrtol=7
save v(rfout_p) v(rfout_n) v(rfin_p) v(rfin_n) i(vrfin_p) i(vrfin_n) v(vdd_pa) i(vvdd_pa) v(vdd) i(vvdd)
+ v(done) v(tc4) v(tc3) v(tc2) v(tc1) v(tc0) v(env) v(vdd_pa_pad) v(vss_pad)
+ v(xdut.xcore.gate_p) v(xdut.xcore.gate_n) v(xdut.xcore.x_p) v(xdut.xcore.x_n) v(xdut.xcore.vcas)
+ v(xdut.tap_p) v(xdut.tap_n) v(xdut.xdriver.mid_p) v(xdut.xdriver.mid_n) v(xdut.drv_p) v(xdut.drv_n)
tran 5n 5.207u 0 5n
let points = length(time)
echo "points = $&points"
meas tran v_done find v(done) at=4.99u
meas tran v_dd find v(vdd) at=4.99u
meas tran b4 find v(tc4) at=4.99u
meas tran b3 find v(tc3) at=4.99u
meas tran b2 find v(tc2) at=4.99u
meas tran b1 find v(tc1) at=4.99u
meas tran b0 find v(tc0) at=4.99u
let trim_done = v_done gt v_dd/2
let trim_code = 16*(b4 gt v_dd/2) + 8*(b3 gt v_dd/2) + 4*(b2 gt v_dd/2) + 2*(b1 gt v_dd/2) + (b0 gt v_dd/2)
echo "trim_done = $&trim_done"
echo "trim_code = $&trim_code"

set wr_singlescale
set wr_vecnames
wrdata large_signal.txt v(rfout_p) v(rfout_n) v(rfin_p) v(rfin_n) i(vrfin_p) i(vrfin_n) v(vdd_pa) i(vvdd_pa) v(vdd) i(vvdd)
+ v(env) v(vdd_pa_pad) v(vss_pad)
+ v(xdut.xcore.gate_p) v(xdut.xcore.gate_n) v(xdut.xcore.x_p) v(xdut.xcore.x_n) v(xdut.xcore.vcas)
+ v(xdut.tap_p) v(xdut.tap_n) v(xdut.xdriver.mid_p) v(xdut.xdriver.mid_n) v(xdut.drv_p) v(xdut.drv_n)
.endc
.end
