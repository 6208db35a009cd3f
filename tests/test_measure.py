import math
import os
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest
import skrf

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))

from measure import rf, sparam  # noqa: E402
from measure.compression import compression_points  # noqa: E402
from measure.waveform import WaveformError, read_wrdata  # noqa: E402

FREQUENCY = 3.0e9


def uneven_time(periods, seed=7):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.2e-12, 3e-12, size=int(periods / FREQUENCY / 1.6e-12) + 50)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= periods / FREQUENCY]


def ngspice(deck, folder):
    shutil.copy(CASES / deck, folder / deck)
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr


def post(module, folder):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run(
        [sys.executable, "-m", f"measure.{module}"],
        cwd=ROOT, env=environment, capture_output=True, text=True, timeout=120,
    )


def printed(stdout):
    figures = {}
    for line in stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


def rapp_1db(gain_ss, p_sat, p):
    ip1db = p_sat - gain_ss + (10 / p) * math.log10(10 ** (p / 10) - 1)
    return ip1db, ip1db + gain_ss - 1


# WRDATA READER

def test_reads_transient_columns_by_name():
    columns = read_wrdata(CASES / "wrdata_transient.txt", ["v(rfout_p)", "I(vrfin_p)"])
    assert columns["time"][2] == pytest.approx(1e-14)
    assert columns["v(rfout_p)"][-1] == pytest.approx(0.56341942849)
    assert columns["i(vrfin_p)"][-1] == pytest.approx(-1.9676794077e-3)


def test_reads_complex_pairs():
    columns = read_wrdata(CASES / "wrdata_ac.txt", ["v(rfout_p)", "i(vrfin_p)"], scale="frequency", complex_values=True)
    omega_rc = 2 * math.pi * columns["frequency"] * 50 * 1e-12
    assert columns["v(rfout_p)"] == pytest.approx(1 / (1 + 1j * omega_rc), rel=1e-8)
    assert columns["i(vrfin_p)"] == pytest.approx(-(1 - columns["v(rfout_p)"]) / 50, rel=1e-8)


@pytest.mark.parametrize("case", [
    "wrdata_missing.txt",
    "wrdata_empty.txt",
    "wrdata_header_only.txt",
    "wrdata_no_header.txt",
    "wrdata_short_row.txt",
    "wrdata_text_value.txt",
    "wrdata_nan.txt",
])
def test_garbled_file_raises(case):
    with pytest.raises(WaveformError):
        read_wrdata(CASES / case, ["v(rfout_p)"])


def test_missing_vector_raises():
    with pytest.raises(WaveformError, match="v\\(rfout_n\\)"):
        read_wrdata(CASES / "wrdata_transient.txt", ["v(rfout_n)"])


def test_wrong_scale_or_pairing_raises():
    with pytest.raises(WaveformError):
        read_wrdata(CASES / "wrdata_ac.txt", ["v(rfout_p)"])
    with pytest.raises(WaveformError):
        read_wrdata(CASES / "wrdata_transient.txt", ["v(rfout_p)"], complex_values=True)


# FOURIER MEASUREMENTS

def test_phasor_of_sine_on_uneven_grid():
    time = uneven_time(14)
    signal = 0.2 + 0.7 * np.cos(2 * np.pi * FREQUENCY * time + 0.3)
    value = rf.phasor(time, signal, FREQUENCY, 10)
    assert abs(value) == pytest.approx(0.7, rel=1e-3)
    assert np.angle(value) == pytest.approx(0.3, abs=2e-3)


def test_window_is_the_last_periods():
    time = uneven_time(20)
    amplitude = np.where(time < 9.5 / FREQUENCY, 2.0, 1.0)
    signal = amplitude * np.sin(2 * np.pi * FREQUENCY * time)
    assert abs(rf.phasor(time, signal, FREQUENCY, 10)) == pytest.approx(1.0, rel=1e-3)


def test_differential_output_power():
    time = uneven_time(12)
    carrier = np.cos(2 * np.pi * FREQUENCY * time)
    power = rf.output_power(time, 0.5 * carrier + 0.8, -0.5 * carrier + 0.8, FREQUENCY, 50.0, 10)
    assert power == pytest.approx(1.0 / 100, rel=2e-3)
    assert rf.output_power(time, carrier, carrier, FREQUENCY, 50.0, 10) < 1e-9


def test_supply_power_sign_and_ripple():
    time = uneven_time(12)
    carrier = np.cos(2 * np.pi * FREQUENCY * time)
    volts = 1.5 + 0.1 * carrier
    amperes = -(0.02 + 0.01 * carrier)
    assert rf.supply_power(time, volts, amperes, FREQUENCY, 10) == pytest.approx(0.0305, rel=1e-3)
    assert rf.supply_power(time, volts, -amperes, FREQUENCY, 10) == pytest.approx(-0.0305, rel=1e-3)


