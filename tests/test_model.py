import numpy as np
import pytest

from measure import model_bench, model_fit

# KNOWN PARAMETERS
# A stage like Eskel at tt: about 20 dB of small-signal gain, 8 dB of expansion, saturation
# near 23 dBm.
KNOWN = {"gain_ss_db": 20.0, "expansion_db": 8.0, "v_expansion": 0.06, "expansion_order": 2.5,
         "v_saturation": 4.5, "smoothness": 1.5}
DRIVES = np.array([0.005, 0.01, 0.03, 0.06, 0.1, 0.13, 0.16, 0.2, 0.25, 0.35, 0.45, 0.55, 0.7])


def known_sweep(parameters=KNOWN):
    v_in = DRIVES
    v_out = model_fit.am_am(v_in, *(parameters[name] for name in model_fit.AM_AM_NAMES))
    return v_in ** 2 / (2 * model_fit.R_IN_OHM), v_out ** 2 / (2 * model_fit.R_LOAD_OHM)


def test_linear_output_has_the_stated_transducer_gain():
    v_out = model_fit.am_am(np.array([1e-4]), 20.0, 0.0, 0.05, 2.0, 1e3, 2.0)
    gain_db = 10 * np.log10((v_out[0] ** 2 / 100.0) / (1e-8 / 200.0))
    assert gain_db == pytest.approx(20.0, abs=1e-6)


def test_expansion_raises_the_gain_by_the_stated_amount():
    low = model_fit.am_am(np.array([1e-5]), 20.0, 8.0, 0.05, 2.0, 1e6, 2.0)[0] / 1e-5
    high = model_fit.am_am(np.array([50.0]), 20.0, 8.0, 0.05, 2.0, 1e6, 2.0)[0] / 50.0
    assert 20 * np.log10(high / low) == pytest.approx(8.0, abs=0.01)


def test_fit_recovers_known_parameters():
    pin, pout = known_sweep()
    parameters, rms = model_fit.fit_am_am(pin, pout)
    assert rms < 0.01
    assert parameters["gain_ss_db"] == pytest.approx(20.0, abs=0.05)
    assert parameters["expansion_db"] == pytest.approx(8.0, abs=0.3)
    assert parameters["v_saturation"] == pytest.approx(4.5, rel=0.03)


def test_fit_follows_a_stage_with_loss():
    lossy = dict(KNOWN, gain_ss_db=-18.7, expansion_db=0.5, v_saturation=0.3)
    pin, pout = known_sweep(lossy)
    parameters, rms = model_fit.fit_am_am(pin, pout)
    assert rms < 0.05
    assert parameters["gain_ss_db"] == pytest.approx(-18.7, abs=0.1)


def test_fit_does_not_depend_on_level_order():
    pin, pout = known_sweep()
    forward, _ = model_fit.fit_am_am(pin, pout)
    backward, _ = model_fit.fit_am_am(pin[::-1], pout[::-1])
    assert backward["gain_ss_db"] == pytest.approx(forward["gain_ss_db"], abs=1e-3)


def test_fit_refuses_short_garbled_or_negative_sweeps():
    pin, pout = known_sweep()
    with pytest.raises(ValueError):
        model_fit.fit_am_am(pin[:4], pout[:4])
    with pytest.raises(ValueError):
        model_fit.fit_am_am(pin, pout[:-1])
    with pytest.raises(ValueError):
        model_fit.fit_am_am(pin, -pout)
    garbled = pout.copy()
    garbled[3] = np.nan
    with pytest.raises(ValueError):
        model_fit.fit_am_am(pin, garbled)


def test_am_pm_recovers_known_slopes_with_their_signs():
    pin, _ = known_sweep()
    for slopes in ((4.7, -4.9), (-2.0, 3.0)):
        phase = 33.0 + model_fit.am_pm(np.sqrt(2 * model_fit.R_IN_OHM * pin), KNOWN, *slopes)
        *fitted, rms = model_fit.fit_am_pm(pin, phase, KNOWN)
        assert fitted == pytest.approx(slopes, abs=1e-6)
        assert rms < 1e-6


