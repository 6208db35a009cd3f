* amp, extracted by Magic
.subckt amp OUT IN BIAS VDD VSS
X0 mid IN VSS VSS sg13_lv_nmos ad=1p pd=3u as=2p ps=4u w=2u l=0.13u pre_layout=0
X1 VSS IN mid VSS sg13_lv_nmos ad=5p pd=8u as=7p ps=9u w=2u l=0.13u pre_layout=0
X2 mid IN VSS VSS sg13_lv_nmos ad=1p pd=3u as=2p ps=4u w=2u l=0.13u pre_layout=0
X3 OUT BIAS mid VSS sg13_hv_nmos ad=0.6p pd=2u as=0.4p ps=1u w=3u l=0.45u pre_layout=0
X4 VSS IN mid VSS sg13_lv_nmos ad=5p pd=8u as=7p ps=9u w=2u l=0.13u pre_layout=0
X5 mid IN VSS VSS sg13_lv_nmos ad=1p pd=3u as=2p ps=4u w=2u l=0.13u pre_layout=0
X6 mid BIAS OUT VSS sg13_hv_nmos ad=0.9p pd=3u as=0.3p ps=0.5u w=3u l=0.45u pre_layout=0
X7 mid IN VSS VSS sg13_lv_nmos ad=1p pd=3u as=2p ps=4u w=2u l=0.13u pre_layout=0
X8 VSS IN mid VSS sg13_lv_nmos ad=5p pd=8u as=7p ps=9u w=2u l=0.13u pre_layout=0
X9 mid IN VSS VSS sg13_lv_nmos ad=1p pd=3u as=2p ps=4u w=2u l=0.13u pre_layout=0
X10 OUT OUT VDD VDD sg13_lv_pmos ad=0.5p pd=2.5u as=0.5p ps=2.5u w=2u l=0.5u pre_layout=0
X11 VSS VSS VSS VSS sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=2u l=0.13u pre_layout=0
X12 VSS VSS VSS VSS sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=2u l=0.13u pre_layout=0
X13 OUT VSS cap_cmim l=10u w=10u
X14 BIAS VDD VSS rppd l=2u w=0.5u b=0
Cw0 OUT VSS 1.5e-15
Cw1 mid IN 2.5e-16
Cw2 BIAS VDD
+ 2f
Rfloat0 net_1 0 1e15
.ends amp
