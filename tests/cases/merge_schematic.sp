* two parallel lv devices of unequal width under an hv cascode with m, a pmos load
.subckt amp OUT IN BIAS VDD VSS
XMa mid IN VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
XMb mid IN VSS VSS sg13_lv_nmos w=12u l=0.13u ng=6
XMc OUT BIAS mid VSS sg13_hv_nmos w=3u l=0.45u m=2
XMp OUT OUT VDD VDD sg13_lv_pmos w=2u l=0.5u
XC1 OUT VSS cap_cmim w=10u l=10u             $ output MIM
XR1 BIAS VDD VSS rppd w=0.5u l=2u
.ends amp
