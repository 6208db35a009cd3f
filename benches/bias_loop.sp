Eskel VG generator loop gain by double injection
.param iref=100u

* SUPPLIES AND REFERENCE
Vvdd vdd 0 {vdd}
Vvdd_pa vdd_pa 0 {vdd_pa}
Vvdd_pa_ref vdd_pa_ref 0 {vdd_pa}
Iiref 0 iref {iref}

* CODE 16 AT THE DAC BUFFERS
Vtc4 tc4 0 {vdd}
Vtc3 tc3 0 0
Vtc2 tc2 0 0
Vtc1 tc1 0 0
Vtc0 tc0 0 0
Vround round 0 0

* CORE AT QUIESCENT
* The taps and driver nodes sit at their DC levels, which the coils and the driver tank set.
Xbias nb nbd vdd 0 bias
Xcore vdd_pa vdd_pa vdd vdd vg_y vg_x iref nb tc4 tc3 tc2 tc1 tc0 round
+ v_sense v_ref vdd_pa_ref vdd 0 pa_core

* LOOP BREAK
vprobe_y vg_y inject dc 0
iinj 0 inject dc 0 ac 0
vinj inject series dc 0 ac 1
vprobe_x series vg_x dc 0

.control
set wr_singlescale
set wr_vecnames
ac dec 50 1e3 1e10
wrdata bias_loop_v.txt v(vg_y) v(vg_x)
alter vinj acmag=0
alter iinj acmag=1
ac dec 50 1e3 1e10
wrdata bias_loop_i.txt i(vprobe_y) i(vprobe_x)
.endc
.end
