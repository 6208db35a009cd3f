Eskel comparator trip point with the sense and reference networks
.include circuits/comparator.sp
.param iref=100u cm=1.1
.csparam cm={cm}
.option method=gear reltol=1e-4

* SUPPLIES AND TAIL BIAS
* NB comes from a copy of pa_core's IREF input, lv unit diode under hv unit diode.
Vdd vdd 0 {vdd}
Vpa vdd_pa_ref 0 {vdd_pa}
Iiref 0 iref {iref}
XMin nb nb 0 0 sg13_lv_nmos w=2u l=4u m=26
XMinc iref iref nb 0 sg13_hv_nmos w=3u l=0.45u m=26

* SENSE AND REFERENCE NETWORKS
* pa_core's 800 ohm rppd unit (w 2u, l 5.92u) throughout. R_S is four in parallel, R_REF five
* series groups of four.
XRS1 vdd_pa_ref v_sense 0 rppd w=2u l=5.92u
XRS2 vdd_pa_ref v_sense 0 rppd w=2u l=5.92u
XRS3 vdd_pa_ref v_sense 0 rppd w=2u l=5.92u
XRS4 vdd_pa_ref v_sense 0 rppd w=2u l=5.92u
XRR1a vdd_pa_ref ref1 0 rppd w=2u l=5.92u
XRR1b vdd_pa_ref ref1 0 rppd w=2u l=5.92u
XRR1c vdd_pa_ref ref1 0 rppd w=2u l=5.92u
XRR1d vdd_pa_ref ref1 0 rppd w=2u l=5.92u
XRR2a ref1 ref2 0 rppd w=2u l=5.92u
XRR2b ref1 ref2 0 rppd w=2u l=5.92u
XRR2c ref1 ref2 0 rppd w=2u l=5.92u
XRR2d ref1 ref2 0 rppd w=2u l=5.92u
XRR3a ref2 ref3 0 rppd w=2u l=5.92u
XRR3b ref2 ref3 0 rppd w=2u l=5.92u
XRR3c ref2 ref3 0 rppd w=2u l=5.92u
XRR3d ref2 ref3 0 rppd w=2u l=5.92u
XRR4a ref3 ref4 0 rppd w=2u l=5.92u
XRR4b ref3 ref4 0 rppd w=2u l=5.92u
XRR4c ref3 ref4 0 rppd w=2u l=5.92u
XRR4d ref3 ref4 0 rppd w=2u l=5.92u
XRR5a ref4 v_ref 0 rppd w=2u l=5.92u
XRR5b ref4 v_ref 0 rppd w=2u l=5.92u
XRR5c ref4 v_ref 0 rppd w=2u l=5.92u
XRR5d ref4 v_ref 0 rppd w=2u l=5.92u
XCS v_sense 0 cap_cmim w=58u l=58u
XCR v_ref 0 cap_cmim w=58u l=58u

* BENCH CURRENTS
* Irep stands in for the replica and Iref for the reference copy. The control section sets
* Iref so that V_REF sits at the common mode cm. Ipre moves V_SENSE by 30 mV for the first
* strobe, upward or downward, so that the latch starts from the chosen decision.
Irep v_sense 0 dc 2m
Iref v_ref 0 dc 400u
Ipre 0 v_sense pulse(150u 0 60n 100p 100p 1 2)

* STROBE
Vstb strobe_src 0 pulse(0 {vdd} 50n 50p 50p 50n 100n)
XRSTB strobe_src strobe 0 rppd w=3u l=2u

Xcmp v_sense v_ref strobe decision nb vdd_pa_ref vdd 0 comparator

.control
save v(v_sense) v(v_ref) v(strobe) v(decision) v(vdd) v(vdd_pa_ref)

* NETWORK
* One operating point gives both resistances, with Ipre adding 150 uA into V_SENSE.
op
let drop_sense = v(vdd_pa_ref) - v(v_sense)
let drop_ref = v(vdd_pa_ref) - v(v_ref)
let rail = v(vdd_pa_ref)
setplot const
let r_sense = op1.drop_sense / (2m - 150u)
let r_ref = op1.drop_ref / 400u
let i_ref = (op1.rail - cm) / r_ref
let i_zero = i_ref * r_ref / r_sense
let i_step = 1m / r_sense
alter @iref[dc] = i_ref
let cm_mv = 1e3 * cm
let i_ref_ua = 1e6 * i_ref
echo "cm_mv = $&cm_mv"
echo "r_sense_ohm = $&r_sense"
echo "r_ref_ohm = $&r_ref"
echo "i_ref_ua = $&i_ref_ua"

* TWO APPROACHES
* Pass 0 starts each strobe pair from decision 0 and raises the replica current from
* V_SENSE - V_REF = +12 mV, pass 1 starts from decision 1 and lowers it from -12 mV. Each
* pass stops at the first run that ends at the other decision and then bisects six times.
* Loop values live in the const plot.
let failed = 0
let pass = 0
let trip_from0 = 0
let trip_from1 = 0
while pass < 2
  if pass = 0
    alter @ipre[pulse] = [ 150u 0 60n 100p 100p 1 2 ]
  else
    alter @ipre[pulse] = [ -150u 0 60n 100p 100p 1 2 ]
  end
  let start = pass
  let i_low = 0
  let i_high = 0
  let diff_low = 0
  let diff_high = 0
  let found = 0
  let step = -12
  while step <= 12
    if pass = 0
      let i_test = i_zero + step * i_step
    else
      let i_test = i_zero - step * i_step
    end
    alter @irep[dc] = i_test
    tran 50p 250n 0 50p
    meas tran first find v(decision) at=140n
    meas tran last find v(decision) at=245n
    meas tran sense find v(v_sense) at=145n
    meas tran ref find v(v_ref) at=145n
    setplot const
    let half = tran1.v(vdd)[0] / 2
    let first_high = tran1.first gt half
    let last_high = tran1.last gt half
    if first_high ne start
      echo "Error: the latch did not start at the chosen decision"
      let failed = 1
      break
    end
    if last_high ne start
      let found = 1
    end
    if last_high = 1
      let i_high = i_test
      let diff_high = tran1.sense - tran1.ref
    else
      let i_low = i_test
      let diff_low = tran1.sense - tran1.ref
    end
    destroy tran1
    if found = 1
      break
    end
    let step = step + 1
  end
  if found = 0
    echo "Error: no change of decision within the sweep"
    let failed = 1
  end
  if i_low = 0
    echo "Error: no run at decision 0"
    let failed = 1
  end
  if i_high = 0
    echo "Error: no run at decision 1"
    let failed = 1
  end
  if failed = 1
    break
  end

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
  if pass = 0
    let trip_from0 = 1e3 * (diff_low + diff_high) / 2
    let i_trip = (i_low + i_high) / 2
  else
    let trip_from1 = 1e3 * (diff_low + diff_high) / 2
  end
  let pass = pass + 1
end
if failed = 0
  echo "trip_from0_mv = $&trip_from0"
  echo "trip_from1_mv = $&trip_from1"
end

* DECISION DELAY
* From the strobe edge to DECISION, 0.5 mV beyond the pass-0 trip point on either side. The
* falling case starts the latch at decision 1.
let i_test = i_trip + 0.5 * i_step
alter @irep[dc] = i_test
alter @ipre[pulse] = [ 150u 0 60n 100p 100p 1 2 ]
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