def test_supply_current_sign_and_ripple():
    time = uneven_time(12)
    carrier = np.cos(2 * np.pi * FREQUENCY * time)
    amperes = -(0.02 + 0.01 * carrier)
    assert rf.supply_current(time, amperes, FREQUENCY, 10) == pytest.approx(0.02, rel=1e-3)
    assert rf.supply_current(time, -amperes, FREQUENCY, 10) == pytest.approx(-0.02, rel=1e-3)
    with pytest.raises(ValueError):
        rf.supply_current(time, amperes[:-1], FREQUENCY, 10)


def test_input_power_from_source_current():
    time = uneven_time(12)
    carrier = np.cos(2 * np.pi * FREQUENCY * time)
    power = rf.input_power(time, carrier, -carrier / 50, -carrier, carrier / 50, FREQUENCY, 10)
    assert power == pytest.approx(0.02, rel=2e-3)


def test_efficiencies():
    assert rf.drain_efficiency(0.04, 0.1) == pytest.approx(0.4)
    assert rf.power_added_efficiency(0.04, 0.004, 0.12) == pytest.approx(0.3)
    assert rf.dbm(1e-3) == 0.0
    assert rf.dbm(0.04) == pytest.approx(16.0206, abs=1e-4)
    for bad in (0.0, -0.1):
        with pytest.raises(ValueError):
            rf.drain_efficiency(0.04, bad)
        with pytest.raises(ValueError):
            rf.dbm(bad)


def test_bad_records_raise():
    time = uneven_time(12)
    signal = np.cos(2 * np.pi * FREQUENCY * time)
    with pytest.raises(ValueError, match="shorter"):
        rf.phasor(time, signal, FREQUENCY, 13)
    backwards = time.copy()
    backwards[100], backwards[101] = backwards[101], backwards[100]
    with pytest.raises(ValueError, match="monotonic"):
        rf.phasor(backwards, signal, FREQUENCY, 10)
    holed = signal.copy()
    holed[-50] = np.nan
    with pytest.raises(ValueError):
        rf.phasor(time, holed, FREQUENCY, 10)
    with pytest.raises(ValueError):
        rf.supply_power(time, signal, signal[:-1], FREQUENCY, 10)


# STEPPED DRIVE

def stepped_envelope(plateaus, transition=1e-9, step=2e-12):
    """Envelope through (level, hold) pairs from 5 ns, each after a linear transition."""
    corners = [(0.0, 0.0), (5e-9, 0.0)]
    for level, hold in plateaus:
        start = corners[-1][0] + transition
        corners += [(start, level), (start + hold, level)]
    time = np.arange(0.0, corners[-1][0] + step / 2, step)
    return time, np.interp(time, *zip(*corners))


def test_drive_levels_of_a_stepped_envelope():
    time, envelope = stepped_envelope([(0.35, 60e-9), (0.5, 20e-9), (1.0, 20e-9)])
    levels = rf.drive_levels(time, envelope, FREQUENCY, 10)
    assert [level for _, _, level in levels] == pytest.approx([0.35, 0.5, 1.0])
    assert [start for start, _, _ in levels] == pytest.approx([6e-9, 67e-9, 88e-9], abs=2e-12)
    assert [end for _, end, _ in levels] == pytest.approx([66e-9, 87e-9, 108e-9], abs=2e-12)

    time, envelope = stepped_envelope([(1.0, 20e-9), (0.2, 20e-9)])
    assert [level for _, _, level in rf.drive_levels(time, envelope, FREQUENCY, 10)] == pytest.approx([1.0, 0.2])


def test_drive_levels_reject_bad_envelopes():
    time, envelope = stepped_envelope([(0.35, 60e-9), (0.5, 5e-9)])
    with pytest.raises(ValueError, match="shorter than two windows"):
        rf.drive_levels(time, envelope, FREQUENCY, 10)
    with pytest.raises(ValueError, match="no drive level"):
        rf.drive_levels(time, np.zeros_like(time), FREQUENCY, 10)
    with pytest.raises(ValueError, match="no drive level"):
        rf.drive_levels(time, np.linspace(0, 1, time.size), FREQUENCY, 10)
    holed = envelope.copy()
    holed[10] = np.nan
    with pytest.raises(ValueError):
        rf.drive_levels(time, holed, FREQUENCY, 10)


