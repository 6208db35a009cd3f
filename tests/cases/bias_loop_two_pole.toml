# Element values of the deck and the closed form of its loop gain,
# T = A0 rload / (rload + rsource) / ((1 + jf/f1) (1 + jf/f2)) with A0 = gm1 r1 gm2 r2.
# loop_gain_db is |T| at 10 Hz, the lowest point of the sweep.

[elements]
gm1 = 1e-3
r1 = 1e5
f1 = 1e3
gm2 = 1e-3
r2 = 1e4
f2 = 1e6
rsource = 10.0
rload = 1e6
cload = 0.0

[expected]
phase_margin_deg = 51.900392
unity_gain_mhz = 0.7861452
loop_gain_db = 59.999479
