Eskel core quiescent current at every DAC code
.include circuits/eskel.sp
.param iref=100u t_pa=0 t_hold=1u t_first=3u

.include benches/lib/supplies.inc

* CODE AT THE DAC BUFFERS
* The bits count from code 0 at t_first, one code every t_hold, with 1 ns edges. STROBE and
* ROUND stay low.
Vtc0 tc0 0 pulse(0 {vdd} {t_first+t_hold} 1n 1n {t_hold-1n} {2*t_hold})
Vtc1 tc1 0 pulse(0 {vdd} {t_first+2*t_hold} 1n 1n {2*t_hold-1n} {4*t_hold})
Vtc2 tc2 0 pulse(0 {vdd} {t_first+4*t_hold} 1n 1n {4*t_hold-1n} {8*t_hold})
Vtc3 tc3 0 pulse(0 {vdd} {t_first+8*t_hold} 1n 1n {8*t_hold-1n} {16*t_hold})
Vtc4 tc4 0 pulse(0 {vdd} {t_first+16*t_hold} 1n 1n {16*t_hold-1n} {32*t_hold})
Vround round 0 0
Vstrobe strobe 0 0

* RF PORTS AT REST
Rin_p rfin_p 0 50
Rin_n rfin_n 0 50
Rload rfout_p rfout_n 50

Xdut rfin_p rfin_n rfout_p rfout_n vdd vdd_pa vdd_pa_ref 0 iref tc4 tc3 tc2 tc1 tc0 round strobe decision eskel

.csparam t_hold={t_hold}
.csparam t_first={t_first}
.option method=gear reltol=1e-4
.control
save i(vvdd_pa) v(tc4) v(tc3) v(tc2) v(tc1) v(tc0) v(vdd)
let t_stop = t_first + 32 * t_hold
tran 5n $&t_stop 0 5n
let points = length(time)
echo "points = $&points"

* CODES
* Each code is read over the last 60% of its hold, after the VG loop has settled. The bits are
* read back at the same time, so a source that did not count fails the run.
let code = 0
let bits_wrong = 0
let step_min = 1e3
let step_max = -1e3
while code < 32
  let t_from = t_first + (code + 0.4) * t_hold
  let t_to = t_first + (code + 1) * t_hold - 5n
  unlet i_code
  meas tran i_code avg i(vvdd_pa) from=$&t_from to=$&t_to
  meas tran b4 find v(tc4) at=$&t_to
  meas tran b3 find v(tc3) at=$&t_to
  meas tran b2 find v(tc2) at=$&t_to
  meas tran b1 find v(tc1) at=$&t_to
  meas tran b0 find v(tc0) at=$&t_to
  let half = v(vdd)[0] / 2
  let read = 16*(b4 gt half) + 8*(b3 gt half) + 4*(b2 gt half) + 2*(b1 gt half) + (b0 gt half)
  if read ne code
    let bits_wrong = bits_wrong + 1
  end
  let iq = -1000 * i_code
  echo "iq_ma_code$&code = $&iq"
  if code = 0
    let iq_0 = iq
  else
    let step = iq - iq_last
    if step < step_min
      let step_min = step
    end
    if step > step_max
      let step_max = step
    end
  end
  if code = 16
    let iq_16 = iq
  end
  let iq_last = iq
  let code = code + 1
end
let iq_31 = iq_last

* STEPS AND SPAN
let step_mean = (iq_31 - iq_0) / 31
let step_max_over_mean = step_max / step_mean
let step_min_over_mean = step_min / step_mean
let span_low_pct = 100 * (iq_0 / iq_16 - 1)
let span_high_pct = 100 * (iq_31 / iq_16 - 1)
echo "iq_code0_ma = $&iq_0"
echo "iq_code16_ma = $&iq_16"
echo "iq_code31_ma = $&iq_31"
echo "step_mean_ma = $&step_mean"
echo "step_max_over_mean = $&step_max_over_mean"
echo "step_min_over_mean = $&step_min_over_mean"
echo "span_low_pct = $&span_low_pct"
echo "span_high_pct = $&span_high_pct"
echo "bits_wrong = $&bits_wrong"
.endc
.end