def test_peak_takes_the_magnitude_inside_the_window():
    time = uneven_time(12)
    signal = 0.3 - 0.9 * np.cos(2 * np.pi * FREQUENCY * time)
    assert rf.peak(time, signal, 0.0, time[-1]) == pytest.approx(1.2, rel=1e-4)
    late = np.where(time > 2e-9, 2 * signal, signal)
    assert rf.peak(time, late, 0.0, 2e-9) == pytest.approx(1.2, rel=1e-3)
    assert rf.peak(time, late, 2e-9, time[-1]) == pytest.approx(2.4, rel=1e-3)
    with pytest.raises(ValueError, match="no point"):
        rf.peak(time, signal, time[-1] + 1e-9, time[-1] + 2e-9)


@pytest.mark.parametrize("worse", ["p", "n"])
def test_stress_peaks_pick_the_worse_side(worse):
    time = uneven_time(12)
    carrier = np.cos(2 * np.pi * FREQUENCY * time)
    columns = {"time": time}
    for vector in rf.STRESS_VECTORS:
        columns[vector] = np.zeros_like(time)
    columns["v(vss_pad)"] = 0.05 * carrier
    for side in "pn":
        columns[f"v(xdut.tap_{side})"] = 1.5 + (1.2 if side == worse else 0.9) * carrier
    peaks = rf.stress_peaks(columns, 0.0, time[-1])
    assert peaks["core_hv_vdb_peak_v"] == pytest.approx(1.5 + 1.15, rel=1e-3)
    assert peaks["core_hv_vdg_peak_v"] == pytest.approx(2.7, rel=1e-3)
    del columns["v(xdut.xcore.vcas)"]
    with pytest.raises(KeyError):
        rf.stress_peaks(columns, 0.0, time[-1])


# S-PARAMETERS

def t_attenuator(series, shunt):
    z = np.array([[[a + b, b], [b, a + b]] for a, b in zip(series, shunt)], dtype=complex)
    return skrf.network.z2s(z, z0=50)


def test_rollett_k_of_t_attenuator():
    series = np.array([50.0, 10.0])
    shunt = np.array([50.0, 100.0])
    expected = 2 * ((series + shunt) / shunt) ** 2 - 1
    assert sparam.rollett_k(t_attenuator(series, shunt))[0] == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("reverse", [False, True])
def test_k_min_picks_the_lowest_in_either_order(reverse):
    series = np.array([50.0, 30.0, 10.0])
    shunt = np.full(3, 50.0)
    frequency = np.array([0.5e9, 6e9, 12e9])
    if reverse:
        series = series[::-1]
    network = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=t_attenuator(series, shunt), z0=50)
    k, k_frequency = sparam.k_min(network)
    assert k == pytest.approx(2 * (60 / 50) ** 2 - 1)
    assert k_frequency == (0.5e9 if reverse else 12e9)


def test_k_min_needs_the_whole_band():
    frequency = np.array([1e9, 3e9, 12e9])
    network = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"),
                           s=t_attenuator(np.full(3, 20.0), np.full(3, 50.0)), z0=50)
    with pytest.raises(ValueError, match="band"):
        sparam.k_min(network)
    with pytest.raises(ValueError, match="GHz"):
        sparam.gain_db(network, 2.0e9)


def test_differential_network_in_ngspice(tmp_path):
    ngspice("sparam_network.sp", tmp_path)
    expected = tomllib.loads((CASES / "sparam_network.toml").read_text())
    network = sparam.read_network(tmp_path / "sparam_network.txt")
    two_port = sparam.differential_mode(network)
    assert list(two_port.z0[0].real) == [100.0, 50.0]

    # Half circuit closed form on every point
    omega = 2 * np.pi * two_port.f
    shunt = 1 / 200 + 1 / (20 + 1 / (1 / (1j * omega * 1e-9) + 1j * omega * 1e-12))
    s21 = 2 * math.sqrt(50 * 25) / ((1 + 20 * shunt) * 25 + 20 + shunt * 50 * 25 + 50)
    assert two_port.s[:, 1, 0] == pytest.approx(s21, rel=1e-6)
    k = sparam.rollett_k(two_port.s)[0]
    assert k == pytest.approx(1 + 40 * shunt.real, rel=1e-6)
    assert k == pytest.approx(two_port.stability, rel=1e-9)

    shutil.copy(tmp_path / "sparam_network.txt", tmp_path / "small_signal.txt")
    shutil.copy(tmp_path / "sparam_network_cm.txt", tmp_path / "small_signal_cm.txt")
    result = post("post_small_signal", tmp_path)
    assert result.returncode == 0, result.stderr
    figures = printed(result.stdout)
    assert figures["gain_db"] == pytest.approx(expected["gain_db"], abs=1e-4)
    assert figures["k_min"] == pytest.approx(expected["k_min"], abs=1e-5)
    assert figures["k_min_freq_ghz"] == expected["k_min_freq_ghz"]
    assert figures["cm_out_reflection_max"] == pytest.approx(expected["cm_out_reflection_max"], abs=1e-5)
    assert figures["cm_in_reflection_max"] == pytest.approx(expected["cm_in_reflection_max"], abs=1e-5)
    assert figures["cm_reflection_max"] == pytest.approx(expected["cm_in_reflection_max"], abs=1e-5)


