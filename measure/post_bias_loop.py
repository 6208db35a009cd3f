import sys

from measure import cli, loop

# FILE CONVENTION
# The deck breaks the VG generator loop between the follower output (VG_OUT,
# node vg_y) and the loaded node (VG_IN, node vg_x) with this chain:
#   vprobe_y vg_y inject 0        y-side probe, + terminal on vg_y
#   iinj 0 inject ac ...          shunt current into the break
#   vinj inject series ac ...     series voltage injection
#   vprobe_x series vg_x 0        x-side probe, - terminal on vg_x
#
# | File            | Run                      | Vectors (complex pairs) |
# |-----------------|--------------------------|-------------------------|
# | bias_loop_v.txt | vinj ac 1, iinj ac 0     | v(vg_y) v(vg_x)         |
# | bias_loop_i.txt | vinj ac 0, iinj ac 1     | i(vprobe_y) i(vprobe_x) |
#
# Both are written by wrdata with wr_singlescale and wr_vecnames over the same
# ac sweep, whose lowest frequency gives loop_gain_db.
VOLTAGE_FILE = "bias_loop_v.txt"
CURRENT_FILE = "bias_loop_i.txt"
VECTORS = {
    "y_voltage": "v(vg_y)",
    "x_voltage": "v(vg_x)",
    "y_current": "i(vprobe_y)",
    "x_current": "i(vprobe_x)",
}


def figures(directory):
    frequency, t_v, t_i = loop.read_injection(directory / VOLTAGE_FILE, directory / CURRENT_FILE, **VECTORS)
    return loop.stability(frequency, loop.double_injection(t_v, t_i))


if __name__ == "__main__":
    sys.exit(cli.main(figures))
