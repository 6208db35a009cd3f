.subckt bias NB NBD VDD VSS

* DRIVER BIAS
* NB is the gate of pa_core's IREF diode, 26 units of w 2u and l 4u.
XMsink pdiode NB VSS VSS sg13_lv_nmos w=2u l=4u m=234           $ 234 units, 9 x IREF = 0.9 mA
XMpd pdiode pdiode VDD VDD sg13_lv_pmos w=40u l=0.5u ng=4       $ pmos diode, Vsg about 0.5 V
XMps NBD pdiode VDD VDD sg13_lv_pmos w=40u l=0.5u ng=4          $ 1:1 into the driver replica
XMrep NBD NBD VSS VSS sg13_lv_nmos w=18u l=0.13u ng=2           $ 1/20 of one driver side, 18 mA there

* WIRE ESTIMATE
Cw_nb NB VSS 30f                                                $ NB route from pa_core
.ends bias