def test_small_signal_post_fails_on_bad_input(tmp_path):
    result = post("post_small_signal", tmp_path)
    assert result.returncode != 0 and result.stdout == ""

    shutil.copy(CASES / "wrdata_ac.txt", tmp_path / "small_signal.txt")
    result = post("post_small_signal", tmp_path)
    assert result.returncode != 0 and result.stdout == ""


# MU AND THE COMMON MODE

def one_frequency(s, frequency=3e9):
    return skrf.Network(frequency=skrf.Frequency.from_f([frequency], unit="hz"), s=np.asarray(s)[None], z0=50)


def matched_attenuator(transmission):
    """T attenuator matched to 50 ohm, with S21 equal to transmission."""
    series = 50 * (1 - transmission) / (1 + transmission)
    shunt = 100 * transmission / (1 - transmission ** 2)
    return t_attenuator(series, shunt)


def test_mu_of_matched_attenuator():
    s = matched_attenuator(np.array([0.5]))
    assert abs(s[0, 0, 0]) < 1e-12 and s[0, 1, 0].real == pytest.approx(0.5)
    mu, mu_prime = sparam.edwards_sinsky_mu(s)
    assert mu == pytest.approx([4.0], rel=1e-9)
    assert mu_prime == pytest.approx([4.0], rel=1e-9)
    k, delta = sparam.rollett_k(s)
    assert k == pytest.approx([2.125], rel=1e-9)
    assert delta == pytest.approx([0.25], rel=1e-9)


def test_mu_names_each_side_of_a_unilateral_stage():
    # With no reverse transmission mu is 1/|S22|, and mu' is 1/|S11| with the sign of 1 - |S22|^2
    mu, mu_prime = sparam.edwards_sinsky_mu([[[0.5, 0.0], [4.0, -1.25j]]])
    assert mu == pytest.approx([0.8], rel=1e-9)
    assert mu_prime == pytest.approx([-2.0], rel=1e-9)


@pytest.mark.parametrize("reverse", [False, True])
def test_mu_min_picks_the_lowest_in_either_order(reverse):
    transmission = np.array([0.3, 0.5, 0.4])
    frequency = np.array([0.5e9, 6e9, 12e9])
    if reverse:
        transmission = transmission[::-1]
    network = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"),
                           s=matched_attenuator(transmission), z0=50)
    mu, mu_frequency, mu_prime, mu_prime_frequency = sparam.mu_min(network)
    assert mu == pytest.approx(4.0) and mu_prime == pytest.approx(4.0)
    assert mu_frequency == mu_prime_frequency == 6e9
    with pytest.raises(ValueError, match="band"):
        sparam.mu_min(network, band=(0.4e9, 12e9))


def test_floating_load_leaves_the_common_mode_open():
    frequency = skrf.Frequency.from_f([1e9, 3e9], unit="hz")
    load = sparam.floating_load(frequency, 50.0, (25.0, 25.0))
    assert load.s[0] == pytest.approx(np.full((2, 2), 0.5))
    load.se2gmm(p=1)
    assert load.s[:, 0, 0] == pytest.approx([0, 0], abs=1e-12)
    assert load.s[:, 1, 1] == pytest.approx([1, 1])
    assert list(load.z0[0].real) == [50.0, 12.5]


MIXED_MODE = np.array([[1, -1, 0, 0], [0, 0, 1, -1], [1, 1, 0, 0], [0, 0, 1, 1]]) / math.sqrt(2)


def mixed_network(output, source, transfer, frequency=None):
    """Single-ended 4-port whose common mode is the given 2-port and whose differential mode is matched."""
    count = len(output)
    mixed = np.zeros((count, 4, 4), dtype=complex)
    mixed[:, 1, 0] = mixed[:, 0, 1] = 0.1
    mixed[:, 2, 2] = source
    mixed[:, 3, 3] = output
    mixed[:, 2, 3] = mixed[:, 3, 2] = transfer
    single = MIXED_MODE.T @ mixed @ MIXED_MODE
    frequency = np.linspace(10e6, 12e9, count) if frequency is None else frequency
    frequency = skrf.Frequency.from_f(frequency, unit="hz")
    network = skrf.Network(frequency=frequency, s=single, z0=[50, 50, 25, 25])
    assert sparam.mixed_mode(network).s == pytest.approx(mixed, abs=1e-12)
    return network


