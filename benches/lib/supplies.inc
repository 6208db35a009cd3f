* supply ramps and reference current of eskel

* SUPPLIES
* Every rail ramps in 0.5 us through 0.1 ohm, VDD_PA and VDD_PA_REF from t_pa.
Vvdd vdd_src 0 pwl(0 0 0.5u {vdd})
Rvdd vdd_src vdd 0.1
Vvdd_pa vdd_pa_src 0 pwl(0 0 {t_pa+1n} 0 {t_pa+0.5u} {vdd_pa})
Rvdd_pa vdd_pa_src vdd_pa 0.1
Vvdd_pa_ref vdd_pa_ref_src 0 pwl(0 0 {t_pa+1n} 0 {t_pa+0.5u} {vdd_pa})
Rvdd_pa_ref vdd_pa_ref_src vdd_pa_ref 0.1
Iiref 0 iref pwl(0 0 0.5u {iref})
