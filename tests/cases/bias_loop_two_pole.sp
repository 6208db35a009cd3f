Two-pole loop of ideal elements, broken at a low-impedance driver

.param twopi=6.283185307179586
.param gm1=1m r1=100k f1=1k
.param gm2=1m r2=10k f2=1meg
.param rsource=10 rload=1meg

* INVERTING FIRST POLE
g1 n1 0 vg_x 0 {gm1}
rp1 n1 0 {r1}
cp1 n1 0 {1/(twopi*r1*f1)}

* SECOND POLE
g2 0 n2 n1 0 {gm2}
rp2 n2 0 {r2}
cp2 n2 0 {1/(twopi*r2*f2)}

* DRIVER AND LOAD
e1 drive 0 n2 0 1
rs drive vg_y {rsource}
rl vg_x 0 {rload}

* LOOP BREAK
vprobe_y vg_y inject dc 0
iinj 0 inject dc 0 ac 0
vinj inject series dc 0 ac 1
vprobe_x series vg_x dc 0

.control
set wr_singlescale
set wr_vecnames
ac dec 100 10 1g
wrdata bias_loop_v.txt v(vg_y) v(vg_x)
alter vinj acmag=0
alter iinj acmag=1
ac dec 100 10 1g
wrdata bias_loop_i.txt i(vprobe_y) i(vprobe_x)
.endc
.end