@pytest.mark.parametrize("reverse", [False, True])
def test_common_mode_picks_the_worst_in_either_order(reverse):
    output = np.array([0.2, 0.9j, -0.5, 0.3])
    source = np.array([0.1, 0.1, 0.1, 0.1])
    transfer = np.array([0.0, 0.0, 0.6, 0.0])
    if reverse:
        output, source, transfer = output[::-1], source[::-1], transfer[::-1]
    network = mixed_network(output, source, transfer)
    figures = sparam.common_mode(network)
    frequency = network.f / 1e9

    # Input common mode through the open output: S11 + S12 S21 / (1 - S22)
    worst = 2 if not reverse else 1
    assert figures["cm_out_reflection_max"] == pytest.approx(0.9)
    assert figures["cm_out_reflection_freq_ghz"] == pytest.approx(frequency[1 if not reverse else 2])
    assert figures["cm_in_reflection_max"] == pytest.approx(abs(0.1 + 0.36 / 1.5))
    assert figures["cm_in_reflection_freq_ghz"] == pytest.approx(frequency[worst])
    assert figures["cm_reflection_max"] == pytest.approx(0.9)
    assert figures["cm_return_min"] == pytest.approx(0.7)
    assert figures["cm_return_freq_ghz"] == pytest.approx(frequency[3 if not reverse else 0])


def test_common_mode_takes_the_input_when_it_is_worse():
    network = mixed_network(np.full(3, 0.5), np.full(3, -0.95), np.zeros(3))
    figures = sparam.common_mode(network)
    assert figures["cm_reflection_max"] == pytest.approx(0.95)
    assert figures["cm_out_reflection_max"] == pytest.approx(0.5)


def test_common_mode_needs_the_whole_band():
    network = mixed_network(np.full(3, 0.5), np.full(3, 0.1), np.zeros(3))
    short = network[network.f > 1e9]
    with pytest.raises(ValueError, match="band"):
        sparam.common_mode(short)


def two_port_network(s, frequency):
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=np.asarray(s, dtype=complex), z0=50)


def test_rollett_delta_keeps_the_sign_of_the_loop():
    # Delta = S11 S22 - S12 S21 is 0.2 - 0.1 here, and would be 0.3 with the sign swapped
    k, delta = sparam.rollett_k([[[0.5, 0.1], [1.0, 0.4]], [[0.5, 0.1], [0.4, 0.5]]])
    assert delta == pytest.approx([0.1, 0.21], rel=1e-9)
    assert k == pytest.approx([3.0, (1 - 0.25 - 0.25 + 0.21 ** 2) / 0.08], rel=1e-9)


@pytest.mark.parametrize("reverse", [False, True])
def test_delta_is_read_where_k_is_lowest(reverse):
    # K 1.0 with |Delta| 0.1, K 1.8167 with |Delta| 0.3, K 3.0 with |Delta| 0.1
    s = [[[0.9, 0.1], [1.0, 0.0]], [[0.0, 0.3], [1.0, 0.0]], [[0.5, 0.1], [1.0, 0.4]]]
    frequency = np.array([0.5e9, 6e9, 12e9])
    if reverse:
        s = s[::-1]
    at_k_min, delta_max, delta_frequency = sparam.delta_figures(two_port_network(s, frequency))
    assert at_k_min == pytest.approx(0.1)
    assert delta_max == pytest.approx(0.3) and delta_frequency == 6e9
    assert sparam.k_min(two_port_network(s, frequency)) == pytest.approx((1.0, 12e9 if reverse else 0.5e9))


def test_delta_needs_the_whole_band_and_finite_values():
    s = [[[0.0, 0.3], [1.0, 0.0]]] * 3
    with pytest.raises(ValueError, match="band"):
        sparam.delta_figures(two_port_network(s, [1e9, 6e9, 12e9]))
    s[1] = [[np.nan, 0.3], [1.0, 0.0]]
    with pytest.raises(ValueError, match="finite"):
        sparam.delta_figures(two_port_network(s, [0.5e9, 6e9, 12e9]))


def unilateral(s11, s22):
    """Stages with no reverse transmission, whose mu is 1/|S22| and mu' 1/|S11|."""
    return [[[a, 0.0], [4.0, b]] for a, b in zip(s11, s22)]


