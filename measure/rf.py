import numpy as np

POINTS_PER_PERIOD = 256

# RF PORT RECORD
# Vectors of the RF port records, keyed by the names the measurements use.
PORT_VECTORS = {
    "out_p": "v(rfout_p)",
    "out_n": "v(rfout_n)",
    "in_p": "v(rfin_p)",
    "in_n": "v(rfin_n)",
    "source_p": "i(vrfin_p)",
    "source_n": "i(vrfin_n)",
}


def _check_signal(time, signal, label):
    signal = np.asarray(signal, dtype=float)
    if signal.shape != time.shape:
        raise ValueError(f"{label} has {signal.size} points, the time axis {time.size}")
    if not np.all(np.isfinite(signal)):
        raise ValueError(f"{label} is not finite")
    return signal


def _grid(time, frequency, periods):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2:
        raise ValueError("time axis needs at least two points")
    if not np.all(np.isfinite(time)):
        raise ValueError("time axis is not finite")
    if np.any(np.diff(time) < 0):
        raise ValueError("time axis is not monotonic")
    if not frequency > 0:
        raise ValueError("frequency must be positive")
    if int(periods) != periods or periods < 1:
        raise ValueError("periods must be a positive integer")

    # Window of whole periods ending at the last point
    span = periods / frequency
    start = time[-1] - span
    if start < time[0] - 1e-9 * span:
        raise ValueError(f"record of {time[-1] - time[0]:.4g} s is shorter than {periods} periods")
    count = int(periods) * POINTS_PER_PERIOD
    return time, start + np.arange(count) * (span / count)


def _resample(time, signal, frequency, periods, label="signal"):
    time, grid = _grid(time, frequency, periods)
    signal = _check_signal(time, signal, label)
    return grid, np.interp(grid, time, signal)


def phasor(time, signal, frequency, periods):
    """Complex amplitude X of the fundamental, with x(t) = Re(X exp(j 2 pi f t))."""
    grid, samples = _resample(time, signal, frequency, periods)
    return 2.0 * np.mean(samples * np.exp(-2j * np.pi * frequency * grid))


def output_power(time, v_p, v_n, frequency, resistance, periods):
    if not resistance > 0:
        raise ValueError("load resistance must be positive")
    time = np.asarray(time, dtype=float)
    differential = _check_signal(time, v_p, "v_p") - _check_signal(time, v_n, "v_n")
    amplitude = phasor(time, differential, frequency, periods)
    return float(abs(amplitude) ** 2 / (2.0 * resistance))


def supply_power(time, voltage, current, frequency, periods):
    """Average power that a supply delivers, from ngspice's source current.

    ngspice gives the current flowing into the + terminal of a voltage source,
    so a supply that delivers power has a negative current and the sign is
    turned here.
    """
    grid, volts = _resample(time, voltage, frequency, periods, "supply voltage")
    _, amperes = _resample(time, current, frequency, periods, "supply current")
    return float(-np.mean(volts * amperes))


def input_power(time, v_p, i_p, v_n, i_n, frequency, periods):
    """Fundamental power into both input pins, from the source currents."""
    total = 0.0
    for voltage, current in ((v_p, i_p), (v_n, i_n)):
        volts = phasor(time, voltage, frequency, periods)
        into_pin = -phasor(time, current, frequency, periods)
        total += 0.5 * float(np.real(volts * np.conj(into_pin)))
    return total


def drain_efficiency(p_out, p_supply):
    if not p_supply > 0:
        raise ValueError(f"supply power {p_supply:.4g} W is not positive")
    return p_out / p_supply


def power_added_efficiency(p_out, p_in, p_supply):
    if not p_supply > 0:
        raise ValueError(f"supply power {p_supply:.4g} W is not positive")
    return (p_out - p_in) / p_supply


def dbm(power):
    if not power > 0:
        raise ValueError(f"power {power:.4g} W is not positive")
    return float(10.0 * np.log10(power / 1e-3))
