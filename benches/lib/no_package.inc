* eskel pads tied to the board nodes, for the trim bench

* PADS
* The power-up trim carries no RF, and the bond-wire resonances only add time steps there.
Rpad_vdd vdd vdd_pad 1m
Rpad_vdd_pa vdd_pa vdd_pa_pad 1m
Rpad_vdd_pa_ref vdd_pa_ref vdd_pa_ref_pad 1m
Rpad_vss 0 vss_pad 1m
Rpad_rfin_p rfin_p rfin_p_pad 1m
Rpad_rfin_n rfin_n rfin_n_pad 1m
Rpad_rfout_p rfout_p rfout_p_pad 1m
Rpad_rfout_n rfout_n rfout_n_pad 1m
