"""Parameters of the Verilog-A model from block runs, and the two-tone intercept."""

import numpy as np

from meas import pick


def cubic(v, i, span=0.1, degree=5):
    """gm1, gm2 and gm3 of i = i0 + gm1 v + gm2 v^2 + gm3 v^3 + ..., v measured from the bias point.

    The coefficients are those of a polynomial fitted within span of the bias, so gm3 is the third
    derivative over 6. The higher terms soak up the curvature that a cubic alone would push into gm3.
    """
    v, i = np.asarray(v, dtype=float), np.asarray(i, dtype=float)
    if v.shape != i.shape or not np.all(np.isfinite(v)) or not np.all(np.isfinite(i)):
        raise ValueError(f"the sweep has {v.shape} and {i.shape} points, or values that are not numbers")
    near = np.abs(v) <= span
    if np.count_nonzero(near) < degree + 3:
        raise ValueError(f"{np.count_nonzero(near)} points within {span} V of the bias, too few for degree {degree}")
    if v[near].min() > -0.9 * span or v[near].max() < 0.9 * span:
        raise ValueError(f"the sweep covers {v[near].min():.3f} to {v[near].max():.3f} V, not +-{span} V")
    coefficients = np.polynomial.polynomial.polyfit(v[near], i[near], degree)
    return float(coefficients[1]), float(coefficients[2]), float(coefficients[3])


def drain_surface(v, x, i, span_v=0.1, span_x=0.25):
    """Cross terms of the drain current in v_gs (v) and the drain node (x), both measured from the bias.

    i = sum of c[m, n] v^m x^n for m up to 5 and n up to 3, fitted within span_v and span_x.
    Returns the terms that a cubic in v leaves out, named by their powers: gvx (v x), gvvx (v^2 x),
    gvxx (v x^2), gxx (x^2) and gxxx (x^3).
    """
    v, x, i = (np.asarray(value, dtype=float).ravel() for value in (v, x, i))
    if not (len(v) == len(x) == len(i)):
        raise ValueError(f"the sweep has {len(v)}, {len(x)} and {len(i)} points in v, x and i")
    if not all(np.all(np.isfinite(values)) for values in (v, x, i)):
        raise ValueError("the sweep holds values that are not numbers")
    near = (np.abs(v) <= span_v) & (np.abs(x) <= span_x)
    terms = [(m, n) for m in range(6) for n in range(4)]
    if np.count_nonzero(near) < 2 * len(terms):
        raise ValueError(f"{np.count_nonzero(near)} points within the window, too few for {len(terms)} terms")
    for name, values, span in (("v", v, span_v), ("x", x, span_x)):
        if values[near].min() > -0.9 * span or values[near].max() < 0.9 * span:
            raise ValueError(f"the sweep covers {name} from {values[near].min():.3f} to {values[near].max():.3f} V,"
                             f" not +-{span} V")
    matrix = np.column_stack([v[near] ** m * x[near] ** n for m, n in terms])
    coefficients, *_ = np.linalg.lstsq(matrix, i[near], rcond=None)
    found = dict(zip(terms, coefficients))
    return {"gvx": float(found[1, 1]), "gvvx": float(found[2, 1]), "gvxx": float(found[1, 2]),
            "gxx": float(found[0, 2]), "gxxx": float(found[0, 3])}


def real_fit(columns, target):
    """Real unknowns x of sum(columns[k] x[k]) = target, for complex columns and target."""
    matrix = np.column_stack([np.asarray(column).ravel() for column in columns])
    target = np.asarray(target).ravel()
    stacked = np.vstack([matrix.real, matrix.imag])
    solution, *_ = np.linalg.lstsq(stacked, np.concatenate([target.real, target.imag]), rcond=None)
    return solution


def transit(freq, i_drain, v_gs):
    """Delay tau of a first-order lag 1 / (1 + j w tau) that gives the drain current's phase behind v_gs."""
    w = 2 * np.pi * freq
    ratio = i_drain / v_gs
    if ratio.real <= 0:
        raise ValueError(f"the drain current leads or opposes v_gs ({np.degrees(np.angle(ratio)):.1f} degrees)")
    return float(-ratio.imag / ratio.real / w)


