import os
import re
import subprocess
import sys
from pathlib import Path

from measure import cli, sparam

ROOT = Path(__file__).resolve().parent.parent
TRIM_PATTERN = re.compile(r"^trim_code = (\d+)\s*$", re.MULTILINE)

# TRIM DECK
# The trim bench itself, with the corner's header and netlist and its includes made absolute.
# ngspice lowercases the deck, the d_cosim image path too, so the image is linked into the
# run folder and the trim logic include is copied there with a relative image path.
TRIM_BENCH = ROOT / "benches" / "trim.sp"
INCLUDE = re.compile(r"^\.include\s+(?!/)(\S+)\s*$")
TRIM_LOGIC = "benches/lib/trim_logic.inc"
COSIM_INCLUDE = ROOT / "build" / "logic" / "trim_sar_cosim.inc"
COSIM_IMAGE = ROOT / "build" / "logic" / "trim_sar.vvp"
COSIM_LINK = "trim_sar.vvp"
SIM_ARGS = re.compile(r'sim_args=\["[^"]*"\]')


def local_trim_logic(directory):
    if not COSIM_IMAGE.exists() or not COSIM_INCLUDE.exists():
        raise ValueError(f"{COSIM_IMAGE} is not built (make logic)")
    link = directory / COSIM_LINK
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(COSIM_IMAGE)

    model, count = SIM_ARGS.subn(f'sim_args=["./{COSIM_LINK}"]', COSIM_INCLUDE.read_text())
    text = (ROOT / TRIM_LOGIC).read_text()
    cosim_line = re.compile(r"^\.include\s+\S*trim_sar_cosim\.inc\s*$", re.MULTILINE)
    text, lines = cosim_line.subn(model.strip().replace("\\", "\\\\"), text)
    if count != 1 or lines != 1:
        raise ValueError(f"{TRIM_LOGIC} or {COSIM_INCLUDE} has no single d_cosim model line")
    local = directory / "trim_logic.inc"
    local.write_text(text)
    return local


def trim_deck(header, netlist, directory):
    def resolve(path):
        return local_trim_logic(directory) if path == TRIM_LOGIC else ROOT / path

    lines = TRIM_BENCH.read_text().splitlines()
    body = [f".include {resolve(match.group(1))}" if (match := INCLUDE.match(line)) else line
            for line in lines[1:]]
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"] + body) + "\n"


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

    trim_log = run_deck(directory, "trim", trim_deck(header, netlist, directory))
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