CORE_SWEEP = np.array([2.0, 2.5, 3.0, 3.5, 4.0]) * 1e9


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("source_side", [False, True])
def test_mu_core_min_takes_the_lower_side_in_either_order(source_side, reverse):
    # Outside the core band |S22| 0.95 would give mu 1.053
    worse = np.array([0.95, 0.8, 0.6, 0.7, 0.95])
    better = np.full(5, 0.5)
    if reverse:
        worse = worse[::-1]
    s11, s22 = (worse, better) if source_side else (better, worse)
    mu, frequency = sparam.mu_core_min(two_port_network(unilateral(s11, s22), CORE_SWEEP))
    assert mu == pytest.approx(1.25)
    assert frequency == (3.5e9 if reverse else 2.5e9)
    assert sparam.mu_min(two_port_network(unilateral(s11, s22), CORE_SWEEP), band=sparam.CORE_BAND)[0] \
        == pytest.approx(1.25 if not source_side else 2.0)


@pytest.mark.parametrize("reverse", [False, True])
def test_mu_core_min_reports_the_frequency_of_the_minimum(reverse):
    s22 = np.array([0.1, 0.75, 0.6, 0.5, 0.1])
    if reverse:
        s22 = s22[::-1]
    mu, frequency = sparam.mu_core_min(two_port_network(unilateral(np.full(5, 0.2), s22), CORE_SWEEP))
    assert mu == pytest.approx(4 / 3)
    assert frequency == (3.5e9 if reverse else 2.5e9)


def test_mu_core_min_needs_the_core_band_and_finite_values():
    s = unilateral(np.full(4, 0.5), np.full(4, 0.5))
    with pytest.raises(ValueError, match="band"):
        sparam.mu_core_min(two_port_network(s, [2.6e9, 3.0e9, 3.5e9, 4.0e9]))
    with pytest.raises(ValueError, match="band"):
        sparam.mu_core_min(two_port_network(s, [2.0e9, 2.5e9, 3.0e9, 3.4e9]))
    s[2] = [[0.5, 0.0], [4.0, np.nan]]
    with pytest.raises(ValueError, match="finite"):
        sparam.mu_core_min(two_port_network(s, [2.0e9, 2.5e9, 3.0e9, 3.5e9]))


def core_mixed_network(output, source):
    return mixed_network(output, source, np.zeros(len(output)), CORE_SWEEP)


@pytest.mark.parametrize("reverse", [False, True])
def test_common_mode_core_takes_the_output_when_it_is_worse(reverse):
    # 0.95 at 2.0 GHz lies outside the core band
    output = np.array([0.95, 0.3, 0.7j, -0.5, 0.2])
    source = np.full(5, 0.4)
    if reverse:
        output = output[::-1]
    figures = sparam.common_mode_core(core_mixed_network(output, source))
    assert figures["cm_core_reflection_max"] == pytest.approx(0.7)
    assert figures["cm_core_reflection_freq_ghz"] == pytest.approx(3.0)
    assert figures["cm_core_out_reflection_max"] == pytest.approx(0.7)
    assert figures["cm_core_in_reflection_max"] == pytest.approx(0.4)


@pytest.mark.parametrize("reverse", [False, True])
def test_common_mode_core_takes_the_input_when_it_is_worse(reverse):
    output = np.full(5, 0.3)
    source = np.array([0.1, -0.6, 0.2, 0.5, 0.99])
    if reverse:
        source = source[::-1]
    figures = sparam.common_mode_core(core_mixed_network(output, source))
    assert figures["cm_core_reflection_max"] == pytest.approx(0.6)
    assert figures["cm_core_reflection_freq_ghz"] == pytest.approx(3.5 if reverse else 2.5)
    assert figures["cm_core_out_reflection_max"] == pytest.approx(0.3)


def test_common_mode_core_needs_the_core_band():
    network = core_mixed_network(np.full(5, 0.3), np.full(5, 0.1))
    with pytest.raises(ValueError, match="band"):
        sparam.common_mode_core(network[network.f > 2.6e9])


# GAIN BAND

def gain_network(gain_db, frequency, s11=0.1):
    s = np.zeros((len(frequency), 2, 2), dtype=complex)
    s[:, 1, 0] = 10 ** (np.asarray(gain_db) / 20) * np.exp(-1j * np.linspace(0, 3, len(frequency)))
    s[:, 0, 1] = 1e-4
    s[:, 0, 0] = s11
    s[:, 1, 1] = 0.2
    return two_port_network(s, frequency)


