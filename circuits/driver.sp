.subckt driver RFIN_P RFIN_N OUT_P OUT_N BOOST_P BOOST_N NBD VDD VSS

* INPUT TERMINATION
XRt_p RFIN_P VSS VSS rppd w=8u l=1.3u                        $ 50 ohm to ground
XRt_n RFIN_N VSS VSS rppd w=8u l=1.3u
XCin_p RFIN_P gate_p cap_cmim w=50u l=50u                    $ about 3.7 pF, DC block
XCin_n RFIN_N gate_n cap_cmim w=50u l=50u
XRb_p NBD gate_p VSS rppd w=0.5u l=10u                       $ about 5 kohm gate feed
XRb_n NBD gate_n VSS rppd w=0.5u l=10u

* COMMON-SOURCE PAIR
XM_p OUT_P gate_p VSS VSS sg13_lv_nmos w=360u l=0.13u ng=36    $ 18 mA a side, 20 x the replica in bias
XM_n OUT_N gate_n VSS VSS sg13_lv_nmos w=360u l=0.13u ng=36

* TANK
* The tank inductor is tapped. The drain sits on the tap and BOOST on the far end, which swings
* about twice the drain, because the hv cascode gates need about 1 V of drive and the drain is
* held to 0.6 V of swing by the lv Vds bound.
Ltap_p VDD tap_p 0.3n
Rtap_p tap_p OUT_P {6.283185307179586*3e9*0.3e-9/10}            $ Q 10 at 3 GHz
Lext_p OUT_P ext_p 0.3n
Rext_p ext_p BOOST_P {6.283185307179586*3e9*0.3e-9/10}
Kdrv_p Ltap_p Lext_p 0.7
Ltap_n VDD tap_n 0.3n
Rtap_n tap_n OUT_N {6.283185307179586*3e9*0.3e-9/10}
Lext_n OUT_N ext_n 0.3n
Rext_n ext_n BOOST_N {6.283185307179586*3e9*0.3e-9/10}
Kdrv_n Ltap_n Lext_n 0.7

* TANK DAMPING
XRd_p VDD OUT_P VSS rppd w=2u l=8u
XRd_n VDD OUT_N VSS rppd w=2u l=8u

* WIRE ESTIMATE
Cw_out_p OUT_P VSS 40f
Cw_out_n OUT_N VSS 40f
Cw_boost_p BOOST_P VSS 40f
Cw_boost_n BOOST_N VSS 40f
.ends driver
