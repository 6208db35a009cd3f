import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# BENCH DECKS IN A COMMAND BENCH
# A plain bench deck with the corner's header and netlist in front and its includes made
# absolute. ngspice lowercases the deck, the d_cosim image path too, so the image is linked
# into the run folder and the trim logic include is copied there with a relative image path.
INCLUDE = re.compile(r"^\.include\s+(?!/)(\S+)\s*$")
TRIM_LOGIC = "benches/lib/trim_logic.inc"
COSIM_INCLUDE = ROOT / "build" / "logic" / "trim_sar_cosim.inc"
COSIM_IMAGE = ROOT / "build" / "logic" / "trim_sar.vvp"
COSIM_LINK = "trim_sar.vvp"
SIM_ARGS = re.compile(r'sim_args=\["[^"]*"\]')
ERROR_LINE = re.compile(r"^Error", re.MULTILINE)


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


def bench_deck(bench, header, netlist, directory):
    """Text of a bench deck (a path below the project root) for one corner's header and netlist."""
    def resolve(path):
        return local_trim_logic(directory) if path == TRIM_LOGIC else ROOT / path

    lines = (ROOT / bench).read_text().splitlines()
    body = [f".include {resolve(match.group(1))}" if (match := INCLUDE.match(line)) else line
            for line in lines[1:]]
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"] + body) + "\n"


def run_deck(directory, name, text):
    """Run one deck in batch mode in the run folder and return what ngspice printed."""
    deck = directory / f"{name}.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=directory,
                            capture_output=True, text=True)
    output = result.stdout + result.stderr
    (directory / f"{name}.log").write_text(output)
    if result.returncode != 0 or ERROR_LINE.search(output):
        raise ValueError(f"ngspice failed on {deck}")
    return result.stdout


def printed(output, name):
    """The value printed as 'name = number' by a deck, which must appear exactly once."""
    values = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", output, re.MULTILINE)
    if len(values) != 1:
        raise ValueError(f"{name} printed {len(values)} times, expected once")
    try:
        return float(values[0])
    except ValueError:
        raise ValueError(f"{name} = {values[0]!r} is not a number") from None
