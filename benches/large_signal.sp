Eskel saturated output power at 3.0 GHz after its own trim
.include circuits/eskel.sp
.include benches/lib/trim_logic.inc
.param iref=100u t_pa=0 t_release=1.5u t_rf=5u rf_amp=0.35
.include benches/lib/powerup.inc
.include benches/lib/package.inc
.include benches/lib/rf_ports.inc

.option method=gear reltol=1e-4
.control
save v(rfout_p) v(rfout_n) v(rfin_p) v(rfin_n) i(vrfin_p) i(vrfin_n) v(vdd_pa) i(vvdd_pa) v(vdd) i(vvdd) v(done)
+ v(xdut.drv_p) v(xdut.drv_n) v(xdut.xdriver.mid_p) v(xdut.xdriver.mid_n)
tran 5n 5.012u 0 5n
let points = length(time)
echo "points = $&points"
meas tran v_done find v(done) at=4.99u
meas tran v_dd find v(vdd) at=4.99u
let trim_done = v_done gt v_dd/2
echo "trim_done = $&trim_done"

* DRIVER DRAIN PEAKS
* The lv devices' drains are the cascode midpoints. The tank swing sits on the hv cascode.
meas tran vds_p max v(xdut.xdriver.mid_p) from=5.002u to=5.012u
meas tran vds_n max v(xdut.xdriver.mid_n) from=5.002u to=5.012u
meas tran vhv_p max v(xdut.drv_p) from=5.002u to=5.012u
meas tran vhv_n max v(xdut.drv_n) from=5.002u to=5.012u
let driver_vds_peak_v = max(vds_p, vds_n)
let driver_tank_peak_v = max(vhv_p, vhv_n)
echo "driver_vds_peak_v = $&driver_vds_peak_v"
echo "driver_tank_peak_v = $&driver_tank_peak_v"

set wr_singlescale
set wr_vecnames
wrdata large_signal.txt v(rfout_p) v(rfout_n) v(rfin_p) v(rfin_n) i(vrfin_p) i(vrfin_n) v(vdd_pa) i(vvdd_pa) v(vdd) i(vvdd)
.endc
.end
