import math
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

from measure import spice

FREQUENCY = 3e9
OMEGA = 2 * math.pi * FREQUENCY
LOAD = 50.0
HALF_LOAD = 25.0
QUALITIES = (5, 10, 20)
LOSSLESS_Q = 1e9  # at q 1e12 ngspice's AC result drifts by 2e-5
LOSSLESS_TOLERANCE_PCT = 0.5
TIMEOUT_S = 120

FORMS = {"autotransformer1": 1, "autotransformer2": 2}
REQUIRED = {1: ("lm", "k", "q", "cc"), 2: ("lm", "k", "q", "cc", "kp")}
ROOT = Path(__file__).resolve().parents[1]


class TransformerError(Exception):
    pass


# CLOSED FORMS

def input_impedance(segments, load, lm, k, q, cc, kp=0.0, omega=OMEGA):
    """Impedance at TAP of one autotransformer half, CT grounded and OUT loaded by `load`.

    Each winding has z = Rm + j*w*Lm with Rm = w3*Lm/Q (w3 = 2*pi*3 GHz), each primary
    segment couples to the secondary by zm = j*w*k*Lm, and the two segments to each other by
    zp = j*w*kp*Lm. Segments in parallel between the same nodes carry equal currents, so the
    primary reduces to one winding z1 = (z + zp)/2 (z1 = z for one segment) with mutual zm to
    the secondary z2 = z. Both are dotted at the CT side, the secondary running TAP to OUT.

    With D = z1*z2 - zm**2 and the interwinding capacitance Cc split as Cc/2 from TAP to CT
    and Cc/2 from TAP to OUT, the nodal admittance matrix of (TAP, OUT) is

        Y11 = (z1 + z2 + 2*zm)/D + j*w*Cc
        Y12 = -(z1 + zm)/D - j*w*Cc/2
        Y22 = z1/D + j*w*Cc/2 + 1/RL

    and Zin = Y22/(Y11*Y22 - Y12**2). With Cc = 0 this is
    Zin = (z1*(RL + z2) - zm**2)/(RL + z1 + z2 + 2*zm).
    """
    y11, y12, y22 = _node_admittances(segments, load, lm, k, q, cc, kp, omega)
    return y22 / (y11 * y22 - y12 * y12)


def input_resistance(segments, load, lm, k, q, cc, kp=0.0, omega=OMEGA):
    return input_impedance(segments, load, lm, k, q, cc, kp, omega).real


def tuned_tap(segments, load, lm, k, q, cc, kp=0.0, omega=OMEGA):
    """Shunt capacitance that makes the tap real, the real tap resistance that remains,
    and the power into the load over the power into TAP."""
    y11, y12, y22 = _node_admittances(segments, load, lm, k, q, cc, kp, omega)
    admittance = (y11 * y22 - y12 * y12) / y22
    if admittance.real <= 0:
        raise TransformerError(f"tap conductance {admittance.real:g} S is not positive")
    out_per_tap = -y12 / y22
    efficiency = abs(out_per_tap) ** 2 / load / admittance.real
    return -admittance.imag / omega, 1 / admittance.real, efficiency


def maximum_available_gain(y11, y12, y22):
    """Gain of a reciprocal 2-port with both ports conjugate-matched, from its Y-parameters."""
    if y12 == 0:
        raise TransformerError("Y12 is zero, the ports are not coupled")
    stability = (2 * y11.real * y22.real - (y12 * y12).real) / abs(y12 * y12)
    if not stability >= 1:
        raise TransformerError(f"stability factor {stability:g} is below 1, no conjugate match")
    return stability - math.sqrt(stability * stability - 1)


def minimum_insertion_loss_db(segments, lm, k, q, cc, kp=0.0, omega=OMEGA):
    """Loss of one autotransformer half between conjugate-matched terminations."""
    return -10 * math.log10(maximum_available_gain(*_coil_admittances(segments, lm, k, q, cc, kp, omega)))