@pytest.mark.parametrize("reverse", [False, True])
def test_gain_band_interpolates_each_edge_in_db(reverse):
    frequency = np.array([2.0, 2.5, 3.0, 3.5, 4.0]) * 1e9
    gain = np.array([10.0, 18.0, 20.0, 16.0, 8.0])
    if reverse:
        gain = gain[::-1]
    peak, peak_frequency, low, high = sparam.gain_band(gain_network(gain, frequency))
    assert peak == pytest.approx(20.0) and peak_frequency == 3.0e9
    # 17 dB lies 1/8 of the way from 18 to 10 dB and 3/4 of the way from 20 to 16 dB
    if not reverse:
        assert (low, high) == pytest.approx((2.4375e9, 3.375e9))
    else:
        assert (low, high) == pytest.approx((2.625e9, 3.5625e9))


def test_band_figures_on_the_sweep_grid():
    # Peak 20 dB at 3.2 GHz, falling 10 dB per GHz below it and 20 dB per GHz above
    frequency = np.round(np.arange(0.5, 12.05, 0.1), 6) * 1e9
    gain = 20 - np.where(frequency < 3.2e9, 10 * (3.2 - frequency / 1e9), 20 * (frequency / 1e9 - 3.2))
    figures = sparam.band_figures(gain_network(gain, frequency, s11=0.1))
    assert figures["gain_peak_db"] == pytest.approx(20.0)
    assert figures["gain_peak_freq_ghz"] == pytest.approx(3.2)
    assert figures["gain_2p9ghz_db"] == pytest.approx(17.0)
    assert figures["gain_3p1ghz_db"] == pytest.approx(19.0)
    assert figures["band_3db_low_ghz"] == pytest.approx(2.9)
    assert figures["band_3db_high_ghz"] == pytest.approx(3.35)
    assert figures["s11_db"] == pytest.approx(-20.0)


def test_gain_band_fails_when_an_edge_is_outside_the_sweep():
    frequency = np.array([2.0, 2.5, 3.0, 3.5, 4.0]) * 1e9
    with pytest.raises(ValueError, match="lower band edge is not reached"):
        sparam.gain_band(gain_network([19.0, 20.0, 19.5, 15.0, 10.0], frequency))
    with pytest.raises(ValueError, match="upper band edge is not reached"):
        sparam.gain_band(gain_network([10.0, 15.0, 20.0, 19.0, 17.5], frequency))
    with pytest.raises(ValueError, match="lower band edge is not reached"):
        sparam.gain_band(gain_network([20.0, 19.0, 15.0, 12.0, 10.0], frequency))


def test_gain_band_fails_on_a_garbled_sweep():
    frequency = np.array([2.0, 2.5, 3.0, 3.5, 4.0]) * 1e9
    with pytest.raises(ValueError, match="not finite"):
        sparam.gain_band(gain_network([10.0, 15.0, np.nan, 15.0, 10.0], frequency))
    with pytest.raises(ValueError, match="not finite"):
        sparam.gain_band(gain_network([10.0, 15.0, np.inf, 15.0, 10.0], frequency))
    network = gain_network([10.0, 15.0, 20.0, 15.0, 10.0], frequency)
    network.s[3, 1, 0] = 0
    with pytest.raises(ValueError, match="zero"):
        sparam.gain_band(network)
    with pytest.raises(ValueError, match="GHz"):
        sparam.band_figures(gain_network([10.0, 15.0, 20.0, 15.0, 10.0], frequency))


def test_common_mode_network_in_ngspice(tmp_path):
    ngspice("sparam_common_mode.sp", tmp_path)
    expected = tomllib.loads((CASES / "sparam_common_mode.toml").read_text())
    figures = sparam.common_mode(sparam.read_network(tmp_path / "small_signal_cm.txt"))
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, abs=1e-5), name

    # Sdd21 of a resistive network is flat, so it has no band edges
    result = post("post_small_signal", tmp_path)
    assert result.returncode != 0 and result.stdout == ""
    assert "lower band edge is not reached" in result.stderr


def test_small_signal_network_in_ngspice(tmp_path):
    ngspice("sparam_band.sp", tmp_path)
    expected = tomllib.loads((CASES / "sparam_band.toml").read_text())
    result = post("post_small_signal", tmp_path)
    assert result.returncode == 0, result.stderr
    figures = printed(result.stdout)
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, rel=1e-5, abs=1e-5), name
    assert figures["mu_source_min"] == pytest.approx(7 / 3, rel=1e-5)


