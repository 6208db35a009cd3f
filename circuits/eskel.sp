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

* TAP TUNING
* The tuning MIMs meet at tune_cm, which carries no differential current, so its resistor
* damps only the common mode of the taps. The floating load gives that mode no loss of its
* own, and without the resistor its impedance peaks at about 25 ohm near 2.8 GHz.
XCtune_p tap_p tune_cm cap_cmim w=40u l=40u                   $ with the hv drain, tunes the tap to 3 GHz
XCtune_n tap_n tune_cm cap_cmim w=40u l=40u
XRtune_cm tune_cm VSS VSS rppd w=20u l=0.5u                   $ about 10 ohm, near the MIM reactance at 3 GHz

* CENTRE-TAP DECOUPLING
* 48 units of 75 um, about 405 pF, against the 2 nH of the VDD_PA and VSS bond wires in
* series, which the RF onset excites with a current step of up to 0.23 A. The 36 units behind
* six 10 ohm resistors damp that loop, and the 12 plain units take the second harmonic.
XCpa1 VDD_PA VSS cap_cmim w=75u l=75u
XCpa2 VDD_PA VSS cap_cmim w=75u l=75u
XCpa3 VDD_PA VSS cap_cmim w=75u l=75u
XCpa4 VDD_PA VSS cap_cmim w=75u l=75u
XCpa5 VDD_PA VSS cap_cmim w=75u l=75u
XCpa6 VDD_PA VSS cap_cmim w=75u l=75u
XCpa7 VDD_PA VSS cap_cmim w=75u l=75u
XCpa8 VDD_PA VSS cap_cmim w=75u l=75u
XCpa9 VDD_PA VSS cap_cmim w=75u l=75u
XCpa10 VDD_PA VSS cap_cmim w=75u l=75u
XCpa11 VDD_PA VSS cap_cmim w=75u l=75u
XCpa12 VDD_PA VSS cap_cmim w=75u l=75u
XRpa_d1 pa_d1 VSS VSS rppd w=20u l=0.5u                       $ 10 ohm a group, 1.7 ohm in all
XCpa_d1_1 VDD_PA pa_d1 cap_cmim w=75u l=75u
XCpa_d1_2 VDD_PA pa_d1 cap_cmim w=75u l=75u
XCpa_d1_3 VDD_PA pa_d1 cap_cmim w=75u l=75u
XCpa_d1_4 VDD_PA pa_d1 cap_cmim w=75u l=75u
XCpa_d1_5 VDD_PA pa_d1 cap_cmim w=75u l=75u
XCpa_d1_6 VDD_PA pa_d1 cap_cmim w=75u l=75u
XRpa_d2 pa_d2 VSS VSS rppd w=20u l=0.5u
XCpa_d2_1 VDD_PA pa_d2 cap_cmim w=75u l=75u
XCpa_d2_2 VDD_PA pa_d2 cap_cmim w=75u l=75u
XCpa_d2_3 VDD_PA pa_d2 cap_cmim w=75u l=75u
XCpa_d2_4 VDD_PA pa_d2 cap_cmim w=75u l=75u
XCpa_d2_5 VDD_PA pa_d2 cap_cmim w=75u l=75u
XCpa_d2_6 VDD_PA pa_d2 cap_cmim w=75u l=75u
XRpa_d3 pa_d3 VSS VSS rppd w=20u l=0.5u
XCpa_d3_1 VDD_PA pa_d3 cap_cmim w=75u l=75u
XCpa_d3_2 VDD_PA pa_d3 cap_cmim w=75u l=75u
XCpa_d3_3 VDD_PA pa_d3 cap_cmim w=75u l=75u
XCpa_d3_4 VDD_PA pa_d3 cap_cmim w=75u l=75u
XCpa_d3_5 VDD_PA pa_d3 cap_cmim w=75u l=75u
XCpa_d3_6 VDD_PA pa_d3 cap_cmim w=75u l=75u
XRpa_d4 pa_d4 VSS VSS rppd w=20u l=0.5u
XCpa_d4_1 VDD_PA pa_d4 cap_cmim w=75u l=75u
XCpa_d4_2 VDD_PA pa_d4 cap_cmim w=75u l=75u
XCpa_d4_3 VDD_PA pa_d4 cap_cmim w=75u l=75u
XCpa_d4_4 VDD_PA pa_d4 cap_cmim w=75u l=75u
XCpa_d4_5 VDD_PA pa_d4 cap_cmim w=75u l=75u
XCpa_d4_6 VDD_PA pa_d4 cap_cmim w=75u l=75u
XRpa_d5 pa_d5 VSS VSS rppd w=20u l=0.5u
XCpa_d5_1 VDD_PA pa_d5 cap_cmim w=75u l=75u
XCpa_d5_2 VDD_PA pa_d5 cap_cmim w=75u l=75u
XCpa_d5_3 VDD_PA pa_d5 cap_cmim w=75u l=75u
XCpa_d5_4 VDD_PA pa_d5 cap_cmim w=75u l=75u
XCpa_d5_5 VDD_PA pa_d5 cap_cmim w=75u l=75u
XCpa_d5_6 VDD_PA pa_d5 cap_cmim w=75u l=75u
XRpa_d6 pa_d6 VSS VSS rppd w=20u l=0.5u
XCpa_d6_1 VDD_PA pa_d6 cap_cmim w=75u l=75u
XCpa_d6_2 VDD_PA pa_d6 cap_cmim w=75u l=75u
XCpa_d6_3 VDD_PA pa_d6 cap_cmim w=75u l=75u
XCpa_d6_4 VDD_PA pa_d6 cap_cmim w=75u l=75u
XCpa_d6_5 VDD_PA pa_d6 cap_cmim w=75u l=75u
XCpa_d6_6 VDD_PA pa_d6 cap_cmim w=75u l=75u

