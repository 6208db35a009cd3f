Eskel power-up trim, no RF
.include circuits/eskel.sp
.include benches/lib/trim_logic.inc
.param iref=100u t_pa=0 t_release=1.5u
.csparam t_release={t_release}
.include benches/lib/powerup.inc
.include benches/lib/no_package.inc

* RF PORTS AT REST
Rin_p rfin_p 0 50
Rin_n rfin_n 0 50
Rload rfout_p rfout_n 50

.option method=gear reltol=1e-4
.control
save i(vvdd) i(vvdd_pa) i(vvdd_pa_ref) v(vdd) v(vdd_pa) v(vdd_pa_ref) v(done) v(tc4) v(tc3) v(tc2) v(tc1) v(tc0) v(round) v(out_of_range)
* WINDOWS
* The search takes 3.2 us from the release, and the idle figures are read 1 us after it.
let t_stop = t_release + 4.5u
let t_idle = t_release + 4u
let t_pre_start = t_release - 0.2u
let t_pre_end = t_release - 0.05u
tran 5n $&t_stop 0 5n
let points = length(time)
echo "points = $&points"

* IDLE FIGURES FROM THE TRANSIENT
meas tran i_pa_pre avg i(vvdd_pa) from=$&t_pre_start to=$&t_pre_end
meas tran i_pa avg i(vvdd_pa) from=$&t_idle to=$&t_stop
meas tran i_ref avg i(vvdd_pa_ref) from=$&t_idle to=$&t_stop
meas tran i_dd avg i(vvdd) from=$&t_idle to=$&t_stop
meas tran v_done find v(done) at=$&t_stop
meas tran b4 find v(tc4) at=$&t_stop
meas tran b3 find v(tc3) at=$&t_stop
meas tran b2 find v(tc2) at=$&t_stop
meas tran b1 find v(tc1) at=$&t_stop
meas tran b0 find v(tc0) at=$&t_stop
meas tran v_round find v(round) at=$&t_stop
meas tran v_out_of_range find v(out_of_range) at=$&t_stop
meas tran v_dd find v(vdd) at=$&t_stop
meas tran v_pa find v(vdd_pa) at=$&t_stop
meas tran v_ref find v(vdd_pa_ref) at=$&t_stop
let iq_ma = -1000*i_pa
let iq_pretrim_ma = -1000*i_pa_pre
let vdd_pa_ma = -1000*i_pa
let vdd_pa_ref_ma = -1000*i_ref
let vdd_ma = -1000*i_dd
let pq_mw = -1000*(i_pa*v_pa + i_ref*v_ref + i_dd*v_dd)
let trim_done = v_done gt v_dd/2
let trim_code = 16*(b4 gt v_dd/2) + 8*(b3 gt v_dd/2) + 4*(b2 gt v_dd/2) + 2*(b1 gt v_dd/2) + (b0 gt v_dd/2)
let round_on = v_round gt v_dd/2
let out_of_range = v_out_of_range gt v_dd/2
echo "iq_ma = $&iq_ma"
echo "iq_pretrim_ma = $&iq_pretrim_ma"
echo "pq_mw = $&pq_mw"
echo "trim_done = $&trim_done"
echo "trim_code = $&trim_code"
echo "round_on = $&round_on"
echo "out_of_range = $&out_of_range"
echo "vdd_pa_ma = $&vdd_pa_ma"
echo "vdd_pa_ref_ma = $&vdd_pa_ref_ma"
echo "vdd_ma = $&vdd_ma"
.endc
.end
