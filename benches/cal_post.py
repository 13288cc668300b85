"""Figures of the cal bench from the raw files that its deck writes."""

import os
import sys
from pathlib import Path

import numpy as np

from meas import pick, raw, rf, tank

CARRIER = 920e6
SETTLE_AFTER_DONE = 50e-9
SAMPLE_STEP = 5e-12
CODES = 16
FAR_PCT = 3.0


class BankMismatch(Exception):
    """The bank bits at the AC operating point are not the found code."""


def rising_edge(time, wave, level, after=0.0):
    """Time of the first rise through level after a given time, or None."""
    above = wave >= level
    index = np.nonzero(~above[:-1] & above[1:] & (time[1:] > after))[0]
    if not len(index):
        return None
    i = index[0]
    return time[i] + (level - wave[i]) * (time[i + 1] - time[i]) / (wave[i + 1] - wave[i])


def code_from(levels, supply):
    return sum(1 << bit for bit, level in enumerate(levels) if level > supply / 2)


def check_bank(levels, supply, code):
    """Raise unless the bank's bit voltages spell the code."""
    for bit, level in enumerate(levels):
        wanted = (code >> bit) & 1
        if not (level > 0.8 * supply if wanted else level < 0.2 * supply):
            raise BankMismatch(f"bank bit {bit} sits at {level:.3f} V at the AC operating point, but the found code {code} needs it {'high' if wanted else 'low'}")


def tone_amplitude(time, wave, frequency, start):
    """Amplitude of one tone after a start time, by a least-squares fit on an even grid."""
    grid = np.arange(start, time[-1], SAMPLE_STEP)
    samples = np.interp(grid, time, wave)
    phase = 2 * np.pi * frequency * grid
    basis = np.column_stack([np.cos(phase), np.sin(phase), np.ones_like(grid)])
    (cosine, sine, _), *_ = np.linalg.lstsq(basis, samples, rcond=None)
    return float(np.hypot(cosine, sine))


def rising_edges(time, wave, level, after, before):
    """Times of every rise through level between two times."""
    above = wave >= level
    index = np.nonzero(~above[:-1] & above[1:] & (time[1:] > after) & (time[:-1] < before))[0]
    return [time[i] + (level - wave[i]) * (time[i + 1] - time[i]) / (wave[i + 1] - wave[i]) for i in index]


def held_levels(time, strobe, track_a, track_b, hold_a, hold_b, supply, after, before):
    """Level that the free side holds at each code's strobe, for the last 16 strobes of a search.

    The free side is the one whose switch tracked during that code. The level is read where the
    strobe starts to rise, ahead of the comparator's kickback.
    """
    edges = rising_edges(time, strobe, 0.1 * supply, after, before)
    if len(edges) < CODES:
        raise ValueError(f"{len(edges)} strobes between reset release and done, expected {CODES} or more")
    edges = edges[-CODES:]
    period = float(np.median(np.diff(edges)))
    levels = []
    for code, edge in enumerate(edges):
        window = (time > edge - period) & (time < edge)
        tracked_a = np.max(track_a[window]) > supply / 2
        tracked_b = np.max(track_b[window]) > supply / 2
        if tracked_a == tracked_b:
            raise ValueError(f"code {code}: {'both sides' if tracked_a else 'no side'} tracked before its strobe")
        levels.append(float(np.interp(edge, time, hold_a if tracked_a else hold_b)))
    return levels


def offset_margin(levels, centres, best):
    """The best code's level less the highest level of a code centred more than 3% off the carrier."""
    if len(centres) != len(levels):
        raise ValueError(f"{len(centres)} tank centres for {len(levels)} held levels")
    far = {code: levels[code] for code in range(len(levels)) if abs(centres[code] / CARRIER - 1) * 100 > FAR_PCT}
    if not far:
        raise ValueError("no code is centred more than 3% from the carrier")
    worst_code, worst_level = pick.worst(far, "max")
    return levels[best] - worst_level, worst_code


def nearest_code(centres):
    """The code whose tank centre lies nearest the carrier, which a search with no offset finds."""
    if not centres:
        raise ValueError("no tank centres")
    code, _ = pick.worst({step: abs(centre / CARRIER - 1) for step, centre in enumerate(centres)}, "min")
    return code


def highest_held(levels):
    """The highest of the 16 held levels and its code."""
    if len(levels) != CODES:
        raise ValueError(f"{len(levels)} held levels, expected {CODES}")
    if not all(np.isfinite(levels)):
        raise ValueError("a held level is not a number")
    return pick.worst(dict(enumerate(levels)), "max")


