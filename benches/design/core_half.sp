Eskel core with its tap load under ideal 3.0 GHz gate drive
.param iref=100u drv_amp=0.5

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

* GATE DRIVE
Vdrv_p drv_src_p 0 dc {vdd} sin({vdd} {drv_amp} 3e9 0 0 0)
Rdrv_p drv_src_p drv_p 1
Vdrv_n drv_src_n 0 dc {vdd} sin({vdd} {drv_amp} 3e9 0 0 180)
Rdrv_n drv_src_n drv_n 1

* CORE, VG LOOP CLOSED
Xbias nb nbd vdd 0 bias
Xcore drain_p drain_n drv_p drv_n vg vg iref nb tc4 tc3 tc2 tc1 tc0 round
+ v_sense v_ref vdd_pa_ref vdd 0 pa_core

* TAP LOAD
Vdrain_p tap_p drain_p 0                                        $ hv drain current of the p side
Vdrain_n tap_n drain_n 0
Xcoil_p tap_p vdd_pa out_p autotransformer2
Xcoil_n tap_n vdd_pa out_n autotransformer2
XCtune_p tap_p 0 cap_cmim w=40u l=40u
XCtune_n tap_n 0 cap_cmim w=40u l=40u
Cw_out_p out_p 0 100f
Cw_out_n out_n 0 100f
Rload out_p out_n 50

.option method=gear reltol=1e-4
.control
save v(out_p) v(out_n) i(vdrain_p) i(vdrain_n) v(tap_p) v(xcore.vcas) v(xcore.x_p)
tran 2p 200n 0 2p
let points = length(time)
echo "points = $&points"

* SETTLING AND STRESS
meas tran vcas_mid avg v(xcore.vcas) from=140n to=150n
meas tran vcas_end avg v(xcore.vcas) from=190n to=200n
meas tran tap_peak max v(tap_p) from=190n to=200n
meas tran x_peak max v(xcore.x_p) from=190n to=200n
echo "vcas_mid_v = $&vcas_mid"
echo "vcas_end_v = $&vcas_end"
echo "tap_peak_v = $&tap_peak"
echo "lv_drain_peak_v = $&x_peak"

set wr_singlescale
set wr_vecnames
wrdata core_half.txt v(out_p) v(out_n) i(vdrain_p) i(vdrain_n)
.endc
.end
