.subckt autotransformer1 TAP CT OUT params: lm=0.8n k=0.7 q=10 cc={2*70f}
.param rm={6.283185307179586*3e9*lm/q}
Lpri CT pri {lm}
Rpri pri TAP {rm}
Lsec TAP sec {lm}
Rsec sec OUT {rm}
Kpri_sec Lpri Lsec {k}
Cstart CT TAP {cc/2}
Cend TAP OUT {cc/2}
.ends autotransformer1

.subckt autotransformer2 TAP CT OUT params: lm=0.8n k=0.7 q=10 cc=140f kp=0.5
.param rm={6.283185307179586*3e9*lm/q}
Lpri1 CT pri1 {lm}
Rpri1 pri1 TAP {rm}
Lpri2 CT pri2 {lm}
Rpri2 pri2 TAP {rm}
Lsec TAP sec {lm}
Rsec sec OUT {rm}
Kpri1_sec Lpri1 Lsec {k}
Kpri2_sec Lpri2 Lsec {k}
Kpri1_pri2 Lpri1 Lpri2 {kp}
Cstart CT TAP {cc/2}
Cend TAP OUT {cc/2}
.ends autotransformer2
