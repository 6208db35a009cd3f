# Closed form of the differential half circuit (50 ohm source, 20 ohm series arm,
# 200 ohm shunt in parallel with 20 ohm and a 1 nH, 1 pF tank, 25 ohm load) on the
# deck's 0.1 GHz grid. K of a series arm then a shunt branch is 1 + 2 R G.
gain_db = -5.796024
k_min = 1.200138
k_min_freq_ghz = 5.0
# Common mode. The line-to-line branches carry none, so the output common mode sees 20 + 50
# ohm a side, 35 ohm for both, against 12.5 ohm, and the input common mode looks through the
# series arms into the open floating load.
cm_out_reflection_max = 0.473684
cm_in_reflection_max = 1.0
