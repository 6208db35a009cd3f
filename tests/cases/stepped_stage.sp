Behavioural stage with Rapp compression and a phase step, in the large-signal record convention

.param vdd=1.2 vdd_pa=1.5
.param gain=5 asat=2 smooth=2 phase=-60 phase_step=0 phase_from=0.45
.param drift_early=0 drift_late=0
.param l1=0.01 l2=0.02 l3=0.05 l4=0.1 l5=0.2 l6=0.3 l7=0.34 l8=0.37 l9=0.45 l10=0.7 l11=1.0

* STEPPED DRIVE
* Eleven plateaus of 7.5 ns, each after a 0.5 ns transition, as the bench steps its drive.
venv env 0 pwl(0 0 1n 0
+ 1.5n {l1} 9n {l1} 9.5n {l2} 17n {l2} 17.5n {l3} 25n {l3} 25.5n {l4} 33n {l4}
+ 33.5n {l5} 41n {l5} 41.5n {l6} 49n {l6} 49.5n {l7} 57n {l7} 57.5n {l8} 65n {l8}
+ 65.5n {l9} 73n {l9} 73.5n {l10} 81n {l10} 81.5n {l11} 89n {l11})
bsig_p sig_p 0 v = v(env)*sin(6.283185307179586*3e9*(time-1n))
bsig_n sig_n 0 v = -v(env)*sin(6.283185307179586*3e9*(time-1n))
vrfin_p src_p sig_p 0
rsrc_p src_p rfin_p 50
vrfin_n src_n sig_n 0
rsrc_n src_n rfin_n 50
rterm_p rfin_p 0 50
rterm_n rfin_n 0 50

* STAGE
* The differential input amplitude is v(env). The output amplitude follows the Rapp form on
* that amplitude, and its phase steps by phase_step once the drive passes phase_from. The
* output is scaled by 1 + v(drift), which ramps by drift_early over the third plateau and by
* drift_late over the ninth, so those two levels settle by known amounts.
vdrift drift 0 pwl(0 0 17.5n 0 25n {drift_early} 65.5n {drift_early} 73n {drift_early + drift_late})
bout_p rfout_p 0 v = '0.5*(1 + v(drift))*gain*v(env)/pwr(1 + pwr(gain*v(env)/asat, 2*smooth), 1/(2*smooth))
+ *sin(6.283185307179586*3e9*(time-1n) + (phase + (v(env) > phase_from ? phase_step : 0))*0.017453292519943295)'
bout_n rfout_n 0 v = '-0.5*(1 + v(drift))*gain*v(env)/pwr(1 + pwr(gain*v(env)/asat, 2*smooth), 1/(2*smooth))
+ *sin(6.283185307179586*3e9*(time-1n) + (phase + (v(env) > phase_from ? phase_step : 0))*0.017453292519943295)'
rload rfout_p rfout_n 50

* SUPPLIES
vvdd_pa vdd_pa 0 dc {vdd_pa}
rpa vdd_pa 0 75
vvdd vdd 0 dc {vdd}
rdriver vdd 0 120
epad vdd_pa_pad 0 vol = 'v(vdd_pa) + 0.1*v(rfin_p)'
rvss vss_pad 0 1

* DEVICE NODES
* Each node is a fixed multiple of one input pin, so its peak is known. The worst side differs
* from pair to pair.
.subckt core_nodes in_p in_n vpa
egate_p gate_p 0 in_p 0 2.0
egate_n gate_n 0 in_n 0 1.5
ex_p x_p 0 in_p 0 0.2
ex_n x_n 0 in_n 0 0.8
vcas vcas 0 1.4
.ends core_nodes
.subckt driver_nodes in_p in_n
emid_p mid_p 0 vol = '0.5 + 0.6*v(in_p)'
emid_n mid_n 0 vol = '0.5 + 0.2*v(in_n)'
.ends driver_nodes
.subckt dut_nodes in_p in_n vpa vdd
xcore in_p in_n vpa core_nodes
xdriver in_p in_n driver_nodes
etap_p tap_p 0 vol = 'v(vpa) + 2.0*v(in_p)'
etap_n tap_n 0 vol = 'v(vpa) + 2.4*v(in_n)'
edrv_p drv_p 0 vol = 'v(vdd) + 1.0*v(in_p)'
edrv_n drv_n 0 vol = 'v(vdd) + 1.4*v(in_n)'
.ends dut_nodes
xdut rfin_p rfin_n vdd_pa vdd dut_nodes

.control
set wr_singlescale
set wr_vecnames
tran 1p 89n 0 2p
wrdata large_signal.txt v(rfout_p) v(rfout_n) v(rfin_p) v(rfin_n) i(vrfin_p) i(vrfin_n) v(vdd_pa) i(vvdd_pa) v(vdd) i(vvdd)
+ v(env) v(vdd_pa_pad) v(vss_pad)
+ v(xdut.xcore.gate_p) v(xdut.xcore.gate_n) v(xdut.xcore.x_p) v(xdut.xcore.x_n) v(xdut.xcore.vcas)
+ v(xdut.tap_p) v(xdut.tap_n) v(xdut.xdriver.mid_p) v(xdut.xdriver.mid_n) v(xdut.drv_p) v(xdut.drv_n)
.endc
.end
