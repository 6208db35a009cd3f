# Closed form of the differential half circuit (50 ohm source, 20 ohm series arm, then 100
# ohm, 200 ohm, 0.5 nH and 5.6 pF to ground, 25 ohm load) on the deck's 0.1 GHz grid. The
# tank resonates at 3.008 GHz, so the sweep peaks at 3.0 GHz, and the band edges are the
# grid's dB values interpolated linearly between 2.1 and 2.2 GHz and between 4.1 and 4.2 GHz.
# mu is lowest at the low end of the core band, and mu' is 2.333 at every point.
gain_db = -4.684204
gain_2p9ghz_db = -4.737563
gain_3p1ghz_db = -4.720782
gain_peak_db = -4.684204
gain_peak_freq_ghz = 3.0
band_3db_low_ghz = 2.182213
band_3db_high_ghz = 4.146585
s11_db = -17.454082
mu_core_min = 1.386740
mu_core_freq_ghz = 2.5
delta_max = 0.427799
delta_max_freq_ghz = 0.5
# The tank and the line-to-line resistor carry no common mode, so the common-mode figures are
# those of the resistive common-mode case at every frequency.
cm_reflection_max = 0.411765
cm_core_reflection_max = 0.411765
cm_core_out_reflection_max = 0.244444
cm_core_in_reflection_max = 0.411765
