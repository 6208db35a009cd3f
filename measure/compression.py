import numpy as np

SMALL_SIGNAL_POINTS = 2
MIN_POINTS = 4


def compression_points(pin_dbm, pout_dbm):
    """Small-signal and peak gain and the 1 dB compression points of a drive sweep.

    The small-signal gain is the mean over the lowest drive levels. Each 1 dB
    point is the first crossing of 1 dB below its reference gain, interpolated
    linearly in input power. A point that the sweep does not reach is left out,
    and compression_max_db, the largest compression below the small-signal
    gain, is always given.
    """
    pin = np.asarray(pin_dbm, dtype=float)
    pout = np.asarray(pout_dbm, dtype=float)
    if pin.ndim != 1 or pin.shape != pout.shape:
        raise ValueError("input and output power lists differ in shape")
    if pin.size < MIN_POINTS:
        raise ValueError(f"sweep has {pin.size} levels, at least {MIN_POINTS} are needed")
    if not (np.all(np.isfinite(pin)) and np.all(np.isfinite(pout))):
        raise ValueError("sweep holds a value that is not finite")

    order = np.argsort(pin, kind="stable")
    pin, pout = pin[order], pout[order]
    if np.any(np.diff(pin) == 0):
        raise ValueError("sweep repeats an input power")

    gain = pout - pin
    gain_ss = float(np.mean(gain[:SMALL_SIGNAL_POINTS]))
    values = {"gain_ss_db": gain_ss, "compression_max_db": float(np.max(gain_ss - gain))}
    ip1db = _crossing(pin, gain, gain_ss, 0)
    if ip1db is not None:
        values.update({"ip1db_dbm": ip1db, "op1db_dbm": ip1db + gain_ss - 1.0})

    # PEAK-GAIN REFERENCE
    # The class-AB gain expands before it compresses, so the 1 dB point is also taken below the
    # peak gain, searched from the peak level on.
    top = int(np.argmax(gain))
    gain_peak = float(gain[top])
    values.update({"gain_peak_db": gain_peak, "gain_expansion_db": gain_peak - gain_ss})
    ip1db_peak = _crossing(pin, gain, gain_peak, top)
    if ip1db_peak is not None:
        values.update({"ip1db_peak_dbm": ip1db_peak, "op1db_peak_dbm": ip1db_peak + gain_peak - 1.0})
    return values


def _crossing(pin, gain, reference, first):
    """Input power where the gain first falls 1 dB below reference, from index first on.

    None where the sweep never falls that far.
    """
    compression = reference - gain
    beyond = np.nonzero(compression[first:] >= 1.0)[0]
    if beyond.size == 0:
        return None

    index = first + int(beyond[0])
    if index == 0:
        raise ValueError("lowest drive level is already compressed by 1 dB")
    fraction = (1.0 - compression[index - 1]) / (compression[index] - compression[index - 1])
    return float(pin[index - 1] + fraction * (pin[index] - pin[index - 1]))
