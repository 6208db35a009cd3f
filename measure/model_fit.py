import numpy as np
from scipy.optimize import least_squares

# MODEL EQUATIONS
# The same forms as model/eskel_model.sv, so that the fitted parameters mean the same there.
R_IN_OHM = 100.0
R_LOAD_OHM = 50.0
AM_AM_NAMES = ("gain_ss_db", "expansion_db", "v_expansion", "expansion_order", "v_saturation", "smoothness")
MIN_LEVELS = 7


def amplitude(power_w, resistance):
    """Amplitude of a sine that delivers power_w into resistance."""
    power = np.asarray(power_w, dtype=float)
    if np.any(power <= 0) or not np.all(np.isfinite(power)):
        raise ValueError("powers must be positive and finite")
    return np.sqrt(2.0 * resistance * power)


def linear_output(v_in, gain_ss_db, expansion_db, v_expansion, expansion_order):
    gain_ss = 10.0 ** (gain_ss_db / 20.0) * np.sqrt(R_LOAD_OHM / R_IN_OHM)
    share = (np.asarray(v_in, dtype=float) / v_expansion) ** expansion_order
    share = share / (1.0 + share)
    return gain_ss * (1.0 + (10.0 ** (expansion_db / 20.0) - 1.0) * share) * v_in


def am_am(v_in, gain_ss_db, expansion_db, v_expansion, expansion_order, v_saturation, smoothness):
    """Output amplitude for input amplitude v_in: gain expansion, then Rapp compression."""
    u = linear_output(v_in, gain_ss_db, expansion_db, v_expansion, expansion_order)
    return u / (1.0 + (u / v_saturation) ** (2.0 * smoothness)) ** (1.0 / (2.0 * smoothness))


def expansion_and_compression_db(v_in, parameters):
    """Gain expansion and compression in dB at each input amplitude, the variables of AM-PM."""
    v_in = np.asarray(v_in, dtype=float)
    gain_ss = 10.0 ** (parameters["gain_ss_db"] / 20.0) * np.sqrt(R_LOAD_OHM / R_IN_OHM)
    u = linear_output(v_in, *(parameters[name] for name in AM_AM_NAMES[:4]))
    v_out = am_am(v_in, *(parameters[name] for name in AM_AM_NAMES))
    return 20.0 * np.log10(u / (gain_ss * v_in)), 20.0 * np.log10(u / v_out)


def am_pm(v_in, parameters, phase_per_expansion, phase_per_compression):
    """Output phase against small signal: phi = k_x E + k_c C, with E and C in dB."""
    expansion, compression = expansion_and_compression_db(v_in, parameters)
    return phase_per_expansion * expansion + phase_per_compression * compression


# AM-AM FIT
# Least squares on the output power in dB over every level of the sweep. The positive
# parameters are fitted on a log scale, and the bounds keep each one physical.
LOWER = np.array([-40.0, 0.0, np.log(1e-3), np.log(0.5), np.log(1e-3), np.log(0.3)])
UPPER = np.array([60.0, 20.0, np.log(2.0), np.log(8.0), np.log(50.0), np.log(10.0)])


def _unpack(x):
    return (x[0], x[1], np.exp(x[2]), np.exp(x[3]), np.exp(x[4]), np.exp(x[5]))


def fit_am_am(pin_w, pout_w):
    """AM-AM parameters from the input and output powers of a drive sweep, and the rms error in dB."""
    pin = np.asarray(pin_w, dtype=float)
    pout = np.asarray(pout_w, dtype=float)
    if pin.ndim != 1 or pin.shape != pout.shape:
        raise ValueError("input and output power lists differ in shape")
    if pin.size < MIN_LEVELS:
        raise ValueError(f"sweep has {pin.size} levels, at least {MIN_LEVELS} are needed")
    v_in = amplitude(pin, R_IN_OHM)
    v_out = amplitude(pout, R_LOAD_OHM)
    order = np.argsort(v_in)
    v_in, v_out = v_in[order], v_out[order]

    # START
    gain = 20.0 * np.log10(v_out / v_in) + 10.0 * np.log10(R_IN_OHM / R_LOAD_OHM)
    gain_ss = gain[0]
    peak = int(np.argmax(gain))
    expansion = max(gain[peak] - gain_ss, 0.1) + 1.0
    middle = gain_ss + 0.5 * (gain[peak] - gain_ss)
    v_middle = v_in[min(int(np.argmax(gain >= middle)), peak)] if peak > 0 else v_in[0]
    start = np.array([gain_ss, expansion, np.log(max(v_middle, 2e-3)), np.log(2.0),
                      np.log(1.1 * v_out.max()), np.log(2.0)])
    start = np.clip(start, LOWER + 1e-9, UPPER - 1e-9)

    def residual(x):
        return 20.0 * np.log10(am_am(v_in, *_unpack(x)) / v_out)

    result = least_squares(residual, start, bounds=(LOWER, UPPER), x_scale="jac", max_nfev=4000)
    if not result.success:
        raise ValueError(f"AM-AM fit did not converge: {result.message}")
    parameters = dict(zip(AM_AM_NAMES, (float(value) for value in _unpack(result.x))))
    rms = float(np.sqrt(np.mean(residual(result.x) ** 2)))
    return parameters, rms


def fit_am_pm(pin_w, phase_deg, parameters):
    """Phase per dB of expansion and per dB of compression, by least squares on each level's
    phase against the smallest level's, and the rms error in degrees."""
    pin = np.asarray(pin_w, dtype=float)
    phase = np.asarray(phase_deg, dtype=float)
    if pin.shape != phase.shape or pin.size < 3:
        raise ValueError("phase list does not match the sweep")
    if not np.all(np.isfinite(phase)):
        raise ValueError("phase list holds a value that is not finite")
    order = np.argsort(pin)
    pin, phase = pin[order], np.unwrap(np.radians(phase[order]))
    change = np.degrees(phase - phase[0])
    expansion, compression = expansion_and_compression_db(amplitude(pin, R_IN_OHM), parameters)
    columns = np.column_stack([expansion - expansion[0], compression - compression[0]])
    if np.linalg.matrix_rank(columns) < 2:
        raise ValueError("sweep does not both expand and compress, so AM-PM is undefined")
    (per_expansion, per_compression), *_ = np.linalg.lstsq(columns, change, rcond=None)
    rms = float(np.sqrt(np.mean((columns @ (per_expansion, per_compression) - change) ** 2)))
    return float(per_expansion), float(per_compression), rms


# CODE TO CURRENT
def fit_code_current(currents_ma):
    """Current at code 0 and per code by least squares over the 32 codes, and the largest
    deviation from that line in LSB."""
    current = np.asarray(currents_ma, dtype=float)
    if current.shape != (32,) or not np.all(np.isfinite(current)):
        raise ValueError("code-to-current table must hold 32 finite currents")
    codes = np.arange(32, dtype=float)
    lsb, code0 = np.polyfit(codes, current, 1)
    if not lsb > 0:
        raise ValueError(f"current falls with the code ({lsb:.4g} mA per code)")
    deviation = float(np.max(np.abs(current - (code0 + lsb * codes))) / lsb)
    return float(code0), float(lsb), deviation
