import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import transformer  # noqa: E402
from measure.transformer import (OMEGA, TransformerError, input_impedance, input_resistance,  # noqa: E402
                                 largest_gap_pct, maximum_available_gain, minimum_insertion_loss_db,
                                 parse_wrdata, published_one_segment, published_two_segment,
                                 spice_number, subcircuit_defaults, tuned_tap)

CASES = ROOT / "tests" / "cases"
LM, K = 0.8e-9, 0.7
TEN_OHM = 10 / OMEGA  # an inductance of 10 ohm reactance at 3 GHz


def run_check(cwd, **environment):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")} | environment
    return subprocess.run([sys.executable, "-m", "measure.transformer"], cwd=cwd, env=env, capture_output=True, text=True, timeout=300)


def figures(text):
    return {match[1]: float(match[2]) for match in re.finditer(r"(?m)^(\w+) = (\S+)$", text)}


# INDEPENDENT SOLUTION
# Full modified nodal analysis of the subcircuit with every winding as its own branch.

def solved_impedance(segments, load, lm, k, q, cc, kp=0.0):
    rm = OMEGA * lm / q
    names = ["tap", "out", *(f"pri{index}" for index in range(segments)), "sec"]
    node = {name: index for index, name in enumerate(names)}
    windings = [(None, f"pri{index}") for index in range(segments)] + [("tap", "sec")]
    size = len(names) + len(windings)
    matrix = np.zeros((size, size), complex)
    source = np.zeros(size, complex)

    def admittance(a, b, value):
        for one, other in ((a, b), (b, a)):
            if one is not None:
                matrix[node[one], node[one]] += value
                if other is not None:
                    matrix[node[one], node[other]] -= value

    for index in range(segments):
        admittance(f"pri{index}", "tap", 1 / rm)
    admittance("sec", "out", 1 / rm)
    admittance("tap", None, 1j * OMEGA * cc / 2)
    admittance("tap", "out", 1j * OMEGA * cc / 2)
    admittance("out", None, 1 / load)

    inductance = np.full((len(windings), len(windings)), k * lm)
    inductance[:segments, :segments] = kp * lm
    np.fill_diagonal(inductance, lm)
    for row, (plus, minus) in enumerate(windings):
        branch = len(names) + row
        for end, sign in ((plus, 1), (minus, -1)):
            if end is not None:
                matrix[node[end], branch] += sign
                matrix[branch, node[end]] += sign
        matrix[branch, len(names):] -= 1j * OMEGA * inductance[row]
    source[node["tap"]] = 1
    return np.linalg.solve(matrix, source)[node["tap"]]


@pytest.mark.parametrize("segments", [1, 2])
@pytest.mark.parametrize("q, cc, kp, load", [(10, 140e-15, 0.5, 50), (5, 300e-15, 0.3, 25), (20, 0.0, 0.0, 50), (3, 1e-12, -0.2, 12)])
def test_closed_form_matches_independent_solution(segments, q, cc, kp, load):
    closed = input_impedance(segments, load, LM, K, q, cc, kp)
    assert closed == pytest.approx(solved_impedance(segments, load, LM, K, q, cc, kp), rel=1e-9)


# KNOWN ANSWERS

def test_published_two_segment_lossless():
    assert published_two_segment(50, LM, K, math.inf) == pytest.approx(3.711, abs=5e-4)
    assert input_resistance(2, 50, LM, K, math.inf, 0.0, 0.0) == pytest.approx(3.711, abs=5e-4)


def test_nodal_one_segment_lossless():
    assert input_resistance(1, 50, LM, K, math.inf, 0.0) == pytest.approx(6.407, abs=5e-4)
    assert published_one_segment(50, LM, K, math.inf) == pytest.approx(4.855, abs=5e-4)


@pytest.mark.xfail(strict=True, reason="equation (1) gives 4.86 ohm where the nodal solution of its network gives 6.41 ohm, "
                                       "because its RL*wLm*wM term has coefficient 1 instead of 2")
def test_published_one_segment_matches_its_network():
    assert published_one_segment(50, LM, K, math.inf) == pytest.approx(input_resistance(1, 50, LM, K, math.inf, 0.0), rel=0.01)


