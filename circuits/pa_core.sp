.subckt pa_core TAP_P TAP_N DRV_P DRV_N VG_OUT VG_IN IREF NB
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

* CASCODE NEUTRALIZATION
* The drawn hv rows put about 1.0 pF between each tap and its own cascode node, in the Metal1
* and Metal2 of 1,200 fingers a side. Across a cascode whose current lags its gate, that
* capacitance gives the tap a negative conductance that lifts the output reflection above 1.
* An equal MIM from each tap to the other side's cascode node cancels it for the
* differential signal. The schematic has no such row coupling, and it stays stable with
* these MIMs alone (design notes, "Core and neutralization").
XCnt_p TAP_N x_p cap_cmim w=25.5u l=25.5u                      $ about 0.98 pF, the drawn coupling
XCnt_n TAP_P x_n cap_cmim w=25.5u l=25.5u

* LV GATE DRIVE AND BIAS
* Each coupling MIM is three units of 66.4 um, about 20 pF against about 4 pF of gate.
XCg_p1 DRV_P gate_p cap_cmim w=66.4u l=66.4u
XCg_p2 DRV_P gate_p cap_cmim w=66.4u l=66.4u
XCg_p3 DRV_P gate_p cap_cmim w=66.4u l=66.4u
XCg_n1 DRV_N gate_n cap_cmim w=66.4u l=66.4u
XCg_n2 DRV_N gate_n cap_cmim w=66.4u l=66.4u
XCg_n3 DRV_N gate_n cap_cmim w=66.4u l=66.4u
* Each gate feed is about 1.5 kohm, so the gate mean recovers from a drive step in about 36 ns.
* Less loads the VG loop and cuts its phase margin (1.2 kohm leaves 63 deg at tt).
XRg_p VG_IN gate_p VSS rppd w=0.5u l=4u
XRg_n VG_IN gate_n VSS rppd w=0.5u l=4u

* CASCODE BIAS
* Both hv gates share one node, which is a virtual ground for the differential signal. The
* MIM holds it for common mode and for the even harmonics. Its feed of about 140 ohm gives a
* 5 ns time constant, so the node returns to VDD_PA_REF soon after a drive step.
XRcas VDD_PA_REF vcas VSS rppd w=2u l=0.8u
XCcas1 vcas VSS cap_cmim w=71.6u l=71.6u                         $ five units, about 38 pF
XCcas2 vcas VSS cap_cmim w=71.6u l=71.6u
XCcas3 vcas VSS cap_cmim w=71.6u l=71.6u
XCcas4 vcas VSS cap_cmim w=71.6u l=71.6u
XCcas5 vcas VSS cap_cmim w=71.6u l=71.6u

