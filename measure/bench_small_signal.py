import os
import re
import sys

from measure import cli, sparam
from measure.decks import ROOT, bench_deck, run_deck

TRIM_BENCH = "benches/trim.sp"
TRIM_PATTERN = re.compile(r"^trim_code = (\d+)\s*$", re.MULTILINE)


# S-PARAMETER DECK
# The override holds TRIM_CODE at the trimmed value with ROUND low. The operating point of an
# S-parameter run has no clock, so the code is applied where the override puts it, at the
# DAC buffer inputs, with ROUND high as after DONE.
# Eskel sits on its pads behind the bond wires of package.inc, as in the RF benches, and the
# supplies and the four ports are on the board side. The linear sweep carries the gain and the
# differential-mode figures. The logarithmic one reaches down to the bond-wire resonances for
# the common mode, at 100 points a decade to resolve a Q of 10.
SPARAM_DECK = """Eskel four-port S-parameters at the trimmed code, package included
.include {header}
.include {netlist}
.include {root}/circuits/eskel.sp
.include {root}/benches/lib/package.inc
Vvdd vdd_src 0 {{vdd}}
Rvdd vdd_src vdd 0.1
Vvdd_pa vdd_pa_src 0 {{vdd_pa}}
Rvdd_pa vdd_pa_src vdd_pa 0.1
Vvdd_pa_ref vdd_pa_ref_src 0 {{vdd_pa}}
Rvdd_pa_ref vdd_pa_ref_src vdd_pa_ref 0.1
Iiref 0 iref 100u
Vtc4 tc4 0 {b4}
Vtc3 tc3 0 {b3}
Vtc2 tc2 0 {b2}
Vtc1 tc1 0 {b1}
Vtc0 tc0 0 {b0}
Vround round 0 {{vdd}}
Vstrobe strobe 0 0
Xdut rfin_p_pad rfin_n_pad rfout_p_pad rfout_n_pad vdd_pad vdd_pa_pad vdd_pa_ref_pad vss_pad iref
+ tc4 tc3 tc2 tc1 tc0 round strobe decision eskel
vrfin_p rfin_p 0 dc 0 ac 1 portnum 1 z0 50
vrfin_n rfin_n 0 dc 0 ac 1 portnum 2 z0 50
vrfout_p rfout_p 0 dc {{vdd_pa}} ac 1 portnum 3 z0 25
vrfout_n rfout_n 0 dc {{vdd_pa}} ac 1 portnum 4 z0 25
.control
set wr_singlescale
set wr_vecnames
sp lin 116 0.5e9 12e9
wrdata small_signal.txt {vectors}
sp dec 100 10e6 12.1e9
wrdata small_signal_cm.txt {vectors}
.endc
.end
"""


def figures(directory):
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])

    trim_log = run_deck(directory, "trim", bench_deck(TRIM_BENCH, header, netlist, directory))
    match = TRIM_PATTERN.search(trim_log)
    if not match or "trim_done = 1" not in trim_log:
        raise ValueError("the trim did not finish, so there is no code to hold")
    code = int(match.group(1))

    levels = {f"b{bit}": vdd * ((code >> bit) & 1) for bit in range(5)}
    vectors = " ".join(name.upper() for name in sparam.s_vector_names())
    run_deck(directory, "sparam", SPARAM_DECK.format(header=header, netlist=netlist, root=ROOT,
                                                     vectors=vectors, **levels))

    values = {"trim_code": code}
    values.update(sparam.summarize(directory / "small_signal.txt", directory / "small_signal_cm.txt"))
    return values


if __name__ == "__main__":
    sys.exit(cli.main(figures))
