# Closed form of the common mode. Output common mode with the 50 ohm sources: each side is
# 100 ohm in parallel with 20 + 50 ohm, 20.59 ohm for both, against 12.5 ohm. Input common
# mode with the floating load, which carries no common-mode current: each side is 20 + 100
# ohm, 60 ohm for both, against 25 ohm. No element is reactive, so every point is the same.
cm_out_reflection_max = 0.244444
cm_in_reflection_max = 0.411765
cm_reflection_max = 0.411765
cm_return_min = 0.755556