def _node_admittances(segments, load, lm, k, q, cc, kp, omega):
    if load <= 0:
        raise TransformerError(f"no such load: {load}")
    y11, y12, y22 = _coil_admittances(segments, lm, k, q, cc, kp, omega)
    return y11, y12, y22 + 1 / load


def _coil_admittances(segments, lm, k, q, cc, kp, omega):
    if segments not in (1, 2):
        raise TransformerError(f"{segments} primary segments, expected 1 or 2")
    if lm <= 0 or q <= 0 or cc < 0 or not -1 < k < 1 or not -1 < kp < 1:
        raise TransformerError(f"no such network: lm {lm}, k {k}, q {q}, cc {cc}, kp {kp}")
    loss = 2 * math.pi * FREQUENCY * lm / q
    winding = complex(loss, omega * lm)
    mutual = 1j * omega * k * lm
    primary = winding if segments == 1 else (winding + 1j * omega * kp * lm) / 2
    determinant = primary * winding - mutual * mutual
    half = 1j * omega * cc / 2
    y11 = (primary + winding + 2 * mutual) / determinant + 2 * half
    y12 = -(primary + mutual) / determinant - half
    y22 = primary / determinant + half
    return y11, y12, y22


# PUBLISHED EQUATIONS
# "Parallel-Segmented CMOS Step-Up Autotransformer and Modeling", Section II-1, equations (1)
# and (2). They leave out Cc and the segment coupling and are kept as a reference only.

def published_one_segment(load, lm, k, q, omega=OMEGA):
    rm, x, xm = omega * lm / q, omega * lm, omega * k * lm
    numerator = (rm * (5 * x * x + 9 * x * xm + 5 * xm * xm)
                 + (rm + load) * (x * x + xm * xm + xm * x)
                 - load * rm * rm - 2 * rm ** 3)
    return rm + numerator / ((2 * rm + load) ** 2 + 4 * (x + xm) ** 2)


def published_two_segment(load, lm, k, q, omega=OMEGA):
    rm, x, xm = omega * lm / q, omega * lm, omega * k * lm
    numerator = (rm * (7 / 8 * x * x + 3 * x * xm + 5 / 2 * xm * xm)
                 + (rm + load) * (x * x / 4 + xm * xm + xm * x)
                 - load * rm * rm / 4 - 3 / 8 * rm ** 3)
    return rm / 2 + numerator / ((3 / 2 * rm + load) ** 2 + (3 / 2 * x + 2 * xm) ** 2)


PUBLISHED = {1: published_one_segment, 2: published_two_segment}


def largest_gap_pct(pairs):
    """Largest |simulated - closed form| over closed form, in percent, of (simulated, closed) pairs."""
    pairs = list(pairs)
    if not pairs:
        raise TransformerError("no cases to compare")
    gaps = []
    for simulated, closed in pairs:
        if not (math.isfinite(simulated) and math.isfinite(closed)) or closed == 0:
            raise TransformerError(f"cannot compare {simulated} with {closed}")
        gaps.append(abs(simulated - closed) / abs(closed) * 100)
    return max(gaps)


# NETLIST

def spice_number(word):
    return spice.number(word, TransformerError)


def subcircuit_defaults(text, name):
    """Parameter defaults of the first .subckt `name` in a netlist, which must have three ports."""
    for line in spice.logical_lines(text, TransformerError):
        words = re.sub(r"\s*=\s*", "=", line).split()
        if len(words) < 2 or words[0].lower() != ".subckt" or words[1].lower() != name.lower():
            continue
        words = [word for word in words[2:] if word.lower() != "params:"]
        ports = [word for word in words if "=" not in word]
        if len(ports) != 3:
            raise TransformerError(f"{name} has ports {ports}, expected TAP CT OUT")
        defaults = {}
        for word in words[3:]:
            if "=" not in word:
                raise TransformerError(f"{name}: cannot read {word!r} among its parameters")
            key, value = word.split("=", 1)
            defaults[key.lower()] = spice_number(value)
        return defaults
    raise TransformerError(f"the netlist has no .subckt {name}")


