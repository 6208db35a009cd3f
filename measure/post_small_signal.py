import sys

from measure import cli, sparam

# FILE CONVENTION
# frequency, then S_1_1 to S_4_4 as complex column pairs, with ports 1 to 4 on RFIN_P, RFIN_N,
# RFOUT_P and RFOUT_N at sparam.PORT_Z0. FILE covers sparam.BAND with points at 2.9, 3.0 and
# 3.1 GHz, and Sdd21 falls 3 dB below its peak inside it on both sides. COMMON_MODE_FILE covers
# sparam.COMMON_MODE_BAND.
FILE = "small_signal.txt"
COMMON_MODE_FILE = "small_signal_cm.txt"


def figures(directory):
    return sparam.summarize(directory / FILE, directory / COMMON_MODE_FILE)


if __name__ == "__main__":
    sys.exit(cli.main(figures))
