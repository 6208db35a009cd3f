Eskel replica over core current and reference copy over IREF at code 16
.include circuits/eskel.sp
.param iref=100u t_pa=0
.csparam iref_source={iref}                                  $ the node iref names a vector once saved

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

* R_S AND R_REF COPIES
* R_S and the replica drain share a node inside pa_core, so no source can be put in series
* with either, and the same holds for R_REF and the reference copy. Copies of both networks,
* made of the same rppd units with the same bulk, are held by followers at exactly the
* voltages of pa_core's network ends. At DC neither V_SENSE nor V_REF has another path, so the
* copies carry the replica and reference currents. The followers only read the nodes and
* carry nothing into the circuit.
Etop copy_top 0 vdd_pa_ref 0 1
Ebottom copy_bottom 0 xdut.v_sense 0 1
Vcopy copy_top copy_in 0
XRc1 copy_in copy_bottom 0 rppd w=2u l=5.92u
XRc2 copy_in copy_bottom 0 rppd w=2u l=5.92u
XRc3 copy_in copy_bottom 0 rppd w=2u l=5.92u
XRc4 copy_in copy_bottom 0 rppd w=2u l=5.92u
Eref_top ref_top 0 vdd_pa_ref 0 1
Eref_bottom ref_bottom 0 xdut.v_ref 0 1
Vref_copy ref_top ref_in 0
XRrc1a ref_in rc1 0 rppd w=2u l=5.92u
XRrc1b ref_in rc1 0 rppd w=2u l=5.92u
XRrc1c ref_in rc1 0 rppd w=2u l=5.92u
XRrc1d ref_in rc1 0 rppd w=2u l=5.92u
XRrc2a rc1 rc2 0 rppd w=2u l=5.92u
XRrc2b rc1 rc2 0 rppd w=2u l=5.92u
XRrc2c rc1 rc2 0 rppd w=2u l=5.92u
XRrc2d rc1 rc2 0 rppd w=2u l=5.92u
XRrc3a rc2 rc3 0 rppd w=2u l=5.92u
XRrc3b rc2 rc3 0 rppd w=2u l=5.92u
XRrc3c rc2 rc3 0 rppd w=2u l=5.92u
XRrc3d rc2 rc3 0 rppd w=2u l=5.92u
XRrc4a rc3 rc4 0 rppd w=2u l=5.92u
XRrc4b rc3 rc4 0 rppd w=2u l=5.92u
XRrc4c rc3 rc4 0 rppd w=2u l=5.92u
XRrc4d rc3 rc4 0 rppd w=2u l=5.92u
XRrc5a rc4 ref_bottom 0 rppd w=2u l=5.92u
XRrc5b rc4 ref_bottom 0 rppd w=2u l=5.92u
XRrc5c rc4 ref_bottom 0 rppd w=2u l=5.92u
XRrc5d rc4 ref_bottom 0 rppd w=2u l=5.92u

.option method=gear reltol=1e-4
.control
save i(vvdd_pa) i(vvdd_pa_ref) i(vcopy) i(vref_copy) v(vdd_pa_ref) v(xdut.v_sense) v(xdut.v_ref) v(iref)
tran 5n 3u 0 5n
let points = length(time)
echo "points = $&points"
meas tran i_core avg i(vvdd_pa) from=2.5u to=3u
meas tran i_replica avg i(vcopy) from=2.5u to=3u
meas tran i_copy avg i(vref_copy) from=2.5u to=3u
meas tran v_top avg v(vdd_pa_ref) from=2.5u to=3u
meas tran i_ref_pin avg i(vvdd_pa_ref) from=2.5u to=3u
meas tran v_sense avg v(xdut.v_sense) from=2.5u to=3u
meas tran v_ref avg v(xdut.v_ref) from=2.5u to=3u
meas tran iref_pin_v avg v(iref) from=2.5u to=3u
let core_ma = -1000*i_core
let replica_ma = 1000*i_replica
let vdd_pa_ref_ma = -1000*i_ref_pin
let replica_ratio = replica_ma/core_ma
let sense_minus_ref_mv = 1000*(v_sense - v_ref)

* TRIM TARGET
* The copy is 103 units against the IREF diode's 26. The target is the core current at which
* V_SENSE meets V_REF, with the replica ratio held.
let copy_over_iref = i_copy / iref_source
let copy_error_pct = 100 * (copy_over_iref / (103 / 26) - 1)
let target_ma = core_ma * (v_top - v_ref) / (v_top - v_sense)
let target_error_pct = 100 * (target_ma / (200e3 * iref_source) - 1)
echo "core_ma = $&core_ma"
echo "replica_ma = $&replica_ma"
echo "vdd_pa_ref_ma = $&vdd_pa_ref_ma"
echo "replica_ratio = $&replica_ratio"
echo "sense_minus_ref_mv = $&sense_minus_ref_mv"
echo "copy_over_iref = $&copy_over_iref"
echo "copy_error_pct = $&copy_error_pct"
echo "target_ma = $&target_ma"
echo "target_error_pct = $&target_error_pct"
echo "iref_pin = $&iref_pin_v"
.endc
.end
