"""Tank centre, peak and Q from an impedance sweep."""

import numpy as np


def centre(freq, z):
    """Frequency at which the admittance has no imaginary part, rising through zero.

    This is where a search for the largest level at one frequency leaves the tank. With a lossy
    inductor it lies below the peak of abs(z).
    """
    freq = np.asarray(freq, dtype=float)
    susceptance = np.imag(1 / np.asarray(z))
    rising = np.nonzero((susceptance[:-1] < 0) & (susceptance[1:] >= 0))[0]
    if not len(rising):
        raise ValueError("the susceptance does not rise through zero inside the sweep")
    top = peak(freq, z) if len(rising) > 1 else None
    crossings = []
    for index in rising:
        low, high = susceptance[index], susceptance[index + 1]
        crossings.append(freq[index] + (freq[index + 1] - freq[index]) * (-low) / (high - low))
    return min(crossings, key=lambda f: abs(f - top)) if top else crossings[0]


def peak(freq, z):
    """Frequency of the largest abs(z), refined by a parabola through the three highest points."""
    freq = np.asarray(freq, dtype=float)
    magnitude = np.abs(np.asarray(z))
    index = int(np.argmax(magnitude))
    if index in (0, len(magnitude) - 1):
        raise ValueError("the peak of abs(z) lies on the edge of the sweep")
    below, at, above = magnitude[index - 1:index + 2]
    step = freq[index + 1] - freq[index]
    offset = 0.5 * (below - above) / (below - 2 * at + above)
    return freq[index] + offset * step


def quality(freq, z):
    """Peak frequency over the bandwidth between the half-power points of abs(z)."""
    freq = np.asarray(freq, dtype=float)
    power = np.abs(np.asarray(z)) ** 2
    index = int(np.argmax(power))
    half = power[index] / 2
    lower = np.nonzero(power[:index] < half)[0]
    upper = np.nonzero(power[index:] < half)[0]
    if not len(lower) or not len(upper):
        raise ValueError("the half-power points lie outside the sweep")
    low, high = lower[-1], index + upper[0]
    f_low = np.interp(half, [power[low], power[low + 1]], [freq[low], freq[low + 1]])
    f_high = np.interp(half, [power[high], power[high - 1]], [freq[high], freq[high - 1]])
    return peak(freq, z) / (f_high - f_low)


def steps_pct(centres):
    """Step between neighbouring codes' centres, in percent of their mean."""
    centres = np.asarray(centres, dtype=float)
    if len(centres) < 2:
        raise ValueError("a step needs at least two centres")
    return 100 * np.abs(np.diff(centres)) / (0.5 * (centres[:-1] + centres[1:]))
