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


def supply_current(time, current, frequency, periods):
    """Average current that a supply delivers, turned positive as in supply_power."""
    _, amperes = _resample(time, current, frequency, periods, "supply current")
    return float(-np.mean(amperes))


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


# STEPPED DRIVE
def drive_levels(time, envelope, frequency, periods):
    """Plateaus of a stepped drive envelope, as (start, end, level) in time order.

    A plateau is a run of equal envelope values above zero. Each must hold two
    measurement windows, the settled one at its end and the one just before it.
    """
    time = np.asarray(time, dtype=float)
    envelope = _check_signal(time, envelope, "drive envelope")
    if time.ndim != 1 or time.size < 2:
        raise ValueError("time axis needs at least two points")
    if np.any(np.diff(time) < 0):
        raise ValueError("time axis is not monotonic")

    tolerance = 1e-9 * max(float(np.max(np.abs(envelope))), 1e-12)
    flat = np.abs(np.diff(envelope)) <= tolerance
    window = periods / frequency
    levels = []
    index = 0
    while index < flat.size:
        if not flat[index]:
            index += 1
            continue
        first = index
        while index < flat.size and flat[index]:
            index += 1
        start, end, level = time[first], time[index], float(envelope[first])
        if level <= tolerance or end - start < 0.5 / frequency:
            continue
        if end - start < 2 * window * (1 - 1e-9):
            raise ValueError(f"drive level {level:.4g} V lasts {end - start:.4g} s, "
                             f"shorter than two windows of {periods} periods")
        levels.append((float(start), float(end), level))
    if not levels:
        raise ValueError("record holds no drive level")
    return levels


def drive_onset(time, envelope):
    """Start of the first drive transition, the last point before the envelope leaves zero."""
    envelope = np.asarray(envelope, dtype=float)
    active = np.nonzero(envelope != 0)[0]
    if active.size == 0:
        raise ValueError("record holds no drive")
    return float(time[max(int(active[0]) - 1, 0)])


def until(columns, end):
    """The columns of a record up to time end."""
    keep = columns["time"] <= end * (1 + 1e-12)
    return {name: values[keep] for name, values in columns.items()}


def peak(time, signal, start, end):
    """Largest magnitude of a signal between start and end."""
    time = np.asarray(time, dtype=float)
    signal = _check_signal(time, signal, "signal")
    inside = (time >= start) & (time <= end)
    if not np.any(inside):
        raise ValueError(f"no point between {start:.4g} s and {end:.4g} s")
    return float(np.max(np.abs(signal[inside])))


# DEVICE STRESS
# Terminal pairs of the core and driver devices, each as (plus, minus) node vectors. The
# on-chip VSS is the source of every lv device and the bulk of every device.
STRESS_NODES = {
    "core_lv_vgs_peak_v": ("v(xdut.xcore.gate_{side})", "v(vss_pad)"),
    "core_lv_vgd_peak_v": ("v(xdut.xcore.gate_{side})", "v(xdut.xcore.x_{side})"),
    "core_lv_vds_peak_v": ("v(xdut.xcore.x_{side})", "v(vss_pad)"),
    "core_hv_vds_peak_v": ("v(xdut.tap_{side})", "v(xdut.xcore.x_{side})"),
    "core_hv_vdg_peak_v": ("v(xdut.tap_{side})", "v(xdut.xcore.vcas)"),
    "core_hv_vdb_peak_v": ("v(xdut.tap_{side})", "v(vss_pad)"),
    "driver_vds_peak_v": ("v(xdut.xdriver.mid_{side})", "v(vss_pad)"),
    "driver_tank_peak_v": ("v(xdut.drv_{side})", "v(vss_pad)"),
}
STRESS_VECTORS = sorted({node.format(side=side) for pair in STRESS_NODES.values()
                         for node in pair for side in "pn"})


def stress_peaks(columns, start, end):
    """Peak of every device terminal pair of STRESS_NODES over both sides."""
    time = columns["time"]
    peaks = {}
    for name, (plus, minus) in STRESS_NODES.items():
        peaks[name] = max(
            peak(time, columns[plus.format(side=side)] - columns[minus.format(side=side)], start, end)
            for side in "pn")
    return peaks
