"""Two-port figures for 50 ohm ports fed through their own source resistance."""

import numpy as np

BOLTZMANN = 1.380649e-23
T0 = 290.0
Z0 = 50.0


def value_at(freq, values, target):
    """Linear interpolation of a complex sweep at one frequency inside it."""
    freq = np.asarray(freq, dtype=float)
    if not freq[0] <= target <= freq[-1]:
        raise ValueError(f"{target:g} Hz lies outside the sweep {freq[0]:g} to {freq[-1]:g} Hz")
    values = np.asarray(values)
    return np.interp(target, freq, values.real) + 1j * np.interp(target, freq, values.imag)


def s11_db(v_port, emf):
    """Reflection at a port fed by EMF emf through Z0, from the port voltage."""
    gamma = 2 * np.asarray(v_port) / emf - 1
    return 20 * np.log10(np.abs(gamma))


def s_matrix(v1_drive1, v2_drive1, v1_drive2, v2_drive2, emf):
    """S-parameters from two runs, each port fed in turn by EMF emf through Z0 while the other is terminated in Z0."""
    s = np.empty((len(np.atleast_1d(v1_drive1)), 2, 2), dtype=complex)
    s[:, 0, 0] = 2 * np.asarray(v1_drive1) / emf - 1
    s[:, 1, 0] = 2 * np.asarray(v2_drive1) / emf
    s[:, 0, 1] = 2 * np.asarray(v1_drive2) / emf
    s[:, 1, 1] = 2 * np.asarray(v2_drive2) / emf - 1
    return s


def mu(s):
    """Edwards-Sinsky stability factor; above 1 means unconditionally stable."""
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    return (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21))


def noise_figure_db(onoise, inoise, rs, temp_c):
    """IEEE noise figure from ngspice's noise densities (V/sqrt(Hz)).

    inoise is the output noise referred to the input source, which sits in series with rs at the
    circuit temperature. We take out the source's own share at that temperature and put it back
    at 290 K.
    """
    onoise, inoise = np.asarray(onoise, dtype=float), np.asarray(inoise, dtype=float)
    if np.any(onoise <= 0) or np.any(inoise <= 0):
        raise ValueError("noise densities must be positive")
    temp = temp_c + 273.15
    source_hot = 4 * BOLTZMANN * temp * rs
    source_t0 = 4 * BOLTZMANN * T0 * rs
    factor = (inoise ** 2 - source_hot + source_t0) / source_t0
    return 10 * np.log10(factor)
