import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))

from measure import stepped  # noqa: E402

DECK = "stepped_stage.sp"
LEVELS = (0.01, 0.02, 0.05, 0.1, 0.2, 0.3, 0.34, 0.37, 0.45, 0.7, 1.0)
GAIN = 5.0
PA_W = 1.5 ** 2 / 75
VDD_W = 1.2 ** 2 / 120


def stage(folder, levels=LEVELS, **params):
    """Runs the behavioural stage with its drive levels in the given order and writes its record."""
    deck = (CASES / DECK).read_text()
    names = " ".join(f"l{index}={level}" for index, level in enumerate(levels, start=1))
    deck = re.sub(r"^\.param l1=.*$", f".param {names}", deck, count=1, flags=re.MULTILINE)
    for name, value in params.items():
        deck, count = re.subn(rf"(^\.param .*\b{name}=)\S+", rf"\g<1>{value}", deck, flags=re.MULTILINE)
        assert count == 1, name
    (folder / DECK).write_text(deck)
    result = subprocess.run(["ngspice", "-b", DECK], cwd=folder, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder / stepped.FILE


def post(folder):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, "-m", "measure.post_large_signal"],
                          cwd=ROOT, env=environment, capture_output=True, text=True, timeout=120)


def printed(stdout):
    return {name: float(value) for name, value in (line.split(" = ") for line in stdout.splitlines())}


# Known answers of the stage. The differential input amplitude is the EMF a side, into 50 ohm
# terminations behind 50 ohm sources, so both pins take EMF^2/200. The output amplitude is
# GAIN times the EMF before compression, into 50 ohm differential.
def input_w(emf):
    return emf ** 2 / 200


def output_w(emf, asat=2.0, smooth=2.0):
    linear = (GAIN * emf) ** 2 / 100
    return linear / (1 + (linear / (asat ** 2 / 100)) ** smooth) ** (1 / smooth)


def dbm(power):
    return 10 * math.log10(power / 1e-3)


# READER

@pytest.mark.parametrize("order", ["rising", "falling"])
def test_levels_of_a_linear_stage(tmp_path, order):
    levels = LEVELS if order == "rising" else LEVELS[::-1]
    found = stepped.levels(stage(tmp_path, levels, asat=1e6))
    assert [level.drive_v for level in found] == pytest.approx(levels)
    for level, emf in zip(found, levels):
        assert level.pin_w == pytest.approx(input_w(emf), rel=1e-3)
        assert level.pout_w == pytest.approx(2 * GAIN ** 2 * input_w(emf), rel=1e-3)
        assert level.p_pa_w == pytest.approx(PA_W, rel=1e-6)
        assert level.p_vdd_w == pytest.approx(VDD_W, rel=1e-6)
        assert level.phase_deg == pytest.approx(-60.0, abs=0.05)
        assert abs(level.settling_db) < 1e-3


def test_levels_follow_the_compression(tmp_path):
    found = stepped.levels(stage(tmp_path))
    for level, emf in zip(found, LEVELS):
        assert level.pout_w == pytest.approx(output_w(emf), rel=1e-3)


def test_phase_step_and_unwrapping(tmp_path):
    # 170 deg below 0.4 V and 190 deg above, which wraps to -170 deg unless unwrapped
    found = stepped.levels(stage(tmp_path, phase=170, phase_step=20, phase_from=0.4))
    expected = [170.0 if emf < 0.4 else 190.0 for emf in LEVELS]
    assert [level.phase_deg for level in found] == pytest.approx(expected, abs=0.05)

    found = stepped.levels(stage(tmp_path, phase=10, phase_step=-25, phase_from=0.4))
    assert found[-1].phase_deg - found[0].phase_deg == pytest.approx(-25.0, abs=0.05)