def mean_after(time, wave, start):
    keep = time >= start
    span = time[keep][-1] - time[keep][0]
    return float(np.trapezoid(wave[keep], time[keep]) / span)


def search_end(tran, script):
    """Times of reset release and done, and the found code, printed; exits if either edge is missing."""
    time = np.abs(tran["time"])
    supply = float(tran["v(vdd)"][-1])
    release = rising_edge(time, tran["v(rst_n)"], supply / 2)
    if release is None:
        sys.exit(f"{script}: rst_n never rose")
    done = rising_edge(time, tran["v(done)"], supply / 2, after=release)
    if done is None:
        sys.exit(f"{script}: done never rose before the end of the run")
    code = code_from([tran[f"v(code{bit})"][-1] for bit in range(4)], supply)
    print(f"done_us = {(done - release) * 1e6:.4f}")
    print(f"code = {code}")
    return time, supply, release, done, code


def print_after_done(time, output, port, supply_current, done, script):
    """Tone gain and supply current after done."""
    start = done + SETTLE_AFTER_DONE
    if time[-1] - start < 100 / CARRIER:
        sys.exit(f"{script}: done at {done * 1e6:.3f} us leaves too little of the run for the tone and the supply current")
    gain = tone_amplitude(time, output, CARRIER, start) / tone_amplitude(time, port, CARRIER, start)
    print(f"tone_gain_db = {20 * np.log10(gain):.3f}")
    print(f"idd_done_ma = {-mean_after(time, supply_current, start) * 1e3:.4f}")


def print_margin(folder, tran, time, supply, release, done, code, impedance):
    """Each code's centre and held level, and the found code's margin over the far codes.

    impedance gives the tank's impedance from one code's sweep, written as cal_code_N.raw.
    """
    levels = held_levels(time, tran["v(xdut.strobe)"], tran["v(xdut.trk_a)"], tran["v(xdut.trk_b)"],
                         tran["v(xdut.vhold_a)"], tran["v(xdut.vhold_b)"], supply, release, done)
    centres = []
    for step in range(CODES):
        sweep = raw.read(folder / f"cal_code_{step}.raw").plot("AC")
        centres.append(tank.centre(sweep["frequency"], impedance(sweep)))
    margin, worst_code = offset_margin(levels, centres, code)
    print("code  centre_mhz  error_pct  held_v")
    for step in range(CODES):
        print(f"{step:4d}  {centres[step] / 1e6:10.2f}  {(centres[step] / CARRIER - 1) * 100:9.2f}  {levels[step]:.4f}")
    print(f"best_code = {nearest_code(centres)}")
    highest_code, highest = highest_held(levels)
    print(f"held_max_code = {highest_code}")
    print(f"held_max_v = {highest:.4f}")
    print(f"margin_code = {worst_code}")
    print(f"offset_margin_mv = {margin * 1e3:.3f}")


def main(folder):
    tran = raw.read(folder / "cal_tran.raw").plot("Transient")
    time, supply, release, done, code = search_end(tran, "cal_post")
    print_after_done(time, tran["v(rfout)"], tran["v(port)"], tran["i(vsup)"], done, "cal_post")

    point = raw.read(folder / "cal_op.raw").plot("Operating")
    check_bank([float(point[f"v(xdut.y{bit})"][0]) for bit in range(4)], supply, code)

    ac = raw.read(folder / "cal_ac.raw").plot("AC")
    ratio = rf.value_at(ac["frequency"], ac["v(rfout)"] / ac["v(port)"], CARRIER)
    print(f"gain_db = {20 * np.log10(abs(ratio)):.3f}")

    probe = raw.read(folder / "cal_z.raw").plot("AC")
    centre = tank.centre(probe["frequency"], probe["v(ld)"])
    print(f"centre_mhz = {centre / 1e6:.3f}")
    print(f"peak_mhz = {tank.peak(probe['frequency'], probe['v(ld)']) / 1e6:.3f}")
    print(f"centre_err_pct = {abs(centre / CARRIER - 1) * 100:.3f}")

    print_margin(folder, tran, time, supply, release, done, code, lambda sweep: sweep["v(ld)"])


if __name__ == "__main__":
    try:
        main(Path(os.environ.get("SIGNOFF_DIR", ".")))
    except (raw.RawFileError, BankMismatch, ValueError, KeyError) as error:
        sys.exit(f"cal_post: {error}")
