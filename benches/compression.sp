Eskel gain compression at 3.0 GHz after its own trim
.include circuits/eskel.sp
.include benches/lib/trim_logic.inc
.param iref=100u t_pa=0 t_release=1.5u
.include benches/lib/powerup.inc
.include benches/lib/package.inc

* STEPPED SOURCE
* After DONE the drive steps every 10 ns, from 5 us on, through sixteen levels. Each level gets
* 30 periods, and the last ten are measured. The class-AB gain expands by about 6 dB
* before it compresses, so the sweep runs well past the saturation drive.
Venv env 0 pwl(0 0 5u 0
+ 5.00u 0.005 5.01u 0.005 5.01u 0.01 5.02u 0.01 5.02u 0.02 5.03u 0.02
+ 5.03u 0.04 5.04u 0.04 5.04u 0.06 5.05u 0.06 5.05u 0.08 5.06u 0.08
+ 5.06u 0.1 5.07u 0.1 5.07u 0.13 5.08u 0.13 5.08u 0.16 5.09u 0.16
+ 5.09u 0.2 5.10u 0.2 5.10u 0.25 5.11u 0.25 5.11u 0.3 5.12u 0.3
+ 5.12u 0.4 5.13u 0.4 5.13u 0.5 5.14u 0.5 5.14u 0.7 5.15u 0.7
+ 5.15u 1.0 5.16u 1.0)
Bsig_p sig_p 0 v = v(env)*sin(6.283185307179586*3e9*(time-5u))
Bsig_n sig_n 0 v = -v(env)*sin(6.283185307179586*3e9*(time-5u))
Vrfin_p src_p sig_p 0
Rsrc_p src_p rfin_p 50
Vrfin_n src_n sig_n 0
Rsrc_n src_n rfin_n 50
Rload rfout_p rfout_n 50

.option method=gear reltol=1e-4
.control
save v(rfout_p) v(rfout_n) v(rfin_p) v(rfin_n) i(vrfin_p) i(vrfin_n)
tran 5n 5.16u 0 5n
let points = length(time)
echo "points = $&points"
set wr_singlescale
set wr_vecnames
wrdata compression_steps.txt v(rfout_p) v(rfout_n) v(rfin_p) v(rfin_n) i(vrfin_p) i(vrfin_n)
.endc
.end
