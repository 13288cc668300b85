"""Figures of the cal bench from the raw files that its deck writes."""

import os
import sys
from pathlib import Path

import numpy as np

from meas import raw, rf, tank

CARRIER = 920e6
SETTLE_AFTER_DONE = 50e-9
SAMPLE_STEP = 5e-12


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


def mean_after(time, wave, start):
    keep = time >= start
    span = time[keep][-1] - time[keep][0]
    return float(np.trapezoid(wave[keep], time[keep]) / span)


def main(folder):
    tran = raw.read(folder / "cal_tran.raw").plot("Transient")
    time = np.abs(tran["time"])
    supply = float(tran["v(vdd)"][-1])

    release = rising_edge(time, tran["v(rst_n)"], supply / 2)
    done = rising_edge(time, tran["v(done)"], supply / 2, after=release or 0.0)
    if release is None:
        sys.exit("cal_post: rst_n never rose")
    if done is None:
        sys.exit("cal_post: done never rose before the end of the run")
    code = code_from([tran[f"v(code{bit})"][-1] for bit in range(4)], supply)
    print(f"done_us = {(done - release) * 1e6:.4f}")
    print(f"code = {code}")

    start = done + SETTLE_AFTER_DONE
    if time[-1] - start < 100 / CARRIER:
        sys.exit(f"cal_post: done at {done * 1e6:.3f} us leaves too little of the run for the tone and the supply current")
    gain = tone_amplitude(time, tran["v(rfout)"], CARRIER, start) / tone_amplitude(time, tran["v(port)"], CARRIER, start)
    print(f"tone_gain_db = {20 * np.log10(gain):.3f}")
    print(f"idd_done_ma = {-mean_after(time, tran['i(vsup)'], start) * 1e3:.4f}")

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


if __name__ == "__main__":
    try:
        main(Path(os.environ.get("SIGNOFF_DIR", ".")))
    except (raw.RawFileError, BankMismatch, ValueError, KeyError) as error:
        sys.exit(f"cal_post: {error}")