def test_uncoupled_by_hand():
    # z = 1 + 10j, so the tap sees z in parallel with z + 50, and z/2 with two segments
    assert input_impedance(1, 50, TEN_OHM, 0.0, 10, 0.0) == pytest.approx(complex(7852, 28020) / 3104, rel=1e-9)
    assert input_resistance(2, 50, TEN_OHM, 0.0, 10, 0.0, 0.0) == pytest.approx(2638.25 / 2877.25, rel=1e-9)


def test_coupling_sign_by_hand():
    # lossless, 10 ohm windings, 5 ohm mutual: (z(RL + z) - zm^2) / (RL + 2z + 2zm)
    aiding = input_impedance(1, 50, TEN_OHM, 0.5, math.inf, 0.0)
    opposing = input_impedance(1, 50, TEN_OHM, -0.5, math.inf, 0.0)
    assert aiding == pytest.approx(complex(11250, 27250) / 3400, rel=1e-9)
    assert opposing == pytest.approx(complex(1250, 25750) / 2600, rel=1e-9)


def test_tuned_tap_by_hand():
    capacitance, tuned, efficiency = tuned_tap(1, 50, TEN_OHM, 0.0, 10, 0.0)
    resistance, reactance = 7852 / 3104, 28020 / 3104
    magnitude = resistance ** 2 + reactance ** 2
    assert capacitance == pytest.approx(reactance / (OMEGA * magnitude), rel=1e-9)
    assert tuned == pytest.approx(magnitude / resistance, rel=1e-9)
    assert efficiency == pytest.approx((50 / 2701) / (1 / 101 + 51 / 2701), rel=1e-9)


def test_lossless_network_delivers_everything():
    assert tuned_tap(2, 25, LM, K, math.inf, 140e-15, 0.5)[2] == pytest.approx(1.0, abs=1e-12)


# MINIMUM LOSS

def tee_admittances(series, shunt):
    z11 = series + shunt
    determinant = z11 * z11 - shunt * shunt
    return z11 / determinant, -shunt / determinant, z11 / determinant


def test_matched_attenuator_loss():
    # 50 ohm tees for a voltage ratio of 2 and of sqrt(2)
    for ratio in (2.0, math.sqrt(2.0)):
        arm, shunt = 50 * (ratio - 1) / (ratio + 1), 100 * ratio / (ratio * ratio - 1)
        gain = maximum_available_gain(*(complex(value) for value in tee_admittances(arm, shunt)))
        assert gain == pytest.approx(1 / ratio ** 2, rel=1e-9)


def test_minimum_loss_falls_with_q_and_vanishes_lossless():
    losses = [minimum_insertion_loss_db(2, LM, K, q, 140e-15, 0.5) for q in (3, 5, 10)]
    assert losses[0] > losses[1] > losses[2] > 0
    assert minimum_insertion_loss_db(2, LM, K, 1e9, 140e-15, 0.5) == pytest.approx(0.0, abs=1e-6)


def test_gain_of_uncoupled_or_active_network_raises():
    with pytest.raises(TransformerError):
        maximum_available_gain(0.02 + 0j, 0j, 0.02 + 0j)
    with pytest.raises(TransformerError):
        maximum_available_gain(-0.02 + 0j, -0.01 + 0j, 0.02 + 0j)


@pytest.mark.parametrize("arguments", [(3, 50, LM, K, 10, 0.0), (1, 0, LM, K, 10, 0.0), (1, 50, LM, 1.0, 10, 0.0), (1, 50, LM, K, 0, 0.0)])
def test_impossible_network_raises(arguments):
    with pytest.raises(TransformerError):
        input_impedance(*arguments)


# WORST CASE

def test_largest_gap_in_both_orders():
    pairs = [(10.3, 10.0), (5.0, 5.0), (4.0, 4.2)]
    assert largest_gap_pct(pairs) == pytest.approx(100 * 0.2 / 4.2)
    assert largest_gap_pct(pairs[::-1]) == pytest.approx(100 * 0.2 / 4.2)


@pytest.mark.parametrize("pairs", [[], [(math.nan, 5.0)], [(5.0, 0.0)]])
def test_largest_gap_refuses_bad_input(pairs):
    with pytest.raises(TransformerError):
        largest_gap_pct(pairs)


# PARSING