* VDD DECOUPLING
* Every unit sits behind a resistor. A plain MIM on VDD closes the driver tanks' common mode
* at 3 GHz, and with the VSS bond wire that mode then shows gain back into the output.
XRdd_d1 dd_d1 VSS VSS rppd w=10u l=0.5u                       $ 20 ohm a group, 5 ohm in all, about 100 pF
XCdd_d1_1 VDD dd_d1 cap_cmim w=75u l=75u
XCdd_d1_2 VDD dd_d1 cap_cmim w=75u l=75u
XCdd_d1_3 VDD dd_d1 cap_cmim w=75u l=75u
XRdd_d2 dd_d2 VSS VSS rppd w=10u l=0.5u
XCdd_d2_1 VDD dd_d2 cap_cmim w=75u l=75u
XCdd_d2_2 VDD dd_d2 cap_cmim w=75u l=75u
XCdd_d2_3 VDD dd_d2 cap_cmim w=75u l=75u
XRdd_d3 dd_d3 VSS VSS rppd w=10u l=0.5u
XCdd_d3_1 VDD dd_d3 cap_cmim w=75u l=75u
XCdd_d3_2 VDD dd_d3 cap_cmim w=75u l=75u
XCdd_d3_3 VDD dd_d3 cap_cmim w=75u l=75u
XRdd_d4 dd_d4 VSS VSS rppd w=10u l=0.5u
XCdd_d4_1 VDD dd_d4 cap_cmim w=75u l=75u
XCdd_d4_2 VDD dd_d4 cap_cmim w=75u l=75u
XCdd_d4_3 VDD dd_d4 cap_cmim w=75u l=75u

* VDD_PA_REF DECOUPLING
* Holds the driver cascode gates and the top of R_S and R_REF.
XCrf1 VDD_PA_REF VSS cap_cmim w=75u l=75u
XCrf2 VDD_PA_REF VSS cap_cmim w=75u l=75u
XRrf_d1 rf_d1 VSS VSS rppd w=20u l=0.5u                       $ 10 ohm a group, about 50 pF in all
XCrf_d1_1 VDD_PA_REF rf_d1 cap_cmim w=75u l=75u
XCrf_d1_2 VDD_PA_REF rf_d1 cap_cmim w=75u l=75u
XRrf_d2 rf_d2 VSS VSS rppd w=20u l=0.5u
XCrf_d2_1 VDD_PA_REF rf_d2 cap_cmim w=75u l=75u
XCrf_d2_2 VDD_PA_REF rf_d2 cap_cmim w=75u l=75u

* TRIM COMPARATOR
Xcmp v_sense v_ref STROBE DECISION nb VDD_PA_REF VDD VSS comparator

* WIRE ESTIMATE
Cw_out_p RFOUT_P VSS 100f
Cw_out_n RFOUT_N VSS 100f
.ends eskel
