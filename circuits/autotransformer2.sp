.subckt autotransformer2 TAP CT OUT params:
+ lm=0.8n    $ each winding
+ k=0.7      $ each primary segment to the secondary
+ q=10       $ at 3 GHz, sets the series loss
+ cc=140f    $ interwinding, estimate below
+ kp=0.5     $ between the primary segments, estimate below
.param rm={6.283185307179586*3e9*lm/q}

* PRIMARY SEGMENTS
* All windings are dotted at the end nearer CT, so the secondary continues both segments.
* Reversing the secondary, or both segments, makes the half step down instead of up.
Lpri1 CT pri1 {lm}
Rpri1 pri1 TAP {rm}
Lpri2 CT pri2 {lm}
Rpri2 pri2 TAP {rm}

* SECONDARY
Lsec TAP sec {lm}
Rsec sec OUT {rm}

* COUPLING
* kp is the mutual inductance of two adjacent turns of the reference coil (415 x 530 um,
* 30 um lines at 40 um pitch) over their self inductance. Neumann sums over concentric
* rectangular loops give 0.48 to 0.51.
Kpri1_sec Lpri1 Lsec {k}
Kpri2_sec Lpri2 Lsec {k}
Kpri1_pri2 Lpri1 Lpri2 {kp}

* INTERWINDING CAPACITANCE
* Same facing run as the one-segment coil, about 140 fF as coplanar strips in oxide and an
* upper estimate. Only the segment next to the secondary faces it, and the two segments sit
* at equal potential along their length, so nothing is placed between them.
Cstart CT TAP {cc/2}
Cend TAP OUT {cc/2}
.ends autotransformer2