* REPLICA
* One tenth of both sides together, so it carries 2.0 mA when the core carries 20 mA.
XMrcg V_SENSE vcas x_rep VSS sg13_hv_nmos w=120u l=0.45u ng=20 m=12
* The kit draws one length error for every lv instance, so the replica's lv device is 40
* cells of 12 um, one for each core lv cell. Eight cells left 1.9% sigma on the trim target.
XMrcs1 x_rep VG_IN VSS VSS sg13_lv_nmos w=12u l=0.13u ng=2
XMrcs2 x_rep VG_IN VSS VSS sg13_lv_nmos w=12u l=0.13u ng=2
XMrcs3 x_rep VG_IN VSS VSS sg13_lv_nmos w=12u l=0.13u ng=2
XMrcs4 x_rep VG_IN VSS VSS sg13_lv_nmos w=12u l=0.13u ng=2
XMrcs5 x_rep VG_IN VSS VSS sg13_lv_nmos w=12u l=0.13u ng=2
XMrcs6 x_rep VG_IN VSS VSS sg13_lv_nmos w=12u l=0.13u ng=2
XMrcs7 x_rep VG_IN VSS VSS sg13_lv_nmos w=12u l=0.13u ng=2
XMrcs8 x_rep VG_IN VSS VSS sg13_lv_nmos w=12u l=0.13u ng=2
XMrcs9 x_rep VG_IN VSS VSS sg13_lv_nmos w=12u l=0.13u ng=2
XMrcs10 x_rep VG_IN VSS VSS sg13_lv_nmos w=12u l=0.13u ng=2
XMrcs11 x_rep VG_IN VSS VSS sg13_lv_nmos w=12u l=0.13u ng=2
XMrcs12 x_rep VG_IN VSS VSS sg13_lv_nmos w=12u l=0.13u ng=2
XMrcs13 x_rep VG_IN VSS VSS sg13_lv_nmos w=12u l=0.13u ng=2
XMrcs14 x_rep VG_IN VSS VSS sg13_lv_nmos w=12u l=0.13u ng=2
XMrcs15 x_rep VG_IN VSS VSS sg13_lv_nmos w=12u l=0.13u ng=2
XMrcs16 x_rep VG_IN VSS VSS sg13_lv_nmos w=12u l=0.13u ng=2
XMrcs17 x_rep VG_IN VSS VSS sg13_lv_nmos w=12u l=0.13u ng=2
XMrcs18 x_rep VG_IN VSS VSS sg13_lv_nmos w=12u l=0.13u ng=2
XMrcs19 x_rep VG_IN VSS VSS sg13_lv_nmos w=12u l=0.13u ng=2
XMrcs20 x_rep VG_IN VSS VSS sg13_lv_nmos w=12u l=0.13u ng=2
XMrcs21 x_rep VG_IN VSS VSS sg13_lv_nmos w=12u l=0.13u ng=2
XMrcs22 x_rep VG_IN VSS VSS sg13_lv_nmos w=12u l=0.13u ng=2
XMrcs23 x_rep VG_IN VSS VSS sg13_lv_nmos w=12u l=0.13u ng=2
XMrcs24 x_rep VG_IN VSS VSS sg13_lv_nmos w=12u l=0.13u ng=2
XMrcs25 x_rep VG_IN VSS VSS sg13_lv_nmos w=12u l=0.13u ng=2
XMrcs26 x_rep VG_IN VSS VSS sg13_lv_nmos w=12u l=0.13u ng=2
XMrcs27 x_rep VG_IN VSS VSS sg13_lv_nmos w=12u l=0.13u ng=2
XMrcs28 x_rep VG_IN VSS VSS sg13_lv_nmos w=12u l=0.13u ng=2
XMrcs29 x_rep VG_IN VSS VSS sg13_lv_nmos w=12u l=0.13u ng=2
XMrcs30 x_rep VG_IN VSS VSS sg13_lv_nmos w=12u l=0.13u ng=2
XMrcs31 x_rep VG_IN VSS VSS sg13_lv_nmos w=12u l=0.13u ng=2
XMrcs32 x_rep VG_IN VSS VSS sg13_lv_nmos w=12u l=0.13u ng=2
XMrcs33 x_rep VG_IN VSS VSS sg13_lv_nmos w=12u l=0.13u ng=2
XMrcs34 x_rep VG_IN VSS VSS sg13_lv_nmos w=12u l=0.13u ng=2
XMrcs35 x_rep VG_IN VSS VSS sg13_lv_nmos w=12u l=0.13u ng=2
XMrcs36 x_rep VG_IN VSS VSS sg13_lv_nmos w=12u l=0.13u ng=2
XMrcs37 x_rep VG_IN VSS VSS sg13_lv_nmos w=12u l=0.13u ng=2
XMrcs38 x_rep VG_IN VSS VSS sg13_lv_nmos w=12u l=0.13u ng=2
XMrcs39 x_rep VG_IN VSS VSS sg13_lv_nmos w=12u l=0.13u ng=2
XMrcs40 x_rep VG_IN VSS VSS sg13_lv_nmos w=12u l=0.13u ng=2

