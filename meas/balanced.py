"""Figures of a balanced amplifier fed from two equal source resistors in antiphase."""

import numpy as np
import skrf

from meas import rf


def differential(v_p, v_n):
    return np.asarray(v_p) - np.asarray(v_n)


def common(v_p, v_n):
    return (np.asarray(v_p) + np.asarray(v_n)) / 2


def _ratio(numerator, denominator, what):
    numerator, denominator = np.asarray(numerator), np.asarray(denominator)
    if numerator.shape != denominator.shape:
        raise ValueError(f"{what}: {numerator.shape} points against {denominator.shape}")
    if not np.all(np.isfinite(numerator)) or not np.all(np.isfinite(denominator)) or np.any(denominator == 0):
        raise ValueError(f"{what}: zero or non-finite values")
    return numerator / denominator


def differential_gain(port_p, port_n, out_p, out_n):
    """Differential output over differential input voltage."""
    return _ratio(differential(out_p, out_n), differential(port_p, port_n), "differential gain")


def common_to_differential_gain(port_p, port_n, out_p, out_n):
    """Differential output over the mean of the two input voltages."""
    return _ratio(differential(out_p, out_n), common(port_p, port_n), "common-mode to differential gain")


def cm_rejection_db(gain_dd, gain_cd):
    """Differential gain over common-mode-to-differential gain, both as voltage ratios.

    With the halves' own gains Gp and Gn this is abs((Gp + Gn) / 2 / (Gp - Gn)). Mixed-mode
    Sdd21 over Sdc21 of the same halves is abs((Gp + Gn) / (Gp - Gn)), 6 dB higher.
    """
    return 20 * np.log10(np.abs(_ratio(gain_dd, gain_cd, "common-mode rejection")))


def sdd11_db(port_p, port_n, emf):
    """Differential reflection at a port fed by differential EMF emf through Z0 on each line."""
    return rf.s11_db(differential(port_p, port_n), emf)


def halves(out_p, out_n):
    """Gain (dB, always positive) and phase from 180 degrees between two antiphase outputs."""
    ratio = _ratio(out_p, out_n, "balance between the halves")
    imbalance = np.abs(20 * np.log10(np.abs(ratio)))
    phase_error = 180 - np.abs(np.angle(ratio, deg=True))
    return imbalance, phase_error


def noise_figure_db(onoise, inoise, leg_ohms, temp_c, emf_per_volt):
    """Noise figure for a balanced source of two leg_ohms resistors.

    ngspice refers inoise to one volt of the noise run's input source, whatever its AC value.
    emf_per_volt is the differential EMF that one volt of that source makes, so that inoise
    times it is the noise referred to the differential EMF, in series with both legs.
    """
    if emf_per_volt <= 0:
        raise ValueError("the differential EMF per volt of the input source must be positive")
    return rf.noise_figure_db(onoise, np.asarray(inoise, dtype=float) * emf_per_volt, 2 * leg_ohms, temp_c)


def s_matrix(runs, emf):
    """S-parameters from one run per port, each port fed by EMF emf through Z0 and the rest terminated.

    runs[j][i] is the voltage at port i while port j is driven.
    """
    runs = np.asarray(runs)
    if runs.ndim != 3 or runs.shape[0] != runs.shape[1]:
        raise ValueError(f"need one run of every port's voltage per port, got shape {runs.shape}")
    ports = runs.shape[0]
    s = 2 * np.transpose(runs, (2, 1, 0)) / emf
    s -= np.eye(ports)
    return s


def mixed_mode(freq, s, z0=rf.Z0):
    """Mixed-mode S-parameters of a four-port, by scikit-rf's se2gmm.

    The single-ended ports must be ordered input p, input n, output p, output n, so that ports 0
    and 1 form the first pair and 2 and 3 the second. The result is ordered d1, d2, c1, c2, with
    100 and 25 ohm references for 50 ohm lines.
    """
    s = np.asarray(s, dtype=complex)
    if s.ndim != 3 or s.shape[1:] != (4, 4) or len(s) != len(freq):
        raise ValueError(f"need a four-port at each of {len(freq)} frequencies, got shape {s.shape}")
    network = skrf.Network(frequency=skrf.Frequency.from_f(np.asarray(freq, dtype=float), unit="Hz"), s=s, z0=z0)
    network.se2gmm(p=2)
    return network.s


def differential_mu(freq, s):
    """Edwards-Sinsky mu of the differential two-port of a single-ended four-port."""
    return rf.mu(mixed_mode(freq, s)[:, :2, :2])


def worse_of(by_side, worst="max"):
    """For each key common to every side, the worse value over the sides."""
    if worst not in ("max", "min"):
        raise ValueError(f"worst must be 'max' or 'min', not {worst!r}")
    if not by_side:
        raise ValueError("nothing to pick from")
    sides = list(by_side.values())
    keys = set(sides[0])
    if any(set(side) != keys for side in sides):
        raise ValueError("the sides do not hold the same keys")
    choose = max if worst == "max" else min
    return {key: choose(side[key] for side in sides) for key in sorted(keys)}
