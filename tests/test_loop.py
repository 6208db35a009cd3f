import math
import shutil
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))

from measure import loop  # noqa: E402
from measure.loop import LoopError  # noqa: E402
from measure.post_bias_loop import CURRENT_FILE, VECTORS, VOLTAGE_FILE  # noqa: E402
from measure.waveform import WaveformError  # noqa: E402
from test_measure import ngspice, printed  # noqa: E402
from test_measure import post as run_post  # noqa: E402

SWEEP = np.logspace(1, 9, 801)


def two_pole(frequency, a0, f1, f2):
    return a0 / ((1 + 1j * frequency / f1) * (1 + 1j * frequency / f2))


def closed_form(elements):
    """Unity-gain frequency, phase margin and gain at 10 Hz of a test deck."""
    rsource, rload, cload = elements["rsource"], elements["rload"], elements["cload"]
    a0 = elements["gm1"] * elements["r1"] * elements["gm2"] * elements["r2"] * rload / (rload + rsource)
    poles = [elements["f1"], elements["f2"]]
    if cload:
        poles.append((rload + rsource) / (2 * math.pi * rload * rsource * cload))

    # |T|^2 = 1 as a polynomial in f^2, which rises monotonically
    polynomial = np.poly1d([1.0])
    for pole in poles:
        polynomial = polynomial * np.poly1d([1 / pole**2, 1])
    roots = [root.real for root in (polynomial - a0**2).roots if abs(root.imag) <= 1e-9 * abs(root) and root.real > 0]
    assert len(roots) == 1
    unity = math.sqrt(roots[0])
    margin = 180 - sum(math.degrees(math.atan(unity / pole)) for pole in poles)
    gain = 20 * math.log10(a0) - sum(10 * math.log10(1 + (10 / pole) ** 2) for pole in poles)
    return {"phase_margin_deg": margin, "unity_gain_mhz": unity / 1e6, "loop_gain_db": gain}


def post(folder):
    return run_post("post_bias_loop", folder)


# DOUBLE INJECTION

def test_double_injection_recovers_the_loop_gain():
    gain = two_pole(SWEEP, 300.0, 1e3, 2e6)
    ratio = 0.4 * (1 + 1j * SWEEP / 5e5)  # source over load impedance
    t_v = gain * (1 + ratio) + ratio
    t_i = gain * (1 + 1 / ratio) + 1 / ratio
    assert loop.double_injection(t_v, t_i) == pytest.approx(gain, rel=1e-9)
    assert loop.double_injection(t_v, -t_i) != pytest.approx(gain, rel=1e-2)


def test_double_injection_rejects_a_zero_denominator():
    with pytest.raises(LoopError):
        loop.double_injection([1.0, -1.0], [2.0, -1.0])


# MARGIN

def test_two_pole_margin_in_closed_form():
    figures = loop.stability(SWEEP, two_pole(SWEEP, 1000.0, 1e3, 1e6))
    unity = 0.7861509  # root of (1 + f^2/f1^2)(1 + f^2/f2^2) = 1000^2, in MHz
    margin = 180 - math.degrees(math.atan(unity * 1e3) + math.atan(unity))
    assert figures["unity_gain_mhz"] == pytest.approx(unity, rel=1e-4)
    assert figures["phase_margin_deg"] == pytest.approx(margin, abs=0.01)
    assert figures["loop_gain_db"] == pytest.approx(60 - 10 * math.log10(1 + 1e-4), abs=1e-6)


def test_positive_feedback_loses_180_degrees():
    gain = two_pole(SWEEP, 1000.0, 1e3, 1e6)
    right = loop.stability(SWEEP, gain)["phase_margin_deg"]
    assert loop.stability(SWEEP, -gain)["phase_margin_deg"] == pytest.approx(right - 180, abs=1e-9)


def test_margin_wraps_into_half_open_range():
    assert loop.wrap_degrees(180.0) == 180.0
    assert loop.wrap_degrees(-180.0) == 180.0
    assert loop.wrap_degrees(350.0) == pytest.approx(-10.0)
    assert loop.wrap_degrees(-190.0) == pytest.approx(170.0)
    assert loop.wrap_degrees(45.0) == 45.0

    # three poles at one frequency put the crossing beyond -180 degrees
    gain = 1000.0 / (1 + 1j * SWEEP / 1e5) ** 3
    assert loop.stability(SWEEP, gain)["phase_margin_deg"] == pytest.approx(
        180 - 3 * math.degrees(math.atan(math.sqrt(100.0 - 1))), abs=0.01)


@pytest.mark.parametrize("gain, side", [(0.5, "below"), (1e7, "above")])
def test_no_crossing_raises(gain, side):
    with pytest.raises(LoopError, match=side):
        loop.stability(SWEEP, two_pole(SWEEP, gain, 1e3, 1e12))


def resonance(frequency, peak, center, quality):
    ratio = frequency / center
    return peak * (1j * ratio / quality) / (1 - ratio**2 + 1j * ratio / quality)