* SENSE AND REFERENCE RESISTORS
* One 800 ohm unit: R_S is four in parallel, R_REF five series groups of four, drawn interleaved.
XRs1 VDD_PA_REF V_SENSE VSS rppd w=2u l=5.92u
XRs2 VDD_PA_REF V_SENSE VSS rppd w=2u l=5.92u
XRs3 VDD_PA_REF V_SENSE VSS rppd w=2u l=5.92u
XRs4 VDD_PA_REF V_SENSE VSS rppd w=2u l=5.92u
XRr1a VDD_PA_REF ref1 VSS rppd w=2u l=5.92u
XRr1b VDD_PA_REF ref1 VSS rppd w=2u l=5.92u
XRr1c VDD_PA_REF ref1 VSS rppd w=2u l=5.92u
XRr1d VDD_PA_REF ref1 VSS rppd w=2u l=5.92u
XRr2a ref1 ref2 VSS rppd w=2u l=5.92u
XRr2b ref1 ref2 VSS rppd w=2u l=5.92u
XRr2c ref1 ref2 VSS rppd w=2u l=5.92u
XRr2d ref1 ref2 VSS rppd w=2u l=5.92u
XRr3a ref2 ref3 VSS rppd w=2u l=5.92u
XRr3b ref2 ref3 VSS rppd w=2u l=5.92u
XRr3c ref2 ref3 VSS rppd w=2u l=5.92u
XRr3d ref2 ref3 VSS rppd w=2u l=5.92u
XRr4a ref3 ref4 VSS rppd w=2u l=5.92u
XRr4b ref3 ref4 VSS rppd w=2u l=5.92u
XRr4c ref3 ref4 VSS rppd w=2u l=5.92u
XRr4d ref3 ref4 VSS rppd w=2u l=5.92u
XRr5a ref4 V_REF VSS rppd w=2u l=5.92u
XRr5b ref4 V_REF VSS rppd w=2u l=5.92u
XRr5c ref4 V_REF VSS rppd w=2u l=5.92u
XRr5d ref4 V_REF VSS rppd w=2u l=5.92u

* KICKBACK CAPACITORS
XCks V_SENSE VSS cap_cmim w=58u l=58u                           $ about 5 pF each, equal so the kick is common mode
XCkr V_REF VSS cap_cmim w=58u l=58u

* IREF INPUT
* The lv diode, the reference copy and every DAC cell are one lv unit (w 2u, l 4u) under one hv
* unit (w 3u), drawn as one common-centroid array, so the trim target and the DAC steps are
* ratios of unit counts. IREF flows through an hv diode stacked on the lv diode, and the hv
* gate is the cascode bias of the copy and of every DAC cell, so their lv drains sit at NB at
* every corner and supply. The IREF pin sits at NB plus one hv Vgs, 1.04 to 1.32 V.
XMin NB NB VSS VSS sg13_lv_nmos w=2u l=4u m=26                 $ 26 units, 3.85 uA each
XMinc IREF IREF NB VSS sg13_hv_nmos w=3u l=0.45u m=26

* REFERENCE COPY
* Four times IREF less one unit in 104. The replica runs 0.6 to 0.9% below a tenth of the core,
* because its hv drain sits at V_SENSE, 0.4 V under the taps, and the missing unit (0.96%)
* takes that out at every corner.
XMref V_REF_cas NB VSS VSS sg13_lv_nmos w=2u l=4u m=103
XMrefc V_REF IREF V_REF_cas VSS sg13_hv_nmos w=3u l=0.45u m=103

* VG GENERATOR
* A 1/100 copy of one core side with its hv gate on the cascode bias, so its lv drain sits where
* the core's does. Its hv drain hangs from a pmos diode, which holds it 0.5 V under VDD_PA_REF
* at every corner. Do not feed it from gen: gen follows VG plus the follower's Vgs, 0.69 V at
* ff_hot, where the hv device would sit in triode.
XMgcs x_gen VG_IN VSS VSS sg13_lv_nmos w=24u l=0.13u ng=4
XMgcg gd vcas x_gen VSS sg13_hv_nmos w=72u l=0.45u ng=12
XMpg gd gd VDD_PA_REF VDD_PA_REF sg13_lv_pmos w=40u l=1u ng=4
XMpgo nd gd VDD_PA_REF VDD_PA_REF sg13_lv_pmos w=40u l=1u ng=4