def input_network(freq, i_in, v_rfin, v_gate, v_source, i_source, i_drain, tau):
    """Cin, Ct, the gate's shunt to vss (Cgp, Gg), gm1 and the drain's share alpha, at one frequency.

    The currents are those into rfin and into the drain, and out of the source, in the amplifier's
    own AC run. Cin carries the input current to the gate. Ct takes it on to the source, and the
    rest leaves through the gate's shunt (bias resistor, Cgd into the cascode node, wiring). The
    source carries Ct's current and M1's, which lags v_gs by the transit delay tau.
    """
    w = 2 * np.pi * freq
    v_gs = v_gate - v_source
    lag = 1 / (1 + 1j * w * tau)
    cin = (i_in / (v_rfin - v_gate)).imag / w
    source = i_source / v_gs
    gm1 = source.real / lag.real
    ct = (source.imag - gm1 * lag.imag) / w
    shunt = (i_in - 1j * w * ct * v_gs) / v_gate
    alpha = abs(i_drain / (gm1 * lag * v_gs))
    return {"cin": float(cin), "ct": float(ct), "cgp": float(shunt.imag / w), "gg": float(shunt.real),
            "gm1": float(gm1), "tau": float(tau), "alpha": float(alpha)}


def passive(parameters, floors):
    """Hold each parameter named in floors at its floor or above, in place.

    Returns the clamped ones as name: (fitted, used). A value that is not a number raises ValueError.
    """
    clamped = {}
    for name, floor in floors.items():
        value = float(parameters[name])
        if not np.isfinite(value):
            raise ValueError(f"the fit gives {name} = {value}")
        if value < floor:
            clamped[name] = (value, float(floor))
            parameters[name] = float(floor)
    return clamped


def worst_gain_error(transistors, model):
    """Largest |model - transistors| in dB over the codes of the transistors' gains, and its code.

    Every code of the transistors must have a finite model gain, so a code missed by the model fails.
    """
    errors = {}
    for code in transistors:
        if code not in model:
            raise ValueError(f"the model has no gain at code {code}")
        errors[code] = abs(float(model[code]) - float(transistors[code]))
        if not np.isfinite(errors[code]):
            raise ValueError(f"the gain error at code {code} is {errors[code]}")
    if not errors:
        raise ValueError("no transistor gains to compare")
    code, worst = pick.worst(errors, "max")
    return worst, code


def output_coupling(freq, ratio, y_load):
    """Cout and the rfout parasitic from v(rfout)/v(ld) into a known load admittance."""
    w = 2 * np.pi * np.asarray(freq, dtype=float)
    ratio = np.asarray(ratio)
    cout, cpo = real_fit([1j * w * (1 - ratio), -1j * w * ratio], ratio * np.asarray(y_load))
    return float(cout), float(cpo)


def coupling_admittance(freq, cout, cpo, y_load):
    """Admittance at ld of Cout in series with the rfout parasitic and the load."""
    w = 2 * np.pi * np.asarray(freq, dtype=float)
    shunt = 1j * w * cpo + np.asarray(y_load)
    return 1j * w * cout * shunt / (1j * w * cout + shunt)


def tank(codes, freq, admittance):
    """C0, Cu, G0 and Gu of Y(ld) = G0 + n Gu + j w (C0 + n Cu), one admittance per code at one frequency."""
    codes = np.asarray(codes, dtype=float)
    admittance = np.asarray(admittance)
    if len(set(codes)) < 2:
        raise ValueError("a tank fit needs two codes or more")
    basis = np.column_stack([np.ones_like(codes), codes])
    (c0, cu), *_ = np.linalg.lstsq(basis, admittance.imag / (2 * np.pi * freq), rcond=None)
    (g0, gu), *_ = np.linalg.lstsq(basis, admittance.real, rcond=None)
    return float(c0), float(cu), float(g0), float(gu)


def available_dbm(emf, rs=50.0):
    """Available power of a tone of EMF amplitude emf behind rs, in dBm."""
    return 10 * np.log10(np.asarray(emf, dtype=float) ** 2 / (8 * rs) / 1e-3)


