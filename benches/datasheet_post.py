"""Figures of the datasheet's own runs: standby, the search with no tone or no clock, and the sweeps."""

import os
import sys
from pathlib import Path

import numpy as np

from benches.cal_post import code_from, mean_after, rising_edge, tone_amplitude
from meas import balanced, raw, rf

CARRIER = 920e6
TAIL = 500e-9
LEAST_TONE = 1e-3
CODES = 16


def transient(folder):
    tran = raw.read(folder / "cal_tran.raw").plot("Transient")
    time = np.abs(tran["time"])
    supply = float(tran["v(vdd)"][-1])
    release = rising_edge(time, tran["v(rst_n)"], supply / 2)
    if release is None:
        sys.exit("datasheet_post: rst_n never rose")
    done = rising_edge(time, tran["v(done)"], supply / 2, after=release)
    print(f"done_seen = {int(done is not None)}")
    if done is not None:
        print(f"done_us = {(done - release) * 1e6:.4f}")
    print(f"code = {code_from([tran[f'v(code{bit})'][-1] for bit in range(4)], supply)}")
    start = time[-1] - TAIL
    print(f"idd_tail_ua = {-mean_after(time, tran['i(vsup)'], start) * 1e6:.2f}")
    tone = tone_amplitude(time, tran["v(port)"], CARRIER, start)
    if tone > LEAST_TONE:
        print(f"tone_gain_db = {20 * np.log10(tone_amplitude(time, tran['v(rfout)'], CARRIER, start) / tone):.3f}")


def best_code(folder, pattern, transfer):
    """The code of highest gain at the carrier over a sweep bench's raw files, printed with its gain."""
    best, best_gain = None, -np.inf
    for code in range(CODES):
        ac = raw.read(folder / pattern.format(code=code)).plot("AC")
        gain = abs(rf.value_at(ac["frequency"], transfer(ac), CARRIER))
        if gain > best_gain:
            best, best_gain = code, gain
    print(f"best_code = {best}")
    print(f"gain_best_db = {20 * np.log10(best_gain):.3f}")


def main(folder):
    if (folder / "cal_tran.raw").is_file():
        transient(folder)
    elif (folder / "sweep_0.raw").is_file():
        best_code(folder, "sweep_{code}.raw", lambda ac: ac["v(rfout)"] / ac["v(port)"])
    elif (folder / "sweep_diff_0.raw").is_file():
        best_code(folder, "sweep_diff_{code}.raw",
                  lambda ac: balanced.differential_gain(ac["v(port_p)"], ac["v(port_n)"], ac["v(rfout_p)"], ac["v(rfout_n)"]))
    else:
        sys.exit(f"datasheet_post: {folder} holds neither a transient nor a sweep")


if __name__ == "__main__":
    try:
        main(Path(os.environ.get("SIGNOFF_DIR", ".")))
    except (raw.RawFileError, ValueError, KeyError) as error:
        sys.exit(f"datasheet_post: {error}")
