import numpy as np
import skrf

from measure.waveform import read_wrdata

PORT_Z0 = (50.0, 50.0, 25.0, 25.0)  # RFIN_P, RFIN_N, RFOUT_P, RFOUT_N
LOAD_OHM = 50.0                      # floating, between RFOUT_P and RFOUT_N
GAIN_FREQUENCY = 3.0e9
BAND_EDGE_FREQUENCIES = (2.9e9, 3.1e9)
BAND = (0.5e9, 12.0e9)
CORE_BAND = (2.5e9, 3.5e9)            # the core's own, clear of the bond wires at 12 GHz
COMMON_MODE_BAND = (10e6, 12.0e9)
BANDWIDTH_DROP_DB = 3.0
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
    """Rollett K and the magnitude of the determinant Delta, point by point."""
    s = _two_port(s, "Rollett K")
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    loop = np.abs(s12 * s21)
    if np.any(loop == 0):
        raise ValueError("S12 S21 is zero, K is undefined")
    delta = np.abs(s11 * s22 - s12 * s21)
    return (1 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + delta ** 2) / (2 * loop), delta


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


def _magnitude_db(values):
    magnitude = np.abs(np.asarray(values, dtype=complex))
    if not np.all(np.isfinite(magnitude)) or np.any(magnitude == 0):
        raise ValueError("an S-parameter is zero or not finite, so it has no level in dB")
    return 20 * np.log10(magnitude)


def gain_db(two_port, frequency=GAIN_FREQUENCY):
    index = _index_at(two_port.f, frequency)
    return float(_magnitude_db(two_port.s[index, 1, 0]))


def input_reflection_db(two_port, frequency=GAIN_FREQUENCY):
    index = _index_at(two_port.f, frequency)
    return float(_magnitude_db(two_port.s[index, 0, 0]))


def k_min(two_port, band=BAND):
    return _worst(rollett_k(two_port.s)[0], two_port.f, band, np.argmin)


def delta_figures(two_port, band=BAND):
    """|Delta| where K is lowest, and the largest |Delta| with its frequency."""
    k, delta = rollett_k(two_port.s)
    _, k_frequency = _worst(k, two_port.f, band, np.argmin)
    at_k_min = float(delta[_index_at(two_port.f, k_frequency)])
    return (at_k_min,) + _worst(delta, two_port.f, band, np.argmax)


def mu_min(two_port, band=BAND):
    """Lowest mu and lowest mu', each with its frequency."""
    mu, mu_prime = edwards_sinsky_mu(two_port.s)
    return _worst(mu, two_port.f, band, np.argmin) + _worst(mu_prime, two_port.f, band, np.argmin)


def mu_core_min(two_port, band=CORE_BAND):
    """The lower of mu and mu' in the core's band, with its frequency."""
    mu, mu_frequency, mu_prime, mu_prime_frequency = mu_min(two_port, band)
    return (mu, mu_frequency) if mu <= mu_prime else (mu_prime, mu_prime_frequency)


# GAIN BAND
# The edges are where Sdd21 first falls BANDWIDTH_DROP_DB below its peak on either side,
# interpolated linearly in dB between the two sweep points that straddle that level.

def gain_band(two_port):
    """Peak Sdd21 in dB with its frequency, and the lower and upper band edges in Hz."""
    frequency = two_port.f
    gain = _magnitude_db(two_port.s[:, 1, 0])
    peak = int(np.argmax(gain))
    level = gain[peak] - BANDWIDTH_DROP_DB
    edges = []
    for step, side in ((-1, "lower"), (1, "upper")):
        index = peak
        while 0 <= index + step < gain.size and gain[index] > level:
            index += step
        if gain[index] > level:
            raise ValueError(f"Sdd21 stays within {BANDWIDTH_DROP_DB:g} dB of its peak to the {side} end "
                             f"of the sweep, {frequency[index] / 1e9:g} GHz, so the {side} band edge is not reached")
        inside = index - step
        fraction = (gain[inside] - level) / (gain[inside] - gain[index])
        edges.append(float(frequency[inside] + fraction * (frequency[index] - frequency[inside])))
    return float(gain[peak]), float(frequency[peak]), edges[0], edges[1]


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


def common_mode_core(network, band=CORE_BAND):
    """The larger of the output and input common-mode reflections in the core's band."""
    frequency = network.f
    out_max, out_frequency = _worst(np.abs(output_common_mode_reflection(network)), frequency, band, np.argmax)
    in_max, in_frequency = _worst(np.abs(input_common_mode_reflection(network)), frequency, band, np.argmax)
    worst, worst_frequency = (out_max, out_frequency) if out_max >= in_max else (in_max, in_frequency)
    return {
        "cm_core_reflection_max": worst,
        "cm_core_reflection_freq_ghz": worst_frequency / 1e9,
        "cm_core_out_reflection_max": out_max,
        "cm_core_in_reflection_max": in_max,
    }


def differential_figures(two_port):
    k, k_frequency = k_min(two_port)
    delta_at_k_min, delta_max, delta_frequency = delta_figures(two_port)
    mu, mu_frequency, mu_prime, mu_prime_frequency = mu_min(two_port)
    mu_core, mu_core_frequency = mu_core_min(two_port)
    return {
        "gain_db": gain_db(two_port),
        "k_min": k,
        "k_min_freq_ghz": k_frequency / 1e9,
        "delta_at_k_min": delta_at_k_min,
        "delta_max": delta_max,
        "delta_max_freq_ghz": delta_frequency / 1e9,
        "mu_min": min(mu, mu_prime),
        "mu_load_min": mu,
        "mu_load_freq_ghz": mu_frequency / 1e9,
        "mu_source_min": mu_prime,
        "mu_source_freq_ghz": mu_prime_frequency / 1e9,
        "mu_core_min": mu_core,
        "mu_core_freq_ghz": mu_core_frequency / 1e9,
    }


def band_figures(two_port):
    peak, peak_frequency, low, high = gain_band(two_port)
    low_edge, high_edge = BAND_EDGE_FREQUENCIES
    return {
        "gain_2p9ghz_db": gain_db(two_port, low_edge),
        "gain_3p1ghz_db": gain_db(two_port, high_edge),
        "gain_peak_db": peak,
        "gain_peak_freq_ghz": peak_frequency / 1e9,
        "band_3db_low_ghz": low / 1e9,
        "band_3db_high_ghz": high / 1e9,
        "s11_db": input_reflection_db(two_port),
    }


def summarize(path, common_mode_path):
    two_port = differential_mode(read_network(path))
    common_mode_network = read_network(common_mode_path)
    values = differential_figures(two_port)
    values.update(band_figures(two_port))
    values.update(common_mode(common_mode_network))
    values.update(common_mode_core(common_mode_network))
    return values
