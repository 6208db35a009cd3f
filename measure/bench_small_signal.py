import os
import re
import subprocess
import sys
from pathlib import Path

from measure import cli, sparam

ROOT = Path(__file__).resolve().parent.parent
TRIM_PATTERN = re.compile(r"^trim_code = (\d+)\s*$", re.MULTILINE)

# TRIM DECK
TRIM_DECK = """Eskel trim before the S-parameter run
.include {header}
.include {netlist}
.include {root}/circuits/eskel.sp
.include {root}/benches/lib/trim_logic.inc
.param iref=100u t_pa=0 t_release=1.5u
.include {root}/benches/lib/powerup.inc
Rin_p rfin_p 0 50
Rin_n rfin_n 0 50
Rload rfout_p rfout_n 50
.option method=gear reltol=1e-4
.control
save v(vdd) v(done) v(tc4) v(tc3) v(tc2) v(tc1) v(tc0)
tran 5n 5u 0 5n
meas tran v_dd find v(vdd) at=5u
meas tran v_done find v(done) at=5u
meas tran b4 find v(tc4) at=5u
meas tran b3 find v(tc3) at=5u
meas tran b2 find v(tc2) at=5u
meas tran b1 find v(tc1) at=5u
meas tran b0 find v(tc0) at=5u
let trim_done = v_done gt v_dd/2
let trim_code = 16*(b4 gt v_dd/2) + 8*(b3 gt v_dd/2) + 4*(b2 gt v_dd/2) + 2*(b1 gt v_dd/2) + (b0 gt v_dd/2)
echo "trim_done = $&trim_done"
echo "trim_code = $&trim_code"
.endc
.end
"""

# S-PARAMETER DECK
# The override holds TRIM_CODE at the trimmed value with ROUND low. The operating point of an
# S-parameter run has no clock, so the code is applied where the override puts it, at the
# DAC buffer inputs, with ROUND high as after DONE.
SPARAM_DECK = """Eskel four-port S-parameters at the trimmed code
.include {header}
.include {netlist}
.include {root}/circuits/eskel.sp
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
Xdut rfin_p rfin_n rfout_p rfout_n vdd vdd_pa vdd_pa_ref 0 iref tc4 tc3 tc2 tc1 tc0 round strobe decision eskel
vrfin_p rfin_p 0 dc 0 ac 1 portnum 1 z0 50
vrfin_n rfin_n 0 dc 0 ac 1 portnum 2 z0 50
vrfout_p rfout_p 0 dc {{vdd_pa}} ac 1 portnum 3 z0 25
vrfout_n rfout_n 0 dc {{vdd_pa}} ac 1 portnum 4 z0 25
.control
set wr_singlescale
set wr_vecnames
sp lin 116 0.5e9 12e9
wrdata small_signal.txt S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
.endc
.end
"""


def run_deck(directory, name, text):
    deck = directory / f"{name}.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=directory,
                            capture_output=True, text=True)
    (directory / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^Error", result.stdout + result.stderr, re.MULTILINE):
        raise ValueError(f"ngspice failed on {deck}")
    return result.stdout


def figures(directory):
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])

    trim_log = run_deck(directory, "trim", TRIM_DECK.format(header=header, netlist=netlist, root=ROOT))
    match = TRIM_PATTERN.search(trim_log)
    if not match or "trim_done = 1" not in trim_log:
        raise ValueError("the trim did not finish, so there is no code to hold")
    code = int(match.group(1))

    levels = {f"b{bit}": vdd * ((code >> bit) & 1) for bit in range(5)}
    run_deck(directory, "sparam", SPARAM_DECK.format(header=header, netlist=netlist, root=ROOT, **levels))

    values = {"trim_code": code}
    values.update(sparam.summarize(directory / "small_signal.txt"))
    return values


if __name__ == "__main__":
    sys.exit(cli.main(figures))
