"""Figures of the datasheet's own runs: standby, the search with no tone or no clock, and the sweeps."""

import os
import sys
from pathlib import Path

import numpy as np

from benches.cal_post import code_from, mean_after, rising_edge, tone_amplitude
from meas import raw, rf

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


def sweep(folder):
    best, best_gain = None, -np.inf
    for code in range(CODES):
        ac = raw.read(folder / f"sweep_{code}.raw").plot("AC")
        gain = abs(rf.value_at(ac["frequency"], ac["v(rfout)"] / ac["v(port)"], CARRIER))
        if gain > best_gain:
            best, best_gain = code, gain
    print(f"best_code = {best}")
    print(f"gain_best_db = {20 * np.log10(best_gain):.3f}")


def sweep_diff(folder):
    best, best_gain = None, -np.inf
    for code in range(CODES):
        ac = raw.read(folder / f"sweep_diff_{code}.raw").plot("AC")
        ratio = (ac["v(rfout_p)"] - ac["v(rfout_n)"]) / (ac["v(port_p)"] - ac["v(port_n)"])
        gain = abs(rf.value_at(ac["frequency"], ratio, CARRIER))
        if gain > best_gain:
            best, best_gain = code, gain
    print(f"best_code = {best}")
    print(f"gain_best_db = {20 * np.log10(best_gain):.3f}")


def main(folder):
    if (folder / "cal_tran.raw").is_file():
        transient(folder)
    elif (folder / "sweep_0.raw").is_file():
        sweep(folder)
    elif (folder / "sweep_diff_0.raw").is_file():
        sweep_diff(folder)
    else:
        sys.exit(f"datasheet_post: {folder} holds neither a transient nor a sweep")


if __name__ == "__main__":
    try:
        main(Path(os.environ.get("SIGNOFF_DIR", ".")))
    except (raw.RawFileError, ValueError, KeyError) as error:
        sys.exit(f"datasheet_post: {error}")