def netlist_files():
    given = os.environ.get("SIGNOFF_NETLIST")
    files = [Path(given).resolve()] if given else [ROOT / "circuits" / f"{name}.sp" for name in FORMS]
    for path in files:
        if not path.is_file():
            raise TransformerError(f"{path}: no such netlist")
    return files


def form_parameters(files):
    text = "\n".join(path.read_text() for path in files)
    found = {}
    for name, segments in FORMS.items():
        defaults = subcircuit_defaults(text, name)
        missing = [key for key in REQUIRED[segments] if key not in defaults]
        if missing:
            raise TransformerError(f"{name} has no default for {', '.join(missing)}")
        found[name] = {key: defaults[key] for key in REQUIRED[segments]}
    return found


# SIMULATION

def cases(parameters):
    listed = []
    for name, segments in FORMS.items():
        for q in QUALITIES:
            listed.append({"cell": name, "segments": segments, "load": LOAD, "values": parameters[name] | {"q": q}, "label": f"q{q}"})
    lossless = parameters["autotransformer2"] | {"q": LOSSLESS_Q, "cc": 0.0, "kp": 0.0}
    listed.append({"cell": "autotransformer2", "segments": 2, "load": LOAD, "values": lossless, "label": "lossless"})
    listed.append({"cell": "autotransformer2", "segments": 2, "load": HALF_LOAD, "values": dict(parameters["autotransformer2"]), "label": "half_load"})
    return listed


def write_deck(path, files, listed, output):
    lines = ["* autotransformer input impedance at 3 GHz"]
    lines += [f'.include "{file}"' for file in files]
    probes = []
    for index, case in enumerate(listed, start=1):
        overrides = " ".join(f"{key}={value:.12g}" for key, value in case["values"].items())
        lines += [f"Itest{index} 0 tap{index} dc 0 ac 1",
                  f"Xdut{index} tap{index} 0 out{index} {case['cell']} {overrides}",
                  f"Rload{index} out{index} 0 {case['load']:.12g}"]
        probes += [f"v(tap{index})", f"v(out{index})"]
    lines += [".control", f"ac lin 1 {FREQUENCY:.12g} {FREQUENCY:.12g}", f"wrdata {output} {' '.join(probes)}", ".endc", ".end", ""]
    Path(path).write_text("\n".join(lines))


def parse_wrdata(text, count):
    """Complex values of `count` vectors from one ngspice wrdata row at 3 GHz (frequency, real, imaginary per vector)."""
    rows = [line.split() for line in text.splitlines() if line.strip()]
    if len(rows) != 1:
        raise TransformerError(f"expected one frequency row, found {len(rows)}")
    fields = rows[0]
    if len(fields) != 3 * count:
        raise TransformerError(f"expected {3 * count} columns, found {len(fields)}")
    try:
        numbers = [float(field) for field in fields]
    except ValueError as error:
        raise TransformerError(f"unreadable column: {error}") from None
    if not all(map(math.isfinite, numbers)):
        raise TransformerError("a column is not finite")
    values = []
    for index in range(count):
        frequency, real, imaginary = numbers[3 * index:3 * index + 3]
        if abs(frequency - FREQUENCY) > 1e-6 * FREQUENCY:
            raise TransformerError(f"vector {index + 1} is at {frequency:g} Hz, not 3 GHz")
        values.append(complex(real, imaginary))
    return values


