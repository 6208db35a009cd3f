import numpy as np
import skrf

from measure.waveform import read_wrdata

PORT_Z0 = (50.0, 50.0, 25.0, 25.0)  # RFIN_P, RFIN_N, RFOUT_P, RFOUT_N
GAIN_FREQUENCY = 3.0e9
BAND = (0.5e9, 12.0e9)
RELATIVE_TOLERANCE = 1e-6


def s_vector_names(ports=4):
    return [f"s_{row}_{column}" for row in range(1, ports + 1) for column in range(1, ports + 1)]


def read_network(path, z0=PORT_Z0):
    ports = len(z0)
    columns = read_wrdata(path, s_vector_names(ports), scale="frequency", complex_values=True)
    frequency = columns["frequency"]
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise ValueError(f"{path}: frequency axis is not positive and rising")

    s = np.empty((frequency.size, ports, ports), dtype=complex)
    for row in range(ports):
        for column in range(ports):
            s[:, row, column] = columns[f"s_{row + 1}_{column + 1}"]
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=s, z0=list(z0))


def differential_mode(network):
    """Differential-mode 2-port of a 4-port ordered (in_p, in_n, out_p, out_n)."""
    if network.nports != 4:
        raise ValueError(f"expected a 4-port, got {network.nports} ports")
    mixed = network.copy()

    # skrf pairs ports (0, 1) and (2, 3) and orders the result d0, d1, c0, c1
    mixed.se2gmm(p=2)
    return mixed.subnetwork([0, 1])


def rollett_k(s):
    s = np.asarray(s, dtype=complex)
    if s.ndim != 3 or s.shape[1:] != (2, 2):
        raise ValueError("Rollett K needs 2-port S-parameters")
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    loop = np.abs(s12 * s21)
    if np.any(loop == 0):
        raise ValueError("S12 S21 is zero, K is undefined")
    delta = s11 * s22 - s12 * s21
    return (1 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + np.abs(delta) ** 2) / (2 * loop)


def _index_at(frequency, target):
    index = int(np.argmin(np.abs(frequency - target)))
    if abs(frequency[index] - target) > RELATIVE_TOLERANCE * target:
        raise ValueError(f"sweep has no point at {target / 1e9:g} GHz")
    return index


def gain_db(two_port, frequency=GAIN_FREQUENCY):
    index = _index_at(two_port.f, frequency)
    return float(20 * np.log10(abs(two_port.s[index, 1, 0])))


def k_min(two_port, band=BAND):
    low, high = band
    frequency = two_port.f
    if frequency[0] > low * (1 + RELATIVE_TOLERANCE) or frequency[-1] < high * (1 - RELATIVE_TOLERANCE):
        raise ValueError(f"sweep {frequency[0]:.4g} to {frequency[-1]:.4g} Hz does not cover the band")
    inside = (frequency >= low * (1 - RELATIVE_TOLERANCE)) & (frequency <= high * (1 + RELATIVE_TOLERANCE))
    k = rollett_k(two_port.s[inside])
    worst = int(np.argmin(k))
    return float(k[worst]), float(frequency[inside][worst])


def summarize(path):
    two_port = differential_mode(read_network(path))
    k, k_frequency = k_min(two_port)
    return {"gain_db": gain_db(two_port), "k_min": k, "k_min_freq_ghz": k_frequency / 1e9}
