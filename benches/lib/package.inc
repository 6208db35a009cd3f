* bond wires between the board and the eskel pads

* BOND WIRE
* 1 nH and 0.1 ohm a wire, one wire a pin and no coupling between wires. The board side of
* every wire is the bench node, so supplies, sources and loads sit beyond the package. VSS
* keeps a single wire, which puts the whole return of every supply through 1 nH. It is kept
* as the harder case, since a real PA package would ground eskel through several wires or
* down-bonds.
.param lbond=1n rbond=0.1
.subckt bondwire BOARD PAD
Lwire BOARD mid {lbond}
Rwire mid PAD {rbond}
.ends bondwire

.subckt package VDD VDD_PA VDD_PA_REF VSS RFIN_P RFIN_N RFOUT_P RFOUT_N
+ vdd_pad vdd_pa_pad vdd_pa_ref_pad vss_pad rfin_p_pad rfin_n_pad rfout_p_pad rfout_n_pad
Xvdd VDD vdd_pad bondwire
Xvdd_pa VDD_PA vdd_pa_pad bondwire
Xvdd_pa_ref VDD_PA_REF vdd_pa_ref_pad bondwire
Xvss VSS vss_pad bondwire
Xrfin_p RFIN_P rfin_p_pad bondwire
Xrfin_n RFIN_N rfin_n_pad bondwire
Xrfout_p RFOUT_P rfout_p_pad bondwire
Xrfout_n RFOUT_N rfout_n_pad bondwire
.ends package

Xpackage vdd vdd_pa vdd_pa_ref 0 rfin_p rfin_n rfout_p rfout_n
+ vdd_pad vdd_pa_pad vdd_pa_ref_pad vss_pad rfin_p_pad rfin_n_pad rfout_p_pad rfout_n_pad package
