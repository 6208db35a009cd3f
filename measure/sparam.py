import numpy as np
import skrf

from measure.waveform import read_wrdata

PORT_Z0 = (50.0, 50.0, 25.0, 25.0)  # RFIN_P, RFIN_N, RFOUT_P, RFOUT_N
LOAD_OHM = 50.0                      # floating, between RFOUT_P and RFOUT_N
GAIN_FREQUENCY = 3.0e9
BAND = (0.5e9, 12.0e9)
COMMON_MODE_BAND = (10e6, 12.0e9)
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


def mixed_mode(network):
    """Mixed-mode 4-port of a 4-port ordered (in_p, in_n, out_p, out_n).

    The result is ordered (d_in, d_out, c_in, c_out), with differential reference
    impedances of twice the port's and common-mode ones of half.
    """
    if network.nports != 4:
        raise ValueError(f"expected a 4-port, got {network.nports} ports")
    mixed = network.copy()
    mixed.se2gmm(p=2)
    return mixed


def differential_mode(network):
    return mixed_mode(network).subnetwork([0, 1])


def rollett_k(s):
    s = _two_port(s, "Rollett K")
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    loop = np.abs(s12 * s21)
    if np.any(loop == 0):
        raise ValueError("S12 S21 is zero, K is undefined")
    delta = s11 * s22 - s12 * s21
    return (1 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + np.abs(delta) ** 2) / (2 * loop)


def edwards_sinsky_mu(s):
    """Load-side mu and source-side mu' of a 2-port. Either above 1 means unconditional stability."""
    s = _two_port(s, "mu")
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    loop = np.abs(s12 * s21)
    mu = (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + loop)
    mu_prime = (1 - np.abs(s22) ** 2) / (np.abs(s11 - delta * np.conj(s22)) + loop)
    return mu, mu_prime


def _two_port(s, figure):
    s = np.asarray(s, dtype=complex)
    if s.ndim != 3 or s.shape[1:] != (2, 2):
        raise ValueError(f"{figure} needs 2-port S-parameters")
    return s


def _in_band(frequency, band):
    low, high = band
    if frequency[0] > low * (1 + RELATIVE_TOLERANCE) or frequency[-1] < high * (1 - RELATIVE_TOLERANCE):
        raise ValueError(f"sweep {frequency[0]:.4g} to {frequency[-1]:.4g} Hz does not cover the band")
    return (frequency >= low * (1 - RELATIVE_TOLERANCE)) & (frequency <= high * (1 + RELATIVE_TOLERANCE))


def _worst(values, frequency, band, pick):
    inside = _in_band(frequency, band)
    values = np.asarray(values, dtype=float)[inside]
    if not np.all(np.isfinite(values)):
        raise ValueError("a stability figure is not finite")
    index = int(pick(values))
    return float(values[index]), float(frequency[inside][index])


def _index_at(frequency, target):
    index = int(np.argmin(np.abs(frequency - target)))
    if abs(frequency[index] - target) > RELATIVE_TOLERANCE * target:
        raise ValueError(f"sweep has no point at {target / 1e9:g} GHz")
    return index


def gain_db(two_port, frequency=GAIN_FREQUENCY):
    index = _index_at(two_port.f, frequency)
    return float(20 * np.log10(abs(two_port.s[index, 1, 0])))


def k_min(two_port, band=BAND):
    return _worst(rollett_k(two_port.s), two_port.f, band, np.argmin)


def mu_min(two_port, band=BAND):
    """Lowest mu and lowest mu', each with its frequency."""
    mu, mu_prime = edwards_sinsky_mu(two_port.s)
    return _worst(mu, two_port.f, band, np.argmin) + _worst(mu_prime, two_port.f, band, np.argmin)


# COMMON MODE WITH THE FLOATING LOAD
# The load is a resistor between the output pins and nothing to ground, so it terminates the
# output differential mode in its own 50 ohm and leaves the output common mode open
# (reflection +1). With every other mode on its reference impedance, the loop that this open
# closes is the output common-mode reflection itself, and the circuit cannot oscillate
# through it while that reflection stays below 1. The input common-mode reflection, with the
# floating load in place, then shows what any passive common-mode source would see.

def floating_load(frequency, resistance=LOAD_OHM, z0=(25.0, 25.0)):
    """2-port of a series resistor between two ground-referenced ports."""
    z_a, z_b = (float(np.real(value)) for value in z0)
    total = resistance + z_a + z_b
    s = np.empty((frequency.npoints, 2, 2), dtype=complex)
    s[:, 0, 0] = (resistance + z_b - z_a) / total
    s[:, 1, 1] = (resistance + z_a - z_b) / total
    s[:, 0, 1] = s[:, 1, 0] = 2 * np.sqrt(z_a * z_b) / total
    return skrf.Network(frequency=frequency, s=s, z0=[z_a, z_b])


def output_common_mode_reflection(network):
    return mixed_mode(network).s[:, 3, 3]


def input_common_mode_reflection(network, resistance=LOAD_OHM):
    if network.nports != 4:
        raise ValueError(f"expected a 4-port, got {network.nports} ports")
    load = floating_load(network.frequency, resistance, network.z0[0, 2:])
    loaded = skrf.connect(network, 2, load, 0, num=2)
    loaded.se2gmm(p=1)
    return loaded.s[:, 1, 1]


def common_mode(network, band=COMMON_MODE_BAND):
    frequency = network.f
    output = output_common_mode_reflection(network)
    source = input_common_mode_reflection(network)
    out_max, out_frequency = _worst(np.abs(output), frequency, band, np.argmax)
    in_max, in_frequency = _worst(np.abs(source), frequency, band, np.argmax)
    margin, margin_frequency = _worst(np.abs(1 - output), frequency, band, np.argmin)
    return {
        "cm_reflection_max": max(out_max, in_max),
        "cm_out_reflection_max": out_max,
        "cm_out_reflection_freq_ghz": out_frequency / 1e9,
        "cm_in_reflection_max": in_max,
        "cm_in_reflection_freq_ghz": in_frequency / 1e9,
        "cm_return_min": margin,
        "cm_return_freq_ghz": margin_frequency / 1e9,
    }


def summarize(path, common_mode_path):
    two_port = differential_mode(read_network(path))
    k, k_frequency = k_min(two_port)
    mu, mu_frequency, mu_prime, mu_prime_frequency = mu_min(two_port)
    values = {
        "gain_db": gain_db(two_port),
        "k_min": k,
        "k_min_freq_ghz": k_frequency / 1e9,
        "mu_min": min(mu, mu_prime),
        "mu_load_min": mu,
        "mu_load_freq_ghz": mu_frequency / 1e9,
        "mu_source_min": mu_prime,
        "mu_source_freq_ghz": mu_prime_frequency / 1e9,
    }
    values.update(common_mode(read_network(common_mode_path)))
    return values
