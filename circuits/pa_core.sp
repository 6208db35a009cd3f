.subckt pa_core TAP_P TAP_N DRV_P DRV_N BOOST_P BOOST_N SENSE_P SENSE_N VG_OUT VG_IN NB
+ TC4 TC3 TC2 TC1 TC0 ROUND V_SENSE V_REF VDD_PA_REF VDD VSS
+ params: wcomp=100u

* CORE, ONE SIDE EACH
XMcs_p x_p gate_p VSS VSS sg13_lv_nmos w=2400u l=0.13u ng=400     $ 10 mA at VG near 0.44 V
XMcg_p TAP_P cas_p x_p VSS sg13_hv_nmos w=1200u l=0.45u ng=200    $ half the lv width, wider was slower at 3 GHz
XMcs_n x_n gate_n VSS VSS sg13_lv_nmos w=2400u l=0.13u ng=400
XMcg_n TAP_N cas_n x_n VSS sg13_hv_nmos w=1200u l=0.45u ng=200

* LV GATE DRIVE AND BIAS
XCg_p DRV_P gate_p cap_cmim w=115u l=115u                       $ about 20 pF against about 4 pF of gate
XCg_n DRV_N gate_n cap_cmim w=115u l=115u
XRg_p VG_IN gate_p VSS rppd w=0.5u l=10u                        $ about 5 kohm, keeps RF off VG
XRg_n VG_IN gate_n VSS rppd w=0.5u l=10u

* HV GATE DRIVE
* Each hv gate is driven in phase with its own lv gate from the driver's boost tap, on top of
* a cascode bias that rises from VDD_PA_REF under drive. A static 1.5 V gate passes about
* 15 mA of fundamental at 3 GHz.
XCc_p BOOST_P cas_p cap_cmim w=140u l=140u                      $ about 30 pF against about 3 pF of hv gate
XCc_n BOOST_N cas_n cap_cmim w=140u l=140u
XRc_p vcas_p cas_p VSS rppd w=0.5u l=4u                         $ about 2 kohm
XRc_n vcas_n cas_n VSS rppd w=0.5u l=4u

* ADAPTIVE CASCODE BIAS
* The pmos peak detector charges vcas from the peaks of its own output line, so vcas equals
* VDD_PA_REF at quiescent and the trim sees the same cascode bias as the replica.
XMpk_p vcas_p vcas_p SENSE_P vcas_p sg13_lv_pmos w=100u l=0.13u ng=10
XMpk_n vcas_n vcas_n SENSE_N vcas_n sg13_lv_pmos w=100u l=0.13u ng=10
XCh_p vcas_p VSS cap_cmim w=80u l=80u                           $ hold, about 10 pF
XCh_n vcas_n VSS cap_cmim w=80u l=80u
XRh_p VDD_PA_REF vcas_p VSS rppd w=0.5u l=10u                   $ about 5 kohm bleed, settles in 0.2 us after power-up
XRh_n VDD_PA_REF vcas_n VSS rppd w=0.5u l=10u

* REPLICA
* One tenth of both sides together, less 2.5%, because its drain sits 0.4 V below the core's
* and the hv output conductance gives it that much more current at equal VG.
XMrcs x_rep VG_IN VSS VSS sg13_lv_nmos w=468u l=0.13u ng=78
XMrcg V_SENSE VDD_PA_REF x_rep VSS sg13_hv_nmos w=234u l=0.45u ng=39

* SENSE AND REFERENCE RESISTORS
* One 800 ohm unit: R_S is four in parallel, R_REF five in series, drawn interleaved.
XRs1 VDD_PA_REF V_SENSE VSS rppd w=2u l=5.92u
XRs2 VDD_PA_REF V_SENSE VSS rppd w=2u l=5.92u
XRs3 VDD_PA_REF V_SENSE VSS rppd w=2u l=5.92u
XRs4 VDD_PA_REF V_SENSE VSS rppd w=2u l=5.92u
XRr1 VDD_PA_REF ref1 VSS rppd w=2u l=5.92u
XRr2 ref1 ref2 VSS rppd w=2u l=5.92u
XRr3 ref2 ref3 VSS rppd w=2u l=5.92u
XRr4 ref3 ref4 VSS rppd w=2u l=5.92u
XRr5 ref4 V_REF VSS rppd w=2u l=5.92u

* KICKBACK CAPACITORS
XCks V_SENSE VSS cap_cmim w=58u l=58u                           $ about 5 pF each, equal so the kick is common mode
XCkr V_REF VSS cap_cmim w=58u l=58u

* REFERENCE COPY
XMref V_REF_cas NB VSS VSS sg13_lv_nmos w=40u l=4u ng=4         $ 1:1 copy of IREF
XMrefc V_REF VDD V_REF_cas VSS sg13_hv_nmos w=10u l=0.45u       $ cascode, keeps R_REF's swing off the copy