@pytest.mark.parametrize("with_main_loop, count", [(False, 2), (True, 3)])
def test_several_crossings_raise_and_are_listed(with_main_loop, count):
    gain = resonance(SWEEP, 5.0, 1e8, 10.0)
    if with_main_loop:
        gain = gain + two_pole(SWEEP, 1000.0, 1e3, 1e6)
    with pytest.raises(LoopError, match=f"crosses 1 {count} times") as error:
        loop.stability(SWEEP, gain)
    assert str(error.value).count("MHz") == count
    assert (": 0.78" in str(error.value)) == with_main_loop


def test_bad_sweeps_raise():
    gain = two_pole(SWEEP, 1000.0, 1e3, 1e6)
    with pytest.raises(LoopError, match="shape"):
        loop.stability(SWEEP[:-1], gain)
    with pytest.raises(LoopError, match="rising"):
        loop.stability(SWEEP[::-1], gain)
    with pytest.raises(LoopError, match="points"):
        loop.stability(SWEEP[:1], gain[:1])
    holed = gain.copy()
    holed[5] = np.nan
    with pytest.raises(LoopError, match="finite"):
        loop.stability(SWEEP, holed)


# FILE READING

def test_reads_injection_ratios_with_ngspice_signs():
    frequency, t_v, t_i = loop.read_injection(
        CASES / "bias_loop_v_three_points.txt", CASES / "bias_loop_i_same_sweep.txt", **VECTORS)
    assert list(frequency) == [1e3, 1e4, 1e5]
    assert t_v[0] == pytest.approx(-(0.9 - 0.01j) / (-0.09 - 0.01j))
    assert t_i[0] == pytest.approx(-(-0.9 + 0.01j) / (0.09 + 0.01j))
    assert t_v[0].real > 9 and t_i[0].real > 9


@pytest.mark.parametrize("current_case, error", [
    ("bias_loop_i_other_sweep.txt", LoopError),
    ("bias_loop_i_x_zero.txt", LoopError),
    ("bias_loop_i_real_columns.txt", WaveformError),
    ("wrdata_ac.txt", WaveformError),
    ("bias_loop_missing.txt", WaveformError),
])
def test_bad_current_file_raises(current_case, error):
    with pytest.raises(error):
        loop.read_injection(CASES / "bias_loop_v_three_points.txt", CASES / current_case, **VECTORS)


# TEST LOOPS IN NGSPICE

@pytest.mark.parametrize("case", ["bias_loop_two_pole", "bias_loop_loaded"])
def test_expected_values_match_the_closed_form(case):
    table = tomllib.loads((CASES / f"{case}.toml").read_text())
    computed = closed_form(table["elements"])
    for name, value in table["expected"].items():
        assert computed[name] == pytest.approx(value, rel=1e-6)


@pytest.mark.parametrize("case", ["bias_loop_two_pole", "bias_loop_loaded"])
def test_test_loop_in_ngspice(case, tmp_path):
    ngspice(f"{case}.sp", tmp_path)
    result = post(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = printed(result.stdout)
    expected = tomllib.loads((CASES / f"{case}.toml").read_text())["expected"]
    assert figures["phase_margin_deg"] == pytest.approx(expected["phase_margin_deg"], abs=0.01)
    assert figures["unity_gain_mhz"] == pytest.approx(expected["unity_gain_mhz"], rel=1e-4)
    assert figures["loop_gain_db"] == pytest.approx(expected["loop_gain_db"], abs=1e-3)


def test_single_injection_fails_on_the_loaded_loop(tmp_path):
    ngspice("bias_loop_loaded.sp", tmp_path)
    frequency, t_v, t_i = loop.read_injection(tmp_path / VOLTAGE_FILE, tmp_path / CURRENT_FILE, **VECTORS)
    expected = tomllib.loads((CASES / "bias_loop_loaded.toml").read_text())["expected"]

    with pytest.raises(LoopError, match="crosses 1 2 times"):
        loop.stability(frequency, t_v)
    assert abs(loop.stability(frequency, t_i)["phase_margin_deg"] - expected["phase_margin_deg"]) > 20
    double = loop.stability(frequency, loop.double_injection(t_v, t_i))
    assert double["phase_margin_deg"] == pytest.approx(expected["phase_margin_deg"], abs=0.01)


# ENTRY POINT

def test_post_fails_on_bad_input(tmp_path):
    result = post(None)
    assert result.returncode != 0 and result.stdout == ""

    result = post(tmp_path)
    assert result.returncode != 0 and result.stdout == ""
    assert VOLTAGE_FILE in result.stderr

    shutil.copy(CASES / "bias_loop_v_three_points.txt", tmp_path / VOLTAGE_FILE)
    result = post(tmp_path)
    assert result.returncode != 0 and result.stdout == ""
    assert CURRENT_FILE in result.stderr

    shutil.copy(CASES / "bias_loop_i_other_sweep.txt", tmp_path / CURRENT_FILE)
    result = post(tmp_path)
    assert result.returncode != 0 and result.stdout == ""
    assert "different frequency sweeps" in result.stderr

    shutil.copy(CASES / "wrdata_transient.txt", tmp_path / CURRENT_FILE)
    result = post(tmp_path)
    assert result.returncode != 0 and result.stdout == ""
