Eskel comparator trip point with the sense and reference networks
.include circuits/comparator.sp
.option method=gear reltol=1e-4

* SUPPLIES
Vdd vdd 0 {vdd}
Vpa vdd_pa_ref 0 {vdd_pa}

* SENSE AND REFERENCE NETWORKS
* One 800 ohm rppd unit (w 2u, l 5.92u) throughout, R_S four in parallel, R_REF five in series
XRS1 vdd_pa_ref v_sense 0 rppd w=2u l=5.92u
XRS2 vdd_pa_ref v_sense 0 rppd w=2u l=5.92u
XRS3 vdd_pa_ref v_sense 0 rppd w=2u l=5.92u
XRS4 vdd_pa_ref v_sense 0 rppd w=2u l=5.92u
XRR1 vdd_pa_ref ref1 0 rppd w=2u l=5.92u
XRR2 ref1 ref2 0 rppd w=2u l=5.92u
XRR3 ref2 ref3 0 rppd w=2u l=5.92u
XRR4 ref3 ref4 0 rppd w=2u l=5.92u
XRR5 ref4 v_ref 0 rppd w=2u l=5.92u
XCS v_sense 0 cap_cmim w=58u l=58u
XCR v_ref 0 cap_cmim w=58u l=58u

* BENCH CURRENTS
* Irep stands in for the replica and is stepped by the control loop. Ipre moves V_SENSE by
* 30 mV for the first strobe so that the latch starts from the opposite decision.
Irep v_sense 0 dc 2m
Iref v_ref 0 dc 100u
Ipre 0 v_sense pulse(150u 0 60n 100p 100p 1 2)

* STROBE
Vstb strobe_src 0 pulse(0 {vdd} 50n 50p 50p 50n 100n)
XRSTB strobe_src strobe 0 rppd w=3u l=2u

Xcmp v_sense v_ref strobe decision vdd 0 comparator

.control
save v(v_sense) v(v_ref) v(strobe) v(decision) v(vdd) v(vdd_pa_ref)

* NETWORK
* Ipre adds 150 uA into V_SENSE at the operating point.
op
let drop_sense = v(vdd_pa_ref) - v(v_sense)
let drop_ref = v(vdd_pa_ref) - v(v_ref)
setplot const
let r_sense = op1.drop_sense / (2m - 150u)
let i_zero = op1.drop_ref / r_sense
let i_step = 1m / r_sense
echo "r_sense_ohm = $&r_sense"
let i_zero_ma = 1e3 * i_zero
echo "i_zero_ma = $&i_zero_ma"

* STEP SWEEP
* Each run raises the replica current by one step from V_SENSE - V_REF = +12 mV, and the
* sweep stops at the first run that ends at decision 1. Loop values live in the const plot.
let i_low = 0
let i_high = 0
let diff_low = 0
let diff_high = 0
let found = 0
let failed = 0
let step = -12
while step <= 12
  let i_test = i_zero + step * i_step
  alter @irep[dc] = i_test
  tran 50p 250n 0 50p
  meas tran first find v(decision) at=140n
  meas tran last find v(decision) at=245n
  meas tran sense find v(v_sense) at=145n
  meas tran ref find v(v_ref) at=145n
  setplot const
  let half = tran1.v(vdd)[0] / 2
  if tran1.first > half
    let failed = 1
    break
  end
  if tran1.last > half
    let i_high = i_test
    let diff_high = tran1.sense - tran1.ref
    let found = 1
    break
  end
  let i_low = i_test
  let diff_low = tran1.sense - tran1.ref
  destroy tran1
  let step = step + 1
end
if failed = 1
  echo "Error: the latch did not start at decision 0"
end
if found = 0
  echo "Error: no decision 1 within the sweep"
end
if i_low = 0
  echo "Error: the sweep started below the trip point"
end
destroy tran1

* BISECTION
let count = 0
while count < 6
  let i_test = (i_low + i_high) / 2
  alter @irep[dc] = i_test
  tran 50p 250n 0 50p
  meas tran last find v(decision) at=245n
  meas tran sense find v(v_sense) at=145n
  meas tran ref find v(v_ref) at=145n
  setplot const
  if tran1.last > half
    let i_high = i_test
    let diff_high = tran1.sense - tran1.ref
  else
    let i_low = i_test
    let diff_low = tran1.sense - tran1.ref
  end
  destroy tran1
  let count = count + 1
end
let trip = 1e3 * (diff_low + diff_high) / 2
echo "trip_mv = $&trip"

* DECISION DELAY
* From the strobe edge to DECISION, 0.5 mV beyond the trip point on either side. The
* falling case starts the latch at decision 1.
let i_trip = (i_low + i_high) / 2
let i_test = i_trip + 0.5 * i_step
alter @irep[dc] = i_test
tran 50p 250n 0 50p
meas tran rise_delay trig v(strobe) val=half rise=2 targ v(decision) val=half td=140n rise=1
meas tran kick_sense min v(v_sense) from=150n to=250n
meas tran kick_ref min v(v_ref) from=150n to=250n
meas tran sense find v(v_sense) at=145n
meas tran ref find v(v_ref) at=145n
setplot const
let delay_rise = 1e9 * tran1.rise_delay
let kick_sense = 1e3 * (tran1.sense - tran1.kick_sense)
let kick_ref = 1e3 * (tran1.ref - tran1.kick_ref)
destroy tran1
let i_test = i_trip - 0.5 * i_step
alter @irep[dc] = i_test
alter @ipre[pulse] = [ -150u 0 60n 100p 100p 1 2 ]
tran 50p 250n 0 50p
meas tran fall_delay trig v(strobe) val=half rise=2 targ v(decision) val=half td=140n fall=1
setplot const
let delay_fall = 1e9 * tran1.fall_delay
echo "delay_rise_ns = $&delay_rise"
echo "delay_fall_ns = $&delay_fall"
echo "kick_sense_mv = $&kick_sense"
echo "kick_ref_mv = $&kick_ref"
.endc
.end