def test_spice_numbers():
    assert spice_number("0.8n") == pytest.approx(0.8e-9)
    assert spice_number("140f") == pytest.approx(140e-15)
    assert spice_number("3meg") == pytest.approx(3e6)
    assert spice_number("10") == 10
    for word in ("{2*70f}", "fast", "0.8nn", ""):
        with pytest.raises(TransformerError):
            spice_number(word)


def test_product_defaults():
    one = subcircuit_defaults((ROOT / "circuits" / "autotransformer1.sp").read_text(), "autotransformer1")
    two = subcircuit_defaults((ROOT / "circuits" / "autotransformer2.sp").read_text(), "autotransformer2")
    assert one["lm"] == pytest.approx(0.8e-9) and one["k"] == 0.7 and one["q"] == 10
    assert two["lm"] == pytest.approx(0.8e-9) and two["k"] == 0.7 and two["q"] == 10 and "kp" in two


def test_wrdata_good():
    values = parse_wrdata((CASES / "transformer_wrdata_good.txt").read_text(), 2)
    assert values == [complex(6.02657280, 6.29904334), complex(3.71048219, 4.29510739)]


@pytest.mark.parametrize("name", ["garbled", "short", "two_rows", "wrong_frequency"])
def test_wrdata_bad(name):
    with pytest.raises(TransformerError):
        parse_wrdata((CASES / f"transformer_wrdata_{name}.txt").read_text(), 2)


def test_wrdata_empty():
    with pytest.raises(TransformerError):
        parse_wrdata("", 2)


# CHECK COMMAND

def test_check_on_product(tmp_path):
    done = run_check(ROOT, SIGNOFF_DIR=str(tmp_path))
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["rin_error_pct"] < 3
    assert found["rin_lossless_two_segment_ohm"] == pytest.approx(3.711, abs=5e-4)
    assert found["rin_lossless_two_segment_published_ohm"] == pytest.approx(3.711, abs=5e-4)
    assert (tmp_path / "transformer.log").is_file()


def test_check_reads_signoff_netlist(tmp_path):
    # the form signoff writes: other cells beside ours, no params: keyword, no comments
    parts = [(ROOT / "circuits" / name).read_text() for name in ("bias.sp", "autotransformer1.sp", "autotransformer2.sp")]
    text = re.sub(r"\s\$.*", "", "\n".join(parts)).replace("params:", "")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(re.sub(r"\n\+", " ", text))
    done = run_check(ROOT, SIGNOFF_NETLIST=str(netlist), SIGNOFF_DIR=str(tmp_path))
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["rin_error_pct"] < 3


@pytest.mark.parametrize("netlist", ["transformer_one_form_only.sp", "transformer_expression_default.sp", "missing.sp"])
def test_check_fails_on_bad_netlist(tmp_path, netlist):
    done = run_check(ROOT, SIGNOFF_NETLIST=str(CASES / netlist), SIGNOFF_DIR=str(tmp_path))
    assert done.returncode != 0
    assert "rin_error_pct" not in done.stdout


@pytest.mark.parametrize("script", [
    "exit 1",
    "echo 'Error: unknown subckt'",
    "printf '3e9 1 2 3e9 oops\\n' > transformer_ac.txt",
    "true",
])
def test_check_fails_on_bad_ngspice(tmp_path, script):
    tools = tmp_path / "bin"
    tools.mkdir()
    fake = tools / "ngspice"
    fake.write_text(f"#!/bin/sh\n{script}\n")
    fake.chmod(0o755)
    done = run_check(ROOT, SIGNOFF_DIR=str(tmp_path), PATH=f"{tools}:{os.environ['PATH']}")
    assert done.returncode != 0
    assert "rin_error_pct" not in done.stdout


def test_check_fails_without_ngspice(tmp_path):
    done = run_check(ROOT, SIGNOFF_DIR=str(tmp_path), PATH=str(tmp_path))
    assert done.returncode != 0


def test_reversed_winding_is_caught(tmp_path):
    for folder in ("circuits", "measure"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    patch = ROOT / "tests" / "faults" / "reverse_winding.patch"
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tmp_path, check=True, capture_output=True)
    done = run_check(tmp_path)
    found = figures(done.stdout)
    assert done.returncode != 0 or found["rin_error_pct"] > 3


def test_check_fails_when_closed_form_leaves_published_limit(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(transformer, "published_two_segment", lambda *arguments: 3.711 * 1.006)
    assert transformer.main() == 1
    assert "rin_error_pct" not in capsys.readouterr().out
