import math

import numpy as np

from measure.waveform import read_wrdata

# SIGN CONVENTION
# The loop runs from the driving node y to the loaded node x. The voltage run
# gives T_v = -V(y)/V(x) and the current run T_i = -I(y side)/I(x side), with
# both currents flowing in the loop direction. ngspice gives the branch current
# of a voltage source as the current into its + terminal, so the deck puts the
# + terminal of the y-side probe on y and the - terminal of the x-side probe on
# x. T_v, T_i and T are then positive at low frequency for negative feedback,
# and the phase margin is 180 degrees plus the angle of T. The polarity of
# either injection source cancels in its ratio.


class LoopError(ValueError):
    pass


def double_injection(t_v, t_i):
    """Loop gain from the voltage and current injection ratios (Middlebrook)."""
    t_v = np.asarray(t_v, dtype=complex)
    t_i = np.asarray(t_i, dtype=complex)
    denominator = t_v + t_i + 2
    if np.any(denominator == 0):
        raise LoopError("T_v + T_i + 2 is zero at a frequency point")
    return (t_v * t_i - 1) / denominator


def wrap_degrees(angle):
    """Angle folded into (-180, 180]."""
    return angle - 360.0 * math.ceil((angle - 180.0) / 360.0)


def unity_crossings(frequency, gain):
    """Every point where |T| passes 1, as (frequency, phase margin in degrees).

    Frequency is interpolated linearly in log frequency against dB, and the
    phase of T linearly in log frequency between the same two points.
    """
    log_frequency = np.log10(frequency)
    log_magnitude = np.log10(np.abs(gain))
    above = log_magnitude > 0

    crossings = []
    for index in np.nonzero(above[:-1] != above[1:])[0]:
        fraction = log_magnitude[index] / (log_magnitude[index] - log_magnitude[index + 1])
        crossing = 10 ** (log_frequency[index] + fraction * (log_frequency[index + 1] - log_frequency[index]))
        step = np.angle(gain[index + 1] / gain[index])
        phase = np.angle(gain[index]) + fraction * step
        crossings.append((float(crossing), wrap_degrees(180.0 + math.degrees(phase))))
    return crossings


def stability(frequency, gain):
    """Phase margin, unity-gain frequency and low-frequency gain of a loop gain T.

    The low-frequency gain is |T| at the lowest frequency of the sweep.
    """
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != gain.shape:
        raise LoopError("frequency and loop gain differ in shape")
    if frequency.size < 2:
        raise LoopError(f"sweep has {frequency.size} points, at least 2 are needed")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise LoopError("frequency axis is not positive and rising")
    if not np.all(np.isfinite(gain)) or np.any(gain == 0):
        raise LoopError("loop gain is zero or not finite at a frequency point")

    crossings = unity_crossings(frequency, gain)
    if not crossings:
        side = "above" if abs(gain[0]) > 1 else "below"
        raise LoopError(f"|T| stays {side} 1 from {frequency[0]:.4g} Hz to {frequency[-1]:.4g} Hz")

    # Several crossings leave no single phase margin, and even the lowest of them
    # says nothing of conditional stability, so the run fails and lists them all.
    if len(crossings) > 1:
        listed = ", ".join(f"{hertz / 1e6:.4g} MHz ({margin:.1f} deg)" for hertz, margin in crossings)
        raise LoopError(f"|T| crosses 1 {len(crossings)} times: {listed}")

    unity, margin = crossings[0]
    return {
        "phase_margin_deg": margin,
        "loop_gain_db": float(20 * np.log10(abs(gain[0]))),
        "unity_gain_mhz": unity / 1e6,
    }


def read_injection(voltage_path, current_path, y_voltage, x_voltage, y_current, x_current):
    """Frequency, T_v and T_i from the two AC runs of a double-injection deck."""
    voltage_run = read_wrdata(voltage_path, [y_voltage, x_voltage], scale="frequency", complex_values=True)
    current_run = read_wrdata(current_path, [y_current, x_current], scale="frequency", complex_values=True)

    frequency = voltage_run["frequency"]
    if current_run["frequency"].shape != frequency.shape or not np.allclose(
            current_run["frequency"], frequency, rtol=1e-9, atol=0):
        raise LoopError(f"{voltage_path} and {current_path} hold different frequency sweeps")

    x_side_voltage = voltage_run[x_voltage.lower()]
    x_side_current = current_run[x_current.lower()]
    if np.any(x_side_voltage == 0):
        raise LoopError(f"{voltage_path}: {x_voltage} is zero at a frequency point")
    if np.any(x_side_current == 0):
        raise LoopError(f"{current_path}: {x_current} is zero at a frequency point")

    t_v = -voltage_run[y_voltage.lower()] / x_side_voltage
    t_i = -current_run[y_current.lower()] / x_side_current
    return frequency, t_v, t_i
