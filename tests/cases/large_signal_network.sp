Resistive stand-in for the amplifier with the large-signal file convention

.param vdd=1.2 vdd_pa=1.5

* DRIVE
vrfin_p rfin_p 0 dc 0 sin(0 1 3e9) portnum 1 z0 50
vrfin_n rfin_n 0 dc 0 sin(0 -1 3e9) portnum 2 z0 50

* SIGNAL PATH
rseries_p rfin_p rfout_p 25
rseries_n rfin_n rfout_n 25
rload rfout_p rfout_n 50

* SUPPLIES
vvdd_pa vdd_pa 0 dc {vdd_pa}
rpa vdd_pa 0 75
vvdd vdd 0 dc {vdd}
rdriver vdd 0 120

.control
set wr_singlescale
set wr_vecnames
tran 1p 6.67n 0 2p
wrdata large_signal.txt v(rfout_p) v(rfout_n) v(rfin_p) v(rfin_n) i(vrfin_p) i(vrfin_n) v(vdd_pa) i(vvdd_pa) v(vdd) i(vvdd)
.endc
.end
