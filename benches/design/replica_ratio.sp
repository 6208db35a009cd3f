Eskel replica current over core current at code 16
.include circuits/eskel.sp
.param iref=100u t_pa=0

.include benches/lib/supplies.inc

* CODE 16, STROBE LOW
Vtc4 tc4 0 pwl(0 0 0.5u {vdd})
Vtc3 tc3 0 0
Vtc2 tc2 0 0
Vtc1 tc1 0 0
Vtc0 tc0 0 0
Vround round 0 0
Vstrobe strobe 0 0

* RF PORTS AT REST
Rin_p rfin_p 0 50
Rin_n rfin_n 0 50
Rload rfout_p rfout_n 50

Xdut rfin_p rfin_n rfout_p rfout_n vdd vdd_pa vdd_pa_ref 0 iref tc4 tc3 tc2 tc1 tc0 round strobe decision eskel

* R_S COPY
* R_S and the replica drain share a node inside pa_core, so no source can be put in series
* with either. A copy of the R_S network, made of the same four rppd units with the same bulk,
* is held by two followers at exactly the voltages of pa_core's R_S ends. At DC the V_SENSE
* node has no other path, so the copy's current is the replica current. The followers only
* read the two nodes and carry nothing into the circuit.
Etop copy_top 0 vdd_pa_ref 0 1
Ebottom copy_bottom 0 xdut.v_sense 0 1
Vcopy copy_top copy_in 0
XRc1 copy_in copy_bottom 0 rppd w=2u l=5.92u
XRc2 copy_in copy_bottom 0 rppd w=2u l=5.92u
XRc3 copy_in copy_bottom 0 rppd w=2u l=5.92u
XRc4 copy_in copy_bottom 0 rppd w=2u l=5.92u

.option method=gear reltol=1e-4
.control
save i(vvdd_pa) i(vvdd_pa_ref) i(vcopy) v(vdd_pa_ref) v(xdut.v_sense) v(xdut.v_ref)
tran 5n 3u 0 5n
let points = length(time)
echo "points = $&points"
meas tran i_core avg i(vvdd_pa) from=2.5u to=3u
meas tran i_replica avg i(vcopy) from=2.5u to=3u
meas tran i_ref_pin avg i(vvdd_pa_ref) from=2.5u to=3u
meas tran v_sense avg v(xdut.v_sense) from=2.5u to=3u
meas tran v_ref avg v(xdut.v_ref) from=2.5u to=3u
let core_ma = -1000*i_core
let replica_ma = 1000*i_replica
let vdd_pa_ref_ma = -1000*i_ref_pin
let replica_ratio = replica_ma/core_ma
let sense_minus_ref_mv = 1000*(v_sense - v_ref)
echo "core_ma = $&core_ma"
echo "replica_ma = $&replica_ma"
echo "vdd_pa_ref_ma = $&vdd_pa_ref_ma"
echo "replica_ratio = $&replica_ratio"
echo "sense_minus_ref_mv = $&sense_minus_ref_mv"
.endc
.end
