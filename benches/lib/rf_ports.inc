* RF source and load around eskel

* SOURCE
* 50 ohm a side, so 100 ohm differential. The deck's envelope source Venv gives the EMF of
* each side, and the carrier phase starts at t_rf, after DONE.
Bsig_p sig_p 0 v = v(env)*sin(6.283185307179586*3e9*(time-{t_rf}))
Bsig_n sig_n 0 v = -v(env)*sin(6.283185307179586*3e9*(time-{t_rf}))
Vrfin_p src_p sig_p 0
Rsrc_p src_p rfin_p 50
Vrfin_n src_n sig_n 0
Rsrc_n src_n rfin_n 50

* LOAD
Rload rfout_p rfout_n 50
