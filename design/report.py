"""Runs one design bench under signoff and prints the figures of a make target as tables."""
import argparse
import hashlib
import re
import resource
import subprocess
import sys
from pathlib import Path

# FIGURES SHOWN PER BENCH
COLUMNS = {
    "core_half": ["drain_fundamental_ma", "drain_fundamental_n_ma", "pout_dbm", "drain_drift_pct",
                  "pout_drift_db", "vcas_end_v", "tap_peak_v", "lv_drain_peak_v", "points"],
    "end_codes": ["iq_code0_ma", "iq_code16_ma", "iq_code31_ma", "vg_code16_v", "code_check", "points"],
    "replica_ratio": ["replica_ma", "core_ma", "replica_ratio", "sense_minus_ref_mv", "points"],
    "trim": ["trim_done", "trim_code", "iq_ma", "iq_pretrim_ma", "pq_mw", "points"],
    "large_signal": ["trim_done", "psat_dbm", "drain_eff_pct", "pae_pct", "driver_vds_peak_v", "points"],
    "psat_window": ["trim_done", "psat_dbm", "drain_eff_pct", "pae_pct", "driver_vds_peak_v", "points"],
    "psat_fine": ["trim_done", "psat_dbm", "drain_eff_pct", "pae_pct", "driver_vds_peak_v", "points"],
    "late_pa_after": ["trim_done", "trim_code", "iq_ma", "iq_pretrim_ma", "points"],
    "late_pa_before": ["trim_done", "trim_code", "iq_ma", "iq_pretrim_ma", "points"],
    "trim_late_pa": ["trim_done", "trim_code", "iq_ma", "iq_pretrim_ma", "points"],
    "bias_loop": ["phase_margin_deg", "loop_gain_db", "unity_gain_mhz"],
    "comparator_trip": ["trip_mv", "delay_rise_ns", "delay_fall_ns", "kick_sense_mv", "kick_ref_mv"],
}
TARGET_LSB = 0.0194                              # one DAC step over nominal
IQ_PER_IREF = 200.0
REPLICA_TARGET = 0.100


class RunError(Exception):
    pass


# RUN ONE BENCH
def circuits_digest():
    digest = hashlib.sha1()
    for path in sorted(Path("circuits").glob("*.sp")):
        digest.update(path.name.encode() + b"\0" + path.read_bytes())
    return digest.hexdigest()[:10]


def run(output, bench, command):
    circuits = circuits_digest()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    text = result.stdout + f"cpu_s = {cpu:.1f}\ncircuits = {circuits}\n"

    # The circuits are shared with other work, so a run during which they changed is void.
    if circuits_digest() != circuits:
        text += "error: the circuits changed during the run\n"

    # signoff exits 1 when a row of the limits is missed, which is a result here and not a
    # failed run. A run failed when its summary line is missing or names an error.
    output = Path(output)
    log = output.with_suffix(".log")
    log.write_text(text)
    try:
        parse(text, bench)
    except RunError as error:
        print(text, end="")
        print(f"error: {bench}: {error}", file=sys.stderr)
        return 1
    log.replace(output)
    print(text, end="")
    return 0


# PARSING
def number(text):
    try:
        return float(text)
    except ValueError:
        return None


def parse(text, bench):
    """Figures of each summary line of one bench, keyed by where it ran."""
    runs = {}
    for line in text.splitlines():
        if not line.startswith(bench + " ") or ": " not in line:
            continue
        where, _, figures = line[len(bench) + 1:].partition(": ")
        if re.search(r"\berror\b", figures, re.IGNORECASE):
            raise RunError(f"{where}: {figures}")
        values = {}
        for item in figures.split(", "):
            name, equals, value = item.partition("=")
            if not equals:
                raise RunError(f"{where}: unparsed item '{item}'")
            values[name.strip()] = value.strip()
        runs[where] = values
    if not runs:
        raise RunError("no summary line")
    if re.search(r"^error: ", text, re.MULTILINE):
        raise RunError(re.search(r"^error: (.*)$", text, re.MULTILINE).group(1))
    cpu = re.search(r"^cpu_s = (\S+)$", text, re.MULTILINE)
    circuits = re.search(r"^circuits = (\S+)$", text, re.MULTILINE)
    if not cpu or not circuits:
        raise RunError("no CPU time or circuit digest")
    for values in runs.values():
        values["cpu_s"] = cpu.group(1)
        values["circuits"] = circuits.group(1)
    return runs


