Eskel core quiescent current at the DAC end codes
.include circuits/eskel.sp
.param iref=100u t_pa=0 code=16

.include benches/lib/supplies.inc

* CODE AT THE DAC BUFFERS
* The bits follow the supply ramp, and STROBE stays low.
Vtc4 tc4 0 pwl(0 0 0.5u {vdd*floor(code/16)})
Vtc3 tc3 0 pwl(0 0 0.5u {vdd*(floor(code/8)-2*floor(code/16))})
Vtc2 tc2 0 pwl(0 0 0.5u {vdd*(floor(code/4)-2*floor(code/8))})
Vtc1 tc1 0 pwl(0 0 0.5u {vdd*(floor(code/2)-2*floor(code/4))})
Vtc0 tc0 0 pwl(0 0 0.5u {vdd*(code-2*floor(code/2))})
Vround round 0 0
Vstrobe strobe 0 0

* RF PORTS AT REST
Rin_p rfin_p 0 50
Rin_n rfin_n 0 50
Rload rfout_p rfout_n 50

Xdut rfin_p rfin_n rfout_p rfout_n vdd vdd_pa vdd_pa_ref 0 iref tc4 tc3 tc2 tc1 tc0 round strobe decision eskel

.option method=gear reltol=1e-4
.control
save i(vvdd_pa) v(tc4) v(tc3) v(tc2) v(tc1) v(tc0) v(xdut.vg)

* CODE 0
alterparam code=0
reset
tran 5n 3u 0 5n
let points = length(time)
echo "points = $&points"
meas tran i_code0 avg i(vvdd_pa) from=2.5u to=3u
meas tran vg_code0 avg v(xdut.vg) from=2.5u to=3u
meas tran bits_code0 find v(tc4) at=3u
let iq_code0_ma = -1000*i_code0
echo "iq_code0_ma = $&iq_code0_ma"
echo "vg_code0_v = $&vg_code0"

* CODE 16
alterparam code=16
reset
tran 5n 3u 0 5n
let points = length(time)
echo "points = $&points"
meas tran i_code16 avg i(vvdd_pa) from=2.5u to=3u
meas tran vg_code16 avg v(xdut.vg) from=2.5u to=3u
meas tran bits_code16 find v(tc4) at=3u
let iq_code16_ma = -1000*i_code16
echo "iq_code16_ma = $&iq_code16_ma"
echo "vg_code16_v = $&vg_code16"

* CODE 31
alterparam code=31
reset
tran 5n 3u 0 5n
let points = length(time)
echo "points = $&points"
meas tran i_code31 avg i(vvdd_pa) from=2.5u to=3u
meas tran vg_code31 avg v(xdut.vg) from=2.5u to=3u
meas tran bits_code31 find v(tc0) at=3u
let iq_code31_ma = -1000*i_code31
echo "iq_code31_ma = $&iq_code31_ma"
echo "vg_code31_v = $&vg_code31"

* CODE CHECK
* The bit sources must have followed alterparam, or the three runs are one code.
let code_check = (tran1.bits_code0 lt 0.1) * (tran2.bits_code16 gt 1) * (tran3.bits_code31 gt 1)
echo "code_check = $&code_check"
.endc
.end
