# Element values of the deck and the closed form of its loop gain. The load
# cload || rload behind rsource adds a third pole at (rload + rsource) / (2 pi rload rsource cload),
# so T = A0 rload / (rload + rsource) / ((1 + jf/f1) (1 + jf/f2) (1 + jf/f3)).
# T_v alone is A + rsource / Z_load and crosses 1 twice, T_i alone misses by 26 degrees.

[elements]
gm1 = 1e-3
r1 = 1e5
f1 = 1e3
gm2 = 1e-3
r2 = 1e4
f2 = 1e6
rsource = 5e3
rload = 5e3
cload = 20e-12

[expected]
phase_margin_deg = 57.771815
unity_gain_mhz = 0.4512370
loop_gain_db = 53.978966