def simulate(files, listed, folder):
    folder = Path(folder)
    deck, output, log = folder / "transformer.sp", folder / "transformer_ac.txt", folder / "transformer.log"
    output.unlink(missing_ok=True)
    write_deck(deck, files, listed, output.name)

    # -n keeps a user's .spiceinit (kit models, options) out of this model-free run
    try:
        done = subprocess.run(["ngspice", "-b", "-n", deck.name], cwd=folder, capture_output=True, text=True, timeout=TIMEOUT_S)
    except FileNotFoundError:
        raise TransformerError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise TransformerError(f"ngspice ran longer than {TIMEOUT_S} s") from None
    log.write_text(done.stdout + done.stderr)
    complaints = [line.strip() for line in (done.stdout + done.stderr).splitlines() if re.match(r"\s*(error|fatal)", line, re.I)]
    if done.returncode != 0 or complaints:
        raise TransformerError(f"ngspice failed (exit {done.returncode}): {complaints[:2]}, see {log}")
    if not output.is_file():
        raise TransformerError(f"ngspice wrote no {output.name}, see {log}")

    voltages = parse_wrdata(output.read_text(), 2 * len(listed))
    return [(voltages[2 * index], voltages[2 * index + 1]) for index in range(len(listed))]


# CHECK

def run(folder):
    files = netlist_files()
    parameters = form_parameters(files)
    listed = cases(parameters)
    results = simulate(files, listed, folder)

    print(f"{'form':<18}{'q':>4}{'simulated_ohm':>15}{'closed_form_ohm':>17}{'published_ohm':>15}{'gap_pct':>9}")
    pairs = []
    for case, (tap, _) in zip(listed, results):
        if case["label"] not in (f"q{q}" for q in QUALITIES):
            continue
        values, segments = case["values"], case["segments"]
        closed = input_resistance(segments, LOAD, **values)
        published = PUBLISHED[segments](LOAD, values["lm"], values["k"], values["q"])
        pairs.append((tap.real, closed))
        gap = largest_gap_pct([(tap.real, closed)])
        print(f"{case['cell']:<18}{values['q']:>4g}{tap.real:>15.4f}{closed:>17.4f}{published:>15.4f}{gap:>9.3f}")

    two = parameters["autotransformer2"]
    closed_lossless = input_resistance(2, LOAD, two["lm"], two["k"], math.inf, 0.0, 0.0)
    published_lossless = published_two_segment(LOAD, two["lm"], two["k"], math.inf)
    simulated_lossless = next(tap.real for case, (tap, _) in zip(listed, results) if case["label"] == "lossless")
    print(f"rin_lossless_two_segment_ohm = {closed_lossless:.4f}")
    print(f"rin_lossless_two_segment_published_ohm = {published_lossless:.4f}")
    print(f"rin_lossless_two_segment_simulated_ohm = {simulated_lossless:.4f}")
    gap = largest_gap_pct([(closed_lossless, published_lossless)])
    if gap > LOSSLESS_TOLERANCE_PCT:
        raise TransformerError(f"the lossless two-segment closed form is {gap:.2f}% from the published equation (2)")

    print(f"rin_error_pct = {largest_gap_pct(pairs):.3g}")

    # core tap at the half load
    tap, out = next(result for case, result in zip(listed, results) if case["label"] == "half_load")
    capacitance, tuned, efficiency = tuned_tap(2, HALF_LOAD, **two)
    print(f"rin_tap_25ohm_ohm = {tap.real:.4f}")
    print(f"c_tune_pf = {capacitance * 1e12:.4f}")
    print(f"rin_tuned_25ohm_ohm = {tuned:.4f}")
    print(f"efficiency_25ohm = {efficiency:.4f}")
    print(f"efficiency_25ohm_simulated = {abs(out) ** 2 / HALF_LOAD / tap.real:.4f}")

    # loss against the reference paper's measured coils
    print(f"loss_25ohm_db = {-10 * math.log10(efficiency):.4f}")
    print(f"loss_min_one_segment_db = {minimum_insertion_loss_db(1, **parameters['autotransformer1']):.4f}")
    print(f"loss_min_two_segment_db = {minimum_insertion_loss_db(2, **two):.4f}")


def main():
    try:
        given = os.environ.get("SIGNOFF_DIR")
        if given:
            run(given)
        else:
            with tempfile.TemporaryDirectory(prefix="transformer_") as folder:
                run(folder)
    except (TransformerError, OSError) as error:
        print(f"transformer check failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
