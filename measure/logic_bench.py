import re
import subprocess
import sys
from pathlib import Path

from measure import cli

ROOT = Path(__file__).resolve().parent.parent

# BENCHES
# Each bench is compiled into the run folder and must print every count named here once.
BENCHES = {
    "trim_sar_tb": (["logic/trim_sar.sv", "model/eskel_model.sv", "logic/trim_sar_tb.sv"],
                    ["failures", "known_misses", "checks"]),
    "trim_sar_reset_tb": (["logic/trim_sar.sv", "logic/trim_sar_reset_tb.sv"],
                          ["unknown_outputs"]),
}
COUNT = re.compile(r"^\w+\s*=")


def read_counts(text, names):
    """Return each named count of a bench log; a missing, repeated or garbled line fails."""
    counts = {}
    for name in names:
        lines = [line for line in text.splitlines() if re.match(rf"{name}\s*=", line)]
        if not lines:
            raise ValueError(f"no '{name} = N' line in the bench output")
        if len(lines) > 1:
            raise ValueError(f"'{name}' is printed {len(lines)} times")
        match = re.fullmatch(rf"{name} = (\d+)\s*", lines[0])
        if not match:
            raise ValueError(f"garbled line: {lines[0]!r}")
        counts[name] = int(match.group(1))
    return counts


def compile_bench(directory, top, defines=()):
    sources, _ = BENCHES[top]
    image = Path(directory) / f"{top}.vvp"
    command = ["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(image)]
    command += [f"-D{define}" for define in defines]
    command += [str(ROOT / source) for source in sources]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise ValueError(f"iverilog failed on {top}: {result.stderr.strip()}")
    return image


def run_bench(directory, top):
    directory = Path(directory)
    result = subprocess.run(["vvp", "-n", f"{top}.vvp"], cwd=directory,
                            capture_output=True, text=True)
    (directory / f"{top}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ValueError(f"vvp failed on {top} (exit {result.returncode}), see {top}.log")
    return result.stdout


def figures(directory):
    values = {}
    for top, (_, names) in BENCHES.items():
        compile_bench(directory, top)
        output = run_bench(directory, top)
        values.update(read_counts(output, names))

        # case groups, known misses and failed checks, for the log
        for line in output.splitlines():
            if not COUNT.match(line) and "$finish called" not in line:
                print(line)
    return values


if __name__ == "__main__":
    sys.exit(cli.main(figures))