def test_am_pm_refuses_a_garbled_phase_list():
    pin, _ = known_sweep()
    with pytest.raises(ValueError):
        model_fit.fit_am_pm(pin, np.zeros(pin.size - 1), KNOWN)
    phase = np.zeros(pin.size)
    phase[2] = np.inf
    with pytest.raises(ValueError):
        model_fit.fit_am_pm(pin, phase, KNOWN)


def test_code_current_fit_known_line_and_worst_step_in_either_place():
    codes = np.arange(32)
    line = 15.0 + 0.3 * codes
    code0, lsb, deviation = model_fit.fit_code_current(line)
    assert (code0, lsb) == pytest.approx((15.0, 0.3))
    assert deviation == pytest.approx(0.0, abs=1e-9)
    for bad in (3, 28):
        bent = line.copy()
        bent[bad] += 0.15
        assert model_fit.fit_code_current(bent)[2] == pytest.approx(0.5, abs=0.05)


def test_code_current_fit_refuses_short_or_falling_tables():
    with pytest.raises(ValueError):
        model_fit.fit_code_current(np.arange(31, dtype=float))
    with pytest.raises(ValueError):
        model_fit.fit_code_current(20.0 - 0.3 * np.arange(32))


def test_model_in_icarus_follows_its_equations(tmp_path):
    parameters = dict(KNOWN, phase_per_expansion=4.7, phase_per_compression=-4.9, iq_code0_ma=15.0,
                      iq_lsb_ma=0.3)
    outputs, phases, iq_ma = model_bench.run_model(tmp_path, parameters, list(DRIVES))
    expected = model_fit.am_am(DRIVES, *(KNOWN[name] for name in model_fit.AM_AM_NAMES))
    assert outputs == pytest.approx(expected, rel=1e-6)
    assert phases == pytest.approx(model_fit.am_pm(DRIVES, KNOWN, 4.7, -4.9), abs=1e-6)
    assert iq_ma == pytest.approx(15.0 + 0.3 * 16.5)


def test_model_run_refuses_missing_parameters(tmp_path):
    with pytest.raises(ValueError):
        model_bench.run_model(tmp_path, dict(KNOWN), [0.1])


def test_held_code_output_must_count_and_hold_every_code():
    lines = [f"iq_ma_code{code} = {15 + 0.3 * code}" for code in range(32)]
    good = "\n".join(lines + ["bits_wrong = 0"])
    assert model_bench.code_currents(good)[31] == pytest.approx(24.3)
    with pytest.raises(ValueError):
        model_bench.code_currents("\n".join(lines + ["bits_wrong = 1"]))
    with pytest.raises(ValueError):
        model_bench.code_currents("\n".join(lines[:-1] + ["bits_wrong = 0"]))
    with pytest.raises(ValueError):
        model_bench.code_currents(good.replace("iq_ma_code7 = 17.1", "iq_ma_code7 = nan?"))


def test_model_figures_compare_at_the_1db_input(tmp_path):
    pin, pout = known_sweep()
    phase = 10.0 + model_fit.am_pm(np.sqrt(2 * model_fit.R_IN_OHM * pin), KNOWN, 4.7, -4.9)
    currents = 15.0 + 0.3 * np.arange(32)
    values = model_bench.model_figures(tmp_path, pin, pout, phase, currents)
    assert values["gain_ss_db"] == pytest.approx(20.0, abs=0.05)
    assert values["p1db_error_db"] < 0.05
    assert values["iq_code16_round_ma"] == pytest.approx(15.0 + 0.3 * 16.5, abs=1e-3)
    assert (tmp_path / model_bench.PARAMETERS_FILE).is_file()


def test_model_figures_without_a_1db_point_print_the_compression(tmp_path):
    mild = dict(KNOWN, v_saturation=60.0)
    pin, pout = known_sweep(mild)
    phase = np.linspace(0.0, 3.0, pin.size)
    values = model_bench.model_figures(tmp_path, pin, pout, phase, 15.0 + 0.3 * np.arange(32))
    assert "p1db_error_db" not in values
    assert 0 <= values["compression_max_db"] < 1.0