def load(paths):
    """Runs of every file, as (bench, where, figures) in file order."""
    rows = []
    for path in paths:
        bench = Path(path).name.split(".")[0]
        for where, values in parse(Path(path).read_text(), bench).items():
            rows.append((bench, where, values))
    return rows


# TABLES
def table(headings, rows):
    lines = ["| " + " | ".join(headings) + " |", "|" + "---|" * len(headings)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def require(values, name, where):
    if name not in values:
        raise RunError(f"{where}: figure {name} was not printed")
    return values[name]


def bench_tables(rows):
    blocks = []
    for bench in dict.fromkeys(bench for bench, _, _ in rows):
        columns = COLUMNS[bench] + ["cpu_s", "circuits"]
        body = [[where] + [require(values, name, f"{bench} {where}") for name in columns]
                for name_of, where, values in rows if name_of == bench]
        blocks.append(f"{bench}\n\n" + table(["run"] + columns, body))
    return blocks


def iref_step(rows):
    body = []
    for _, where, values in rows:
        match = re.search(r"iref=(\S+)u", where)
        if not match:
            raise RunError(f"{where}: no iref in the run name")
        iref = float(match.group(1)) * 1e-6
        target = IQ_PER_IREF * iref * 1e3
        iq = number(require(values, "iq_ma", where))
        if iq is None:
            raise RunError(f"{where}: iq_ma is not a number")
        step = (iref / 100e-6 - 1) / TARGET_LSB
        body.append([f"{1e6 * iref:.3f}", f"{step:.2f}", require(values, "trim_done", where),
                     require(values, "trim_code", where), f"{iq:.3f}", f"{target:.3f}",
                     f"{100 * (iq / target - 1):+.3f}", values["cpu_s"], values["circuits"]])
    return "trim against IREF\n\n" + table(
        ["iref_ua", "lsb", "trim_done", "trim_code", "iq_ma", "target_ma", "error_pct", "cpu_s", "circuits"], body)


def psat_difference(rows):
    psat = {bench: number(require(values, "psat_dbm", bench)) for bench, _, values in rows}
    if None in psat.values() or "large_signal" not in psat or len(psat) < 2:
        raise RunError("psat of the normal run and of a fine run is needed")
    return "\n".join(f"psat_difference_db ({bench} less large_signal) = {value - psat['large_signal']:.3f}"
                     for bench, value in psat.items() if bench != "large_signal")


def replica_error(rows):
    lines = []
    for _, where, values in rows:
        ratio = number(require(values, "replica_ratio", where))
        lines.append(f"replica_ratio_error_pct ({where}) = {100 * (ratio / REPLICA_TARGET - 1):+.2f}")
    return "\n".join(lines)


def report(target, paths):
    rows = load(paths)
    if target == "iref-step":
        blocks = [iref_step(rows)]
    else:
        blocks = bench_tables(rows)
    if target == "psat-tmax":
        blocks.append(psat_difference(rows))
    if target == "replica-ratio":
        blocks.append(replica_error(rows))
    print(f"{target}\n")
    print("\n\n".join(blocks))
    total = sum(float(re.search(r"^cpu_s = (\S+)$", Path(path).read_text(), re.MULTILINE).group(1))
                for path in paths)
    print(f"\ncpu_s_total = {total:.1f}")
    if len({values["circuits"] for _, _, values in rows}) > 1:
        raise RunError("the runs of this target simulated different circuits")


def main():
    parser = argparse.ArgumentParser()
    sub = parser.add_subparsers(dest="mode", required=True)
    one = sub.add_parser("run")
    one.add_argument("output")
    one.add_argument("bench")
    one.add_argument("command", nargs=argparse.REMAINDER)
    many = sub.add_parser("table")
    many.add_argument("target")
    many.add_argument("paths", nargs="+")
    args = parser.parse_args()

    try:
        if args.mode == "run":
            command = args.command[1:] if args.command[:1] == ["--"] else args.command
            return run(args.output, args.bench, command)
        report(args.target, args.paths)
    except (OSError, RunError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