def tone_amplitudes(time, wave, freqs, start, length, step):
    """Amplitude of each tone in a record of whole common periods, resampled on an even grid.

    Every tone must fall exactly on a bin of the record, so no window is needed and no tone leaks
    onto another.
    """
    time, wave = np.asarray(time, dtype=float), np.asarray(wave, dtype=float)
    if time[0] > start or time[-1] < start + length * (1 - 1e-9):
        raise ValueError(f"the run covers {time[0]:g} to {time[-1]:g} s, not the record {start:g} to {start + length:g} s")
    points = int(round(length / step))
    for freq in freqs:
        cycles = freq * length
        if abs(cycles - round(cycles)) > 1e-6:
            raise ValueError(f"{freq:g} Hz makes {cycles:.6f} cycles in {length:g} s, not a whole number")
        if freq >= 0.5 / step:
            raise ValueError(f"{freq:g} Hz lies above half the sample rate")
    grid = start + np.arange(points) * (length / points)
    samples = np.interp(grid, time, wave)
    return np.array([2 * abs(np.mean(samples * np.exp(-2j * np.pi * freq * (grid - start)))) for freq in freqs])


def intercept(p_in_dbm, fundamental, im3):
    """Input intercept of the IM3 line, and the slopes of both lines in dB per dB.

    fundamental and im3 are output amplitudes at each input power. The intercept comes from lines
    held at slopes 1 and 3 through the points, so that it is the mean of p_in + (F - I) / 2.
    """
    p_in = np.asarray(p_in_dbm, dtype=float)
    if len(p_in) < 3:
        raise ValueError("an intercept needs three input powers or more")
    fund_db = 20 * np.log10(np.asarray(fundamental, dtype=float))
    im3_db = 20 * np.log10(np.asarray(im3, dtype=float))
    slope_fund = float(np.polyfit(p_in, fund_db, 1)[0])
    slope_im3 = float(np.polyfit(p_in, im3_db, 1)[0])
    iip3 = float(np.mean(p_in + (fund_db - im3_db) / 2))
    return iip3, slope_fund, slope_im3


def compression_point(p_in_dbm, gain_db, drop=1.0, flat_db=None):
    """Input power at which the gain has fallen by drop dB from the small-signal gain.

    The levels are taken in order of power, and the small-signal gain is that at the lowest. With
    flat_db, the two lowest levels must agree within flat_db dB, so that a sweep which starts inside
    compression fails instead of reading high. The first fall past drop is interpolated linearly in
    dB between its two neighbours. A sweep that never falls that far raises and is not extrapolated.
    """
    p_in = np.asarray(p_in_dbm, dtype=float)
    gain = np.asarray(gain_db, dtype=float)
    if p_in.ndim != 1 or p_in.shape != gain.shape or len(p_in) < 2:
        raise ValueError(f"a compression sweep needs two levels or more, one gain a level, not {p_in.shape} and"
                         f" {gain.shape}")
    if not np.all(np.isfinite(p_in)) or not np.all(np.isfinite(gain)):
        raise ValueError("the compression sweep holds values that are not numbers")
    if not drop > 0:
        raise ValueError(f"a compression of {drop} dB is no compression")

    order = np.argsort(p_in, kind="stable")
    p_in, gain = p_in[order], gain[order]
    repeated = p_in[1:][np.diff(p_in) == 0]
    if len(repeated):
        raise ValueError(f"{repeated[0]:g} dBm appears more than once in the compression sweep")
    if flat_db is not None and abs(gain[1] - gain[0]) > flat_db:
        raise ValueError(f"the gain moves by {gain[1] - gain[0]:+.3f} dB from {p_in[0]:g} to {p_in[1]:g} dBm, more than"
                         f" {flat_db:g} dB, so the sweep does not start small-signal")

    target = gain[0] - drop
    below = np.nonzero(gain <= target)[0]
    if not len(below):
        raise ValueError(f"the gain falls by {gain[0] - gain.min():.2f} dB up to {p_in[-1]:g} dBm, not by {drop:g} dB")
    index = below[0]
    share = (gain[index - 1] - target) / (gain[index - 1] - gain[index])
    return float(p_in[index - 1] + share * (p_in[index] - p_in[index - 1]))
