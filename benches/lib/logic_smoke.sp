* trim logic and comparator smoke run
.include ../../circuits/comparator.sp
.include trim_logic.inc
.option method=gear reltol=1e-4

* SUPPLY AND CONTROLS
Vdd vdd 0 {vdd}
Vclk clk 0 pulse(0 {vdd} 20n 100p 100p 49.9n 100n)
Vrst rst_n 0 pwl(0 0 200n 0 200.1n {vdd})
Vovr override_en 0 pwl(0 0 4u 0 4.0001u {vdd} 4.8u {vdd} 4.8001u 0)

* CODE LADDER
* An R-2R ladder of 800 ohm rppd units turns TRIM_CODE into vdd * code / 32 behind 800 ohm,
* and two units to VDD lift it to vdd * (2/3 + code/96) at INN. INP sits half an LSB above
* code 21, so every search ends at 21. Equal capacitors on both inputs keep the kickback
* common mode, as in the sense and reference networks.
XRT1 n0 t1 0 rppd w=3u l=9u
XRT2 t1 0 0 rppd w=3u l=9u
XRB0A tc0 b0 0 rppd w=3u l=9u
XRB0B b0 n0 0 rppd w=3u l=9u
XRS1 n0 n1 0 rppd w=3u l=9u
XRB1A tc1 b1 0 rppd w=3u l=9u
XRB1B b1 n1 0 rppd w=3u l=9u
XRS2 n1 n2 0 rppd w=3u l=9u
XRB2A tc2 b2 0 rppd w=3u l=9u
XRB2B b2 n2 0 rppd w=3u l=9u
XRS3 n2 n3 0 rppd w=3u l=9u
XRB3A tc3 b3 0 rppd w=3u l=9u
XRB3B b3 n3 0 rppd w=3u l=9u
XRS4 n3 ladder 0 rppd w=3u l=9u
XRB4A tc4 b4 0 rppd w=3u l=9u
XRB4B b4 ladder 0 rppd w=3u l=9u
XRU1 vdd ladder 0 rppd w=3u l=9u
XRU2 vdd ladder 0 rppd w=3u l=9u
Vinp inp_src 0 {vdd * 85.5 / 96}
XRP inp_src inp 0 rppd w=3u l=9u
XCP inp 0 cap_cmim w=58u l=58u
XCN ladder 0 cap_cmim w=58u l=58u

Xcmp inp ladder strobe decision vdd 0 comparator
Xlogic clk rst_n decision override_en vdd vdd vdd vdd vdd tc4 tc3 tc2 tc1 tc0 round strobe done
+ vdd 0 trim_logic

.control
save v(tc4) v(tc3) v(tc2) v(tc1) v(tc0) v(done) v(round) v(strobe) v(decision) v(vdd) v(ladder) v(inp)
tran 1n 8.5u 0 5n
let half = v(vdd)[0] / 2
let code = 16 * (v(tc4) gt half) + 8 * (v(tc3) gt half) + 4 * (v(tc2) gt half) + 2 * (v(tc1) gt half) + (v(tc0) gt half)
meas tran first_done when v(done)=half rise=1
meas tran first_code find code at=3.9u
meas tran override_code find code at=4.6u
meas tran override_done max v(done) from=4.4u to=4.7u
meas tran override_strobe max v(strobe) from=4.1u to=4.9u
meas tran restart_done max v(done) from=4.9u to=7.8u
meas tran second_done when v(done)=half rise=2
meas tran second_code find code at=8.4u
meas tran done_level max v(done)
meas tran fifth_strobe when v(strobe)=half rise=5
meas tran sixth_strobe when v(strobe)=half rise=6
let points = length(time)
echo "smoke_points = $&points"
.endc
.end
