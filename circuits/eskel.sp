.subckt eskel RFIN_P RFIN_N RFOUT_P RFOUT_N VDD VDD_PA VDD_PA_REF VSS IREF
+ TC4 TC3 TC2 TC1 TC0 ROUND STROBE DECISION

* BIAS AND DRIVER
Xbias nb nbd VDD VSS bias
Xdriver RFIN_P RFIN_N drv_p drv_n nbd VDD_PA_REF VDD VSS driver

* CORE WITH REPLICA, VG LOOP, DAC AND REFERENCE
Xcore tap_p tap_n drv_p drv_n vg vg IREF nb
+ TC4 TC3 TC2 TC1 TC0 ROUND v_sense v_ref VDD_PA_REF VDD VSS pa_core

* OUTPUT NETWORK
* Two two-segment halves mirrored about the centre taps, which are the only load on VDD_PA.
Xcoil_p tap_p VDD_PA RFOUT_P autotransformer2
Xcoil_n tap_n VDD_PA RFOUT_N autotransformer2
XCtune_p tap_p VSS cap_cmim w=40u l=40u                       $ with the hv drain, tunes the tap to 3 GHz
XCtune_n tap_n VSS cap_cmim w=40u l=40u

* TRIM COMPARATOR
Xcmp v_sense v_ref STROBE DECISION nb VDD_PA_REF VDD VSS comparator

* WIRE ESTIMATE
Cw_out_p RFOUT_P VSS 100f
Cw_out_n RFOUT_N VSS 100f
.ends eskel
