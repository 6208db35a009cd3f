* amp, extracted by Magic, cut short in a parameter
.subckt amp OUT IN BIAS VDD VSS
X0 mid IN VSS VSS sg13_lv_nmos ad=1p pd=3u as=2p ps=4u w= l=0.13u pre_layout=0
Cw0 OUT VSS 1.5e-15
.ends amp
