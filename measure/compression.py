import numpy as np

SMALL_SIGNAL_POINTS = 2
MIN_POINTS = 4


def compression_points(pin_dbm, pout_dbm):
    """Small-signal gain and the 1 dB compression point of a drive sweep.

    The small-signal gain is the mean over the lowest drive levels, and the
    first crossing of 1 dB below it is interpolated linearly in input power.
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
    compression = gain_ss - gain
    beyond = np.nonzero(compression >= 1.0)[0]
    if beyond.size == 0:
        raise ValueError(f"sweep compresses by at most {compression.max():.3f} dB")

    index = int(beyond[0])
    if index == 0:
        raise ValueError("lowest drive level is already compressed by 1 dB")
    fraction = (1.0 - compression[index - 1]) / (compression[index] - compression[index - 1])
    ip1db = float(pin[index - 1] + fraction * (pin[index] - pin[index - 1]))
    return {"gain_ss_db": gain_ss, "ip1db_dbm": ip1db, "op1db_dbm": ip1db + gain_ss - 1.0}
