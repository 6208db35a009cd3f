* RF source and load around eskel

* SOURCE
* 50 ohm a side, so 100 ohm differential. The drive starts after DONE, at t_rf.
Vrfin_p src_p 0 dc 0 sin(0 {rf_amp} 3e9 {t_rf} 0 0)
Rsrc_p src_p rfin_p 50
Vrfin_n src_n 0 dc 0 sin(0 {rf_amp} 3e9 {t_rf} 0 180)
Rsrc_n src_n rfin_n 50

* LOAD
Rload rfout_p rfout_n 50