def test_reader_fails_on_bad_records(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        stepped.levels(tmp_path / stepped.FILE)
    with pytest.raises(ValueError, match="not in the file"):
        stepped.levels(CASES / "wrdata_transient.txt")


# POST

@pytest.mark.parametrize("order", ["rising", "falling"])
def test_post_of_a_compressing_stage(tmp_path, order):
    levels = LEVELS if order == "rising" else LEVELS[::-1]
    stage(tmp_path, levels)
    result = post(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = printed(result.stdout)

    # Saturation at the 1 V level, whichever order the sweep takes
    top = output_w(1.0)
    assert figures["psat_dbm"] == pytest.approx(dbm(top), abs=0.005)
    assert figures["pin_dbm"] == pytest.approx(dbm(input_w(1.0)), abs=0.005)
    assert figures["drive_v"] == 1.0
    assert figures["drain_eff_pct"] == pytest.approx(100 * top / PA_W, rel=1e-3)
    assert figures["pae_pct"] == pytest.approx(100 * (top - input_w(1.0)) / (PA_W + VDD_W), rel=1e-3)
    assert figures["levels"] == len(LEVELS)
    assert abs(figures["settling_db"]) < 1e-3 and abs(figures["settling_max_db"]) < 1e-3

    # Rapp 1 dB point: output 16.02 dBm at saturation, smoothness 2, gain 16.99 dB
    gain_ss = 10 * math.log10(2 * GAIN ** 2)
    op1db = dbm(0.04) + 5 * math.log10(10 ** 0.2 - 1) - 1
    assert figures["gain_ss_db"] == pytest.approx(gain_ss, abs=0.005)
    assert figures["op1db_dbm"] == pytest.approx(op1db, abs=0.03)
    assert figures["ip1db_dbm"] == pytest.approx(op1db + 1 - gain_ss, abs=0.03)
    assert figures["gain_expansion_db"] == pytest.approx(0.0, abs=0.005)
    assert figures["op1db_peak_dbm"] == pytest.approx(op1db, abs=0.03)
    assert figures["compression_max_db"] == pytest.approx(gain_ss - (dbm(top) - dbm(input_w(1.0))), abs=0.005)

    # Each node is a multiple of an input pin, whose amplitude is 0.5 V at the 1 V level
    expected = {
        "core_lv_vgs_peak_v": 1.0, "core_lv_vgd_peak_v": 0.9, "core_lv_vds_peak_v": 0.4,
        "core_hv_vds_peak_v": 2.4, "core_hv_vdg_peak_v": 1.3, "core_hv_vdb_peak_v": 2.7,
        "driver_vds_peak_v": 0.8, "driver_tank_peak_v": 1.9,
        "vdd_pa_pad_min_v": 1.45, "vdd_pa_pad_max_v": 1.55, "vdd_pa_pad_pp_v": 0.1,
    }
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, abs=1e-3), name


@pytest.mark.parametrize("early, late", [(-0.05, 0.02), (0.02, -0.05)])
def test_post_picks_the_largest_settling(tmp_path, early, late):
    stage(tmp_path, drift_early=early, drift_late=late)
    result = post(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = printed(result.stdout)

    # Over a 7.5 ns plateau the settled window is centred 5.83 ns in and the one before 2.5 ns in
    def settling(start, drift):
        return 20 * math.log10((start + drift * 5.833 / 7.5) / (start + drift * 2.5 / 7.5))
    worst = settling(1, early) if abs(early) > abs(late) else settling(1 + early, late)
    assert figures["settling_max_db"] == pytest.approx(worst, abs=0.003)
    assert worst < -0.1
    assert abs(figures["settling_db"]) < 1e-3


@pytest.mark.parametrize("asat", [7.0, 1e6])
def test_post_without_a_1db_point(tmp_path, asat):
    stage(tmp_path, asat=asat)
    result = post(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = printed(result.stdout)

    top = output_w(1.0, asat=asat)
    compression = 10 * math.log10(2 * GAIN ** 2 * input_w(1.0) / top)
    assert figures["psat_dbm"] == pytest.approx(dbm(top), abs=0.005)
    assert figures["drain_eff_pct"] == pytest.approx(100 * top / PA_W, rel=1e-3)
    assert figures["compression_max_db"] == pytest.approx(compression, abs=0.005)
    assert figures["core_hv_vdb_peak_v"] == pytest.approx(2.7, abs=1e-3)
    for name in ("op1db_dbm", "ip1db_dbm", "op1db_peak_dbm", "ip1db_peak_dbm"):
        assert name not in figures


def test_post_fails_on_bad_input(tmp_path):
    result = post(None)
    assert result.returncode != 0 and result.stdout == ""

    result = post(tmp_path)
    assert result.returncode != 0 and result.stdout == ""

    shutil.copy(CASES / "wrdata_transient.txt", tmp_path / stepped.FILE)
    result = post(tmp_path)
    assert result.returncode != 0 and result.stdout == ""


def test_post_fails_on_a_damaged_record(tmp_path):
    record = stage(tmp_path)
    lines = record.read_text().splitlines()

    # A value garbled in the middle of the sweep
    garbled = lines.copy()
    garbled[len(lines) // 2] = garbled[len(lines) // 2].replace("e", "x", 1)
    record.write_text("\n".join(garbled) + "\n")
    result = post(tmp_path)
    assert result.returncode != 0 and result.stdout == ""

    # A record cut 2 ns into the top level, which then holds less than two windows
    cut = [line for line in lines[1:] if float(line.split()[0]) <= 83.5e-9]
    record.write_text("\n".join([lines[0], *cut]) + "\n")
    result = post(tmp_path)
    assert result.returncode != 0 and result.stdout == ""
    assert "shorter than two windows" in result.stderr

    # A record without the pad vector
    header = lines[0].split()
    drop = header.index("v(vdd_pa_pad)")
    kept = [" ".join(field for index, field in enumerate(line.split()) if index != drop) for line in lines]
    record.write_text("\n".join(kept) + "\n")
    result = post(tmp_path)
    assert result.returncode != 0 and result.stdout == ""


def test_post_needs_four_levels(tmp_path):
    # The last nine plateaus are one level
    stage(tmp_path, (0.05, 0.1) + (0.45,) * 9)
    result = post(tmp_path)
    assert result.returncode != 0 and result.stdout == ""
    assert "at least 4" in result.stderr
