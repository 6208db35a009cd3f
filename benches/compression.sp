Eskel gain compression at 3.0 GHz after its own trim
.include circuits/eskel.sp
.include benches/lib/trim_logic.inc
.param iref=100u t_release=1.5u t_rf=5u rf_amp=0.03
.include benches/lib/powerup.inc
.include benches/lib/rf_ports.inc

.option method=gear reltol=1e-4
.control
save v(rfout_p) v(rfout_n) v(rfin_p) v(rfin_n) i(vrfin_p) i(vrfin_n)
set wr_singlescale
set wr_vecnames
let level = 0
let points = 0

* DRIVE SWEEP
* One whole power-up and trim a level, because the logic has no state to carry between runs.
foreach amp 0.03 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.85 1.0
  alter @vrfin_p[sin] = [ 0 $amp 3e9 5u 0 0 ]
  alter @vrfin_n[sin] = [ 0 $amp 3e9 5u 0 180 ]
  tran 5n 5.012u 0 5n
  let points = points + length(time)
  set record = "compression_{$&level}.txt"
  wrdata $record v(rfout_p) v(rfout_n) v(rfin_p) v(rfin_n) i(vrfin_p) i(vrfin_n)
  let level = level + 1
  destroy all
end
echo "points = $&points"
.endc
.end
