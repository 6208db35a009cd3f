.subckt pa_core TAP_P TAP_N DRV_P DRV_N VG_OUT VG_IN NB
+ TC4 TC3 TC2 TC1 TC0 ROUND V_SENSE V_REF VDD_PA_REF VDD VSS

* CORE, ONE SIDE EACH
* The kit's hv model puts about 35 ohm of gate resistance in series with every instance,
* whatever its width or finger count. One wide instance would filter its own gate at 3 GHz,
* so the hv device is drawn and simulated as 60 cells of 120 um in parallel. Its 7200 um
* keep the lv drain out of deep triode at the current peaks with the gate at 1.4 V (ss_hot).
* The kit draws one length error of about 2 nm for every lv instance, so the lv device is
* 20 cells of 120 um. The replica then matches the core's average, not one cell.
XMcg_p TAP_P vcas x_p VSS sg13_hv_nmos w=120u l=0.45u ng=20 m=60
XMcg_n TAP_N vcas x_n VSS sg13_hv_nmos w=120u l=0.45u ng=20 m=60
XMcs_p1 x_p gate_p VSS VSS sg13_lv_nmos w=120u l=0.13u ng=20
XMcs_p2 x_p gate_p VSS VSS sg13_lv_nmos w=120u l=0.13u ng=20
XMcs_p3 x_p gate_p VSS VSS sg13_lv_nmos w=120u l=0.13u ng=20
XMcs_p4 x_p gate_p VSS VSS sg13_lv_nmos w=120u l=0.13u ng=20
XMcs_p5 x_p gate_p VSS VSS sg13_lv_nmos w=120u l=0.13u ng=20
XMcs_p6 x_p gate_p VSS VSS sg13_lv_nmos w=120u l=0.13u ng=20
XMcs_p7 x_p gate_p VSS VSS sg13_lv_nmos w=120u l=0.13u ng=20
XMcs_p8 x_p gate_p VSS VSS sg13_lv_nmos w=120u l=0.13u ng=20
XMcs_p9 x_p gate_p VSS VSS sg13_lv_nmos w=120u l=0.13u ng=20
XMcs_p10 x_p gate_p VSS VSS sg13_lv_nmos w=120u l=0.13u ng=20
XMcs_p11 x_p gate_p VSS VSS sg13_lv_nmos w=120u l=0.13u ng=20
XMcs_p12 x_p gate_p VSS VSS sg13_lv_nmos w=120u l=0.13u ng=20
XMcs_p13 x_p gate_p VSS VSS sg13_lv_nmos w=120u l=0.13u ng=20
XMcs_p14 x_p gate_p VSS VSS sg13_lv_nmos w=120u l=0.13u ng=20
XMcs_p15 x_p gate_p VSS VSS sg13_lv_nmos w=120u l=0.13u ng=20
XMcs_p16 x_p gate_p VSS VSS sg13_lv_nmos w=120u l=0.13u ng=20
XMcs_p17 x_p gate_p VSS VSS sg13_lv_nmos w=120u l=0.13u ng=20
XMcs_p18 x_p gate_p VSS VSS sg13_lv_nmos w=120u l=0.13u ng=20
XMcs_p19 x_p gate_p VSS VSS sg13_lv_nmos w=120u l=0.13u ng=20
XMcs_p20 x_p gate_p VSS VSS sg13_lv_nmos w=120u l=0.13u ng=20
XMcs_n1 x_n gate_n VSS VSS sg13_lv_nmos w=120u l=0.13u ng=20
XMcs_n2 x_n gate_n VSS VSS sg13_lv_nmos w=120u l=0.13u ng=20
XMcs_n3 x_n gate_n VSS VSS sg13_lv_nmos w=120u l=0.13u ng=20
XMcs_n4 x_n gate_n VSS VSS sg13_lv_nmos w=120u l=0.13u ng=20
XMcs_n5 x_n gate_n VSS VSS sg13_lv_nmos w=120u l=0.13u ng=20
XMcs_n6 x_n gate_n VSS VSS sg13_lv_nmos w=120u l=0.13u ng=20
XMcs_n7 x_n gate_n VSS VSS sg13_lv_nmos w=120u l=0.13u ng=20
XMcs_n8 x_n gate_n VSS VSS sg13_lv_nmos w=120u l=0.13u ng=20
XMcs_n9 x_n gate_n VSS VSS sg13_lv_nmos w=120u l=0.13u ng=20
XMcs_n10 x_n gate_n VSS VSS sg13_lv_nmos w=120u l=0.13u ng=20
XMcs_n11 x_n gate_n VSS VSS sg13_lv_nmos w=120u l=0.13u ng=20
XMcs_n12 x_n gate_n VSS VSS sg13_lv_nmos w=120u l=0.13u ng=20
XMcs_n13 x_n gate_n VSS VSS sg13_lv_nmos w=120u l=0.13u ng=20
XMcs_n14 x_n gate_n VSS VSS sg13_lv_nmos w=120u l=0.13u ng=20
XMcs_n15 x_n gate_n VSS VSS sg13_lv_nmos w=120u l=0.13u ng=20
XMcs_n16 x_n gate_n VSS VSS sg13_lv_nmos w=120u l=0.13u ng=20
XMcs_n17 x_n gate_n VSS VSS sg13_lv_nmos w=120u l=0.13u ng=20
XMcs_n18 x_n gate_n VSS VSS sg13_lv_nmos w=120u l=0.13u ng=20
XMcs_n19 x_n gate_n VSS VSS sg13_lv_nmos w=120u l=0.13u ng=20
XMcs_n20 x_n gate_n VSS VSS sg13_lv_nmos w=120u l=0.13u ng=20

