.subckt autotransformer1 TAP CT OUT params:
+ lm=0.8n    $ each winding
+ k=0.7      $ primary to secondary
+ q=10       $ at 3 GHz, sets the series loss
+ cc=140f    $ interwinding, estimate below
.param rm={6.283185307179586*3e9*lm/q}

* WINDINGS
* Both windings are dotted at the end nearer CT, so the secondary continues the primary.
* Reversing either one makes the half step down instead of up.
Lpri CT pri {lm}
Rpri pri TAP {rm}
Lsec TAP sec {lm}
Rsec sec OUT {rm}
Kpri_sec Lpri Lsec {k}

* INTERWINDING CAPACITANCE
* The reference coil has about 1.6 mm of 30 um lines facing each other across a 10 um gap.
* As coplanar strips in oxide with the sidewall added this is near 0.087 fF/um, so Cc is about
* 140 fF. Substrate shielding is left out, so this is an upper estimate. Half sits at each end
* of the facing run, where CT faces TAP and TAP faces OUT.
Cstart CT TAP {cc/2}
Cend TAP OUT {cc/2}
.ends autotransformer1