def test_small_signal_post_fails_without_common_mode_sweep(tmp_path):
    ngspice("sparam_band.sp", tmp_path)
    (tmp_path / "small_signal_cm.txt").rename(tmp_path / "moved.txt")
    result = post("post_small_signal", tmp_path)
    assert result.returncode != 0 and result.stdout == ""

    # The linear sweep starts at 0.5 GHz, short of the common-mode band
    shutil.copy(tmp_path / "small_signal.txt", tmp_path / "small_signal_cm.txt")
    result = post("post_small_signal", tmp_path)
    assert result.returncode != 0 and result.stdout == ""
    assert "does not cover the band" in result.stderr

    text = (tmp_path / "moved.txt").read_text().splitlines()
    text[5] = text[5].replace("e", "x", 1)
    (tmp_path / "small_signal_cm.txt").write_text("\n".join(text) + "\n")
    result = post("post_small_signal", tmp_path)
    assert result.returncode != 0 and result.stdout == ""


# COMPRESSION

def rapp_table():
    columns = read_wrdata(CASES / "compression_rapp.txt", ["pout_dbm"], scale="pin_dbm")
    return columns["pin_dbm"], columns["pout_dbm"]


@pytest.mark.parametrize("order", ["rising", "falling", "shuffled"])
def test_compression_of_rapp_sweep(order):
    pin, pout = rapp_table()
    index = np.arange(pin.size)
    if order == "falling":
        index = index[::-1]
    elif order == "shuffled":
        index = np.random.default_rng(3).permutation(index)
    points = compression_points(pin[index], pout[index])
    ip1db, op1db = rapp_1db(20.0, 18.0, 2.0)
    assert points["gain_ss_db"] == pytest.approx(20.0, abs=1e-3)
    assert points["ip1db_dbm"] == pytest.approx(ip1db, abs=0.02)
    assert points["op1db_dbm"] == pytest.approx(op1db, abs=0.02)


def test_compression_rejects_bad_sweeps():
    pin, pout = rapp_table()
    with pytest.raises(ValueError, match="levels"):
        compression_points(pin[-3:], pout[-3:])
    with pytest.raises(ValueError, match="repeats"):
        compression_points(np.append(pin, pin[5]), np.append(pout, pout[5] - 0.1))
    holed = pout.copy()
    holed[10] = np.nan
    with pytest.raises(ValueError):
        compression_points(pin, holed)
    with pytest.raises(ValueError):
        compression_points(pin, pout[:-1])


def expanding_sweep():
    """Gain of 20 dB, expanding to 28 dB at -10 dBm in, then falling 0.5 dB a dB."""
    pin = np.arange(-40.0, 13.0)
    gain = np.select([pin <= -20, pin <= -10], [20.0, 20.0 + 0.8 * (pin + 20)], 28.0 - 0.5 * (pin + 10))
    return pin, pin + gain


@pytest.mark.parametrize("order", ["rising", "falling"])
def test_compression_against_both_gains(order):
    pin, pout = expanding_sweep()
    if order == "falling":
        pin, pout = pin[::-1], pout[::-1]
    points = compression_points(pin, pout)
    assert points["gain_ss_db"] == pytest.approx(20.0)
    assert points["gain_peak_db"] == pytest.approx(28.0)
    assert points["gain_expansion_db"] == pytest.approx(8.0)
    assert points["ip1db_dbm"] == pytest.approx(8.0)
    assert points["op1db_dbm"] == pytest.approx(27.0)
    assert points["ip1db_peak_dbm"] == pytest.approx(-8.0)
    assert points["op1db_peak_dbm"] == pytest.approx(19.0)
    assert points["compression_max_db"] == pytest.approx(3.0)


@pytest.mark.parametrize("order", ["rising", "falling"])
def test_compression_leaves_out_points_not_reached(order):
    pin, pout = rapp_table()
    keep = pin <= -10
    pin, pout = pin[keep], pout[keep]
    if order == "falling":
        pin, pout = pin[::-1], pout[::-1]
    points = compression_points(pin, pout)

    # Rapp compression of the 10 dBm linear output against the 18 dBm saturation, p of 2
    assert points["compression_max_db"] == pytest.approx(5 * math.log10(1 + 10 ** (-1.6)), abs=2e-3)
    assert points["gain_ss_db"] == pytest.approx(20.0, abs=1e-3)
    for name in ("ip1db_dbm", "op1db_dbm", "ip1db_peak_dbm", "op1db_peak_dbm"):
        assert name not in points


def test_compression_against_peak_needs_a_fall():
    pin, pout = expanding_sweep()
    keep = pin <= -9
    points = compression_points(pin[keep], pout[keep])
    assert points["gain_expansion_db"] == pytest.approx(8.0)
    assert points["compression_max_db"] == pytest.approx(0.0)
    assert "op1db_peak_dbm" not in points and "op1db_dbm" not in points