* LV GATE DRIVE AND BIAS
* Each coupling MIM is three units of 66.4 um, about 20 pF against about 4 pF of gate.
XCg_p1 DRV_P gate_p cap_cmim w=66.4u l=66.4u
XCg_p2 DRV_P gate_p cap_cmim w=66.4u l=66.4u
XCg_p3 DRV_P gate_p cap_cmim w=66.4u l=66.4u
XCg_n1 DRV_N gate_n cap_cmim w=66.4u l=66.4u
XCg_n2 DRV_N gate_n cap_cmim w=66.4u l=66.4u
XCg_n3 DRV_N gate_n cap_cmim w=66.4u l=66.4u
XRg_p VG_IN gate_p VSS rppd w=0.5u l=10u                        $ about 5 kohm, keeps RF off VG
XRg_n VG_IN gate_n VSS rppd w=0.5u l=10u

* CASCODE BIAS
* Both hv gates share one node, which is a virtual ground for the differential signal. The
* MIM holds it for common mode and for the even harmonics.
XRcas VDD_PA_REF vcas VSS rppd w=0.5u l=4u                       $ about 2 kohm
XCcas1 vcas VSS cap_cmim w=71.6u l=71.6u                         $ five units, about 38 pF
XCcas2 vcas VSS cap_cmim w=71.6u l=71.6u
XCcas3 vcas VSS cap_cmim w=71.6u l=71.6u
XCcas4 vcas VSS cap_cmim w=71.6u l=71.6u
XCcas5 vcas VSS cap_cmim w=71.6u l=71.6u

* REPLICA
* One tenth of both sides together, so it carries 2.0 mA when the core carries 20 mA.
XMrcg V_SENSE vcas x_rep VSS sg13_hv_nmos w=120u l=0.45u ng=20 m=12
XMrcs1 x_rep VG_IN VSS VSS sg13_lv_nmos w=60u l=0.13u ng=10
XMrcs2 x_rep VG_IN VSS VSS sg13_lv_nmos w=60u l=0.13u ng=10
XMrcs3 x_rep VG_IN VSS VSS sg13_lv_nmos w=60u l=0.13u ng=10
XMrcs4 x_rep VG_IN VSS VSS sg13_lv_nmos w=60u l=0.13u ng=10
XMrcs5 x_rep VG_IN VSS VSS sg13_lv_nmos w=60u l=0.13u ng=10
XMrcs6 x_rep VG_IN VSS VSS sg13_lv_nmos w=60u l=0.13u ng=10
XMrcs7 x_rep VG_IN VSS VSS sg13_lv_nmos w=60u l=0.13u ng=10
XMrcs8 x_rep VG_IN VSS VSS sg13_lv_nmos w=60u l=0.13u ng=10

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
XMref V_REF_cas NB VSS VSS sg13_lv_nmos w=39.1u l=4u ng=4       $ IREF less 2.3%, which nulls the replica and copy drain offsets at tt
XMrefc V_REF vcas V_REF_cas VSS sg13_hv_nmos w=10u l=0.45u        $ gate on the cascode bias, so the copy's Vds matches the IREF diode's

* VG GENERATOR
* A 1/100 copy of one core side with its hv gate on the cascode bias, so its lv drain sits where
* the core's does. I_B enters the hv drain and a source follower closes the loop onto VG.
XMgcs x_gen VG_IN VSS VSS sg13_lv_nmos w=24u l=0.13u ng=4
XMgcg gen vcas x_gen VSS sg13_hv_nmos w=72u l=0.45u ng=12
XMsf VDD gen VG_OUT VSS sg13_lv_nmos w=20u l=0.13u ng=2        $ source follower
XMsfb VG_OUT NB VSS VSS sg13_lv_nmos w=20u l=4u ng=2           $ 50 uA follower bias
XCcomp1 gen VSS cap_cmim w=70.7u l=70.7u                        $ dominant pole of the VG loop, two units
XCcomp2 gen VSS cap_cmim w=70.7u l=70.7u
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
Cw_vcas vcas VSS 80f
Cw_vg VG_IN VSS 60f
Cw_sense V_SENSE VSS 30f
Cw_ref V_REF VSS 30f
.ends pa_core

