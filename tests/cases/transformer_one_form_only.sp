.subckt autotransformer1 TAP CT OUT params: lm=0.8n k=0.7 q=10 cc=140f
.param rm={6.283185307179586*3e9*lm/q}
Lpri CT pri {lm}
Rpri pri TAP {rm}
Lsec TAP sec {lm}
Rsec sec OUT {rm}
Kpri_sec Lpri Lsec {k}
Cstart CT TAP {cc/2}
Cend TAP OUT {cc/2}
.ends autotransformer1