* GENERATOR CURRENT BACK TO GEN
* The copy of the generator current is sunk from gen against I_B, and the follower closes the
* loop onto VG. The sink is cascoded by hv units on the IREF gate, so its lv drain
* sits near nd. Both mirrors are small, because their poles sit in the VG loop.
XMngd nd nd VSS VSS sg13_lv_nmos w=20u l=2u ng=2
XMngo gen_c nd VSS VSS sg13_lv_nmos w=20u l=2u ng=2
XMngc gen IREF gen_c VSS sg13_hv_nmos w=3u l=0.45u m=26
XMsf VDD gen VG_OUT VSS sg13_lv_nmos w=20u l=0.13u ng=2        $ source follower
XMsfb VG_OUT NB VSS VSS sg13_lv_nmos w=2u l=4u m=13            $ 50 uA follower bias
XCcomp1 gen VSS cap_cmim w=70.7u l=70.7u                        $ dominant pole of the VG loop, two units
XCcomp2 gen VSS cap_cmim w=70.7u l=70.7u
XCvg VG_OUT VSS cap_cmim w=58u l=58u                            $ about 5 pF

* TRIM DAC
* One LSB is two units and the half-LSB cell one, so code 16 sinks 104 units, four times IREF.
* Codes 0 to 31 span 0.69 to 1.29 of code 16. Each cell's switch sits under its cascode, one
* switch unit per current unit, so every lv unit sees the same drain voltage.
XMbase dbase NB VSS VSS sg13_lv_nmos w=2u l=4u m=72             $ 72 units, always on
XMsw_base sbase VDD dbase VSS sg13_lv_nmos w=2u l=0.13u m=72
XMc_base isum IREF sbase VSS sg13_hv_nmos w=3u l=0.45u m=72
XMb4 d4 NB VSS VSS sg13_lv_nmos w=2u l=4u m=32
XMsw_4 s4 c4 d4 VSS sg13_lv_nmos w=2u l=0.13u m=32
XMc_4 isum IREF s4 VSS sg13_hv_nmos w=3u l=0.45u m=32
XMb3 d3 NB VSS VSS sg13_lv_nmos w=2u l=4u m=16
XMsw_3 s3 c3 d3 VSS sg13_lv_nmos w=2u l=0.13u m=16
XMc_3 isum IREF s3 VSS sg13_hv_nmos w=3u l=0.45u m=16
XMb2 d2 NB VSS VSS sg13_lv_nmos w=2u l=4u m=8
XMsw_2 s2 c2 d2 VSS sg13_lv_nmos w=2u l=0.13u m=8
XMc_2 isum IREF s2 VSS sg13_hv_nmos w=3u l=0.45u m=8
XMb1 d1 NB VSS VSS sg13_lv_nmos w=2u l=4u m=4
XMsw_1 s1 c1 d1 VSS sg13_lv_nmos w=2u l=0.13u m=4
XMc_1 isum IREF s1 VSS sg13_hv_nmos w=3u l=0.45u m=4
XMb0 d0 NB VSS VSS sg13_lv_nmos w=2u l=4u m=2
XMsw_0 s0 c0 d0 VSS sg13_lv_nmos w=2u l=0.13u m=2
XMc_0 isum IREF s0 VSS sg13_hv_nmos w=3u l=0.45u m=2
XMbr dr NB VSS VSS sg13_lv_nmos w=2u l=4u                       $ half LSB, rounds the result at DONE
XMsw_r sr cr dr VSS sg13_lv_nmos w=2u l=0.13u
XMc_r isum IREF sr VSS sg13_hv_nmos w=3u l=0.45u

* DAC OUTPUT MIRROR
* Four to one, from wide units in weak inversion. The output keeps its current down to
* 0.25 V of Vsd, the headroom left under gen at ss_cold.
XMpd isum isum VDD_PA_REF VDD_PA_REF sg13_lv_pmos w=160u l=2u ng=16 m=4
XMpo gen isum VDD_PA_REF VDD_PA_REF sg13_lv_pmos w=160u l=2u ng=16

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

.ends pa_core