* VG GENERATOR
* A 1/100 copy of one core side with its hv gate on VDD_PA_REF, so its lv drain sits where
* the core's does. I_B enters the hv drain and a source follower closes the loop onto VG.
XMgcs x_gen VG_IN VSS VSS sg13_lv_nmos w=24u l=0.13u ng=4
XMgcg gen VDD_PA_REF x_gen VSS sg13_hv_nmos w=12u l=0.45u ng=2
XMsf VDD gen VG_OUT VSS sg13_lv_nmos w=20u l=0.13u ng=2        $ source follower
XMsfb VG_OUT NB VSS VSS sg13_lv_nmos w=20u l=4u ng=2           $ 50 uA follower bias
XCcomp gen VSS cap_cmim w={wcomp} l={wcomp}                     $ dominant pole of the VG loop
XCvg VG_OUT VSS cap_cmim w=58u l=58u                            $ about 5 pF

* TRIM DAC
* Units of 1/52 of the IREF diode, so code 16 gives I_B = IREF. Codes 0 to 31 span 0.69 to 1.29.
XMbase dbase NB VSS VSS sg13_lv_nmos w=27.69u l=4u ng=3        $ 36 units, always on
XMsw_base isum VDD dbase VSS sg13_lv_nmos w=4u l=0.13u
XMb4 d4 NB VSS VSS sg13_lv_nmos w=12.31u l=4u ng=2             $ 16 units
XMsw4 isum c4 d4 VSS sg13_lv_nmos w=2u l=0.13u
XMb3 d3 NB VSS VSS sg13_lv_nmos w=6.154u l=4u                  $ 8 units
XMsw3 isum c3 d3 VSS sg13_lv_nmos w=2u l=0.13u
XMb2 d2 NB VSS VSS sg13_lv_nmos w=3.077u l=4u                  $ 4 units
XMsw2 isum c2 d2 VSS sg13_lv_nmos w=2u l=0.13u
XMb1 d1 NB VSS VSS sg13_lv_nmos w=1.538u l=4u                  $ 2 units
XMsw1 isum c1 d1 VSS sg13_lv_nmos w=2u l=0.13u
XMb0 d0 NB VSS VSS sg13_lv_nmos w=0.769u l=4u                  $ 1 unit
XMsw0 isum c0 d0 VSS sg13_lv_nmos w=2u l=0.13u
XMbr dr NB VSS VSS sg13_lv_nmos w=0.769u l=8u                  $ half unit, rounds the result at DONE
XMswr isum cr dr VSS sg13_lv_nmos w=2u l=0.13u

* DAC OUTPUT MIRROR
XMpd isum isum VDD_PA_REF VDD_PA_REF sg13_lv_pmos w=20u l=1u ng=2
XMpo gen isum VDD_PA_REF VDD_PA_REF sg13_lv_pmos w=20u l=1u ng=2

* DAC BUFFERS
XMp_4a c4n TC4 VDD VDD sg13_lv_pmos w=2u l=0.13u
XMn_4a c4n TC4 VSS VSS sg13_lv_nmos w=1u l=0.13u
XMp_4b c4 c4n VDD VDD sg13_lv_pmos w=2u l=0.13u
XMn_4b c4 c4n VSS VSS sg13_lv_nmos w=1u l=0.13u
XMp_3a c3n TC3 VDD VDD sg13_lv_pmos w=2u l=0.13u
XMn_3a c3n TC3 VSS VSS sg13_lv_nmos w=1u l=0.13u
XMp_3b c3 c3n VDD VDD sg13_lv_pmos w=2u l=0.13u
XMn_3b c3 c3n VSS VSS sg13_lv_nmos w=1u l=0.13u
XMp_2a c2n TC2 VDD VDD sg13_lv_pmos w=2u l=0.13u
XMn_2a c2n TC2 VSS VSS sg13_lv_nmos w=1u l=0.13u
XMp_2b c2 c2n VDD VDD sg13_lv_pmos w=2u l=0.13u
XMn_2b c2 c2n VSS VSS sg13_lv_nmos w=1u l=0.13u
XMp_1a c1n TC1 VDD VDD sg13_lv_pmos w=2u l=0.13u
XMn_1a c1n TC1 VSS VSS sg13_lv_nmos w=1u l=0.13u
XMp_1b c1 c1n VDD VDD sg13_lv_pmos w=2u l=0.13u
XMn_1b c1 c1n VSS VSS sg13_lv_nmos w=1u l=0.13u
XMp_0a c0n TC0 VDD VDD sg13_lv_pmos w=2u l=0.13u
XMn_0a c0n TC0 VSS VSS sg13_lv_nmos w=1u l=0.13u
XMp_0b c0 c0n VDD VDD sg13_lv_pmos w=2u l=0.13u
XMn_0b c0 c0n VSS VSS sg13_lv_nmos w=1u l=0.13u
XMp_ra crn ROUND VDD VDD sg13_lv_pmos w=2u l=0.13u
XMn_ra crn ROUND VSS VSS sg13_lv_nmos w=1u l=0.13u
XMp_rb cr crn VDD VDD sg13_lv_pmos w=2u l=0.13u
XMn_rb cr crn VSS VSS sg13_lv_nmos w=1u l=0.13u

* WIRE ESTIMATE
Cw_tap_p TAP_P VSS 150f
Cw_tap_n TAP_N VSS 150f
Cw_gate_p gate_p VSS 80f
Cw_gate_n gate_n VSS 80f
Cw_cas_p cas_p VSS 80f
Cw_cas_n cas_n VSS 80f
Cw_vg VG_IN VSS 60f
Cw_sense V_SENSE VSS 30f
Cw_ref V_REF VSS 30f
.ends pa_core

