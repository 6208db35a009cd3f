.subckt bias IREF NBD VDD VSS

* IREF INPUT
* Long devices so that the DAC units and the reference copy mirror this diode within 0.1%.
XMref IREF IREF VSS VSS sg13_lv_nmos w=40u l=4u ng=4          $ 100 uA diode, gate is NB for pa_core

* DRIVER BIAS
XMsink pdiode IREF VSS VSS sg13_lv_nmos w=360u l=4u ng=36      $ 9 x IREF = 0.9 mA
XMpd pdiode pdiode VDD VDD sg13_lv_pmos w=40u l=0.5u ng=4       $ pmos diode, Vsg about 0.5 V
XMps NBD pdiode VDD VDD sg13_lv_pmos w=40u l=0.5u ng=4          $ 1:1 into the driver replica
XMrep NBD NBD VSS VSS sg13_lv_nmos w=18u l=0.13u ng=2           $ 1/20 of one driver side, 18 mA there

* WIRE ESTIMATE
Cw_nb IREF VSS 30f                                              $ NB route to pa_core
.ends bias
