.subckt driver RFIN_P RFIN_N OUT_P OUT_N NBD CASB VDD VSS
+ params: ltank=0.75n ldamp=8u

* INPUT TERMINATION
XRt_p RFIN_P VSS VSS rppd w=8u l=1.3u                        $ 50 ohm to ground
XRt_n RFIN_N VSS VSS rppd w=8u l=1.3u
XCin_p RFIN_P gate_p cap_cmim w=50u l=50u                    $ about 3.7 pF, DC block
XCin_n RFIN_N gate_n cap_cmim w=50u l=50u
XRb_p NBD gate_p VSS rppd w=0.5u l=10u                       $ about 5 kohm gate feed
XRb_n NBD gate_n VSS rppd w=0.5u l=10u

* CASCODE PAIR
* The hv cascode takes the tank swing, so the lv device stays far inside its Vds bound at
* the fast corners. Its gate sits on VDD_PA_REF, only 1.4 V at the slow corners, so the hv
* device is 1440 um wide: with less, the lv drain falls into triode at the current peaks and
* the drive to the core compresses at ss_hot. It is split into cells of 120 um for the same
* gate resistance reason as the core's cascode.
XM_p mid_p gate_p VSS VSS sg13_lv_nmos w=360u l=0.13u ng=60    $ 18 mA a side, 20 x the replica in bias
XM_n mid_n gate_n VSS VSS sg13_lv_nmos w=360u l=0.13u ng=60
XMc_p OUT_P CASB mid_p VSS sg13_hv_nmos w=120u l=0.45u ng=20 m=12
XMc_n OUT_N CASB mid_n VSS sg13_hv_nmos w=120u l=0.45u ng=20 m=12

* TANK
Ltank_p VDD tank_p {ltank}                                   $ resonates the core lv gate
Rtank_p tank_p OUT_P {6.283185307179586*3e9*ltank/10}         $ Q 10 at 3 GHz
Ltank_n VDD tank_n {ltank}
Rtank_n tank_n OUT_N {6.283185307179586*3e9*ltank/10}

* TANK DAMPING
XRd_p VDD OUT_P VSS rppd w=2u l={ldamp}
XRd_n VDD OUT_N VSS rppd w=2u l={ldamp}

* WIRE ESTIMATE
Cw_out_p OUT_P VSS 40f
Cw_out_n OUT_N VSS 40f
.ends driver
