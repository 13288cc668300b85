"""Figures of the cal_diff bench from the raw files that its deck writes."""

import os
import sys
from pathlib import Path

import numpy as np

from benches.cal_post import (CARRIER, CODES, SETTLE_AFTER_DONE, BankMismatch, check_bank, code_from, held_levels,
                              highest_held, mean_after, nearest_code, offset_margin, rising_edge, tone_amplitude)
from meas import pick, raw, rf, tank


def main(folder):
    tran = raw.read(folder / "cal_tran.raw").plot("Transient")
    time = np.abs(tran["time"])
    supply = float(tran["v(vdd)"][-1])

    release = rising_edge(time, tran["v(rst_n)"], supply / 2)
    if release is None:
        sys.exit("cal_diff_post: rst_n never rose")
    done = rising_edge(time, tran["v(done)"], supply / 2, after=release)
    if done is None:
        sys.exit("cal_diff_post: done never rose before the end of the run")
    code = code_from([tran[f"v(code{bit})"][-1] for bit in range(4)], supply)
    print(f"done_us = {(done - release) * 1e6:.4f}")
    print(f"code = {code}")

    # tone and supply current after done
    start = done + SETTLE_AFTER_DONE
    if time[-1] - start < 100 / CARRIER:
        sys.exit(f"cal_diff_post: done at {done * 1e6:.3f} us leaves too little of the run for the tone and the supply current")
    output = tran["v(rfout_p)"] - tran["v(rfout_n)"]
    port = tran["v(port_p)"] - tran["v(port_n)"]
    gain = tone_amplitude(time, output, CARRIER, start) / tone_amplitude(time, port, CARRIER, start)
    print(f"tone_gain_db = {20 * np.log10(gain):.3f}")
    print(f"idd_done_ma = {-mean_after(time, tran['i(vsup)'], start) * 1e3:.4f}")

    point = raw.read(folder / "cal_op.raw").plot("Operating")
    check_bank([float(point[f"v(xdut.y{bit})"][0]) for bit in range(4)], supply, code)

    ac = raw.read(folder / "cal_ac.raw").plot("AC")
    ratio = rf.value_at(ac["frequency"], (ac["v(rfout_p)"] - ac["v(rfout_n)"]) / (ac["v(port_p)"] - ac["v(port_n)"]), CARRIER)
    print(f"gain_db = {20 * np.log10(abs(ratio)):.3f}")

    # each half's tank at the found code
    errors = {}
    for half in ("p", "n"):
        probe = raw.read(folder / f"cal_z_{half}.raw").plot("AC")
        centre = tank.centre(probe["frequency"], probe[f"v(ld_{half})"])
        errors[half] = abs(centre / CARRIER - 1) * 100
        print(f"centre_{half}_mhz = {centre / 1e6:.3f}")
    worst_half, worst_error = pick.worst(errors, "max")
    print(f"centre_half = {'pn'.index(worst_half)}")
    print(f"centre_err_pct = {worst_error:.3f}")

    # differential tank of every code
    levels = held_levels(time, tran["v(xdut.strobe)"], tran["v(xdut.trk_a)"], tran["v(xdut.trk_b)"],
                         tran["v(xdut.vhold_a)"], tran["v(xdut.vhold_b)"], supply, release, done)
    centres = []
    for step in range(CODES):
        sweep = raw.read(folder / f"cal_code_{step}.raw").plot("AC")
        centres.append(tank.centre(sweep["frequency"], sweep["v(ld_p)"] - sweep["v(ld_n)"]))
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


if __name__ == "__main__":
    try:
        main(Path(os.environ.get("SIGNOFF_DIR", ".")))
    except (raw.RawFileError, BankMismatch, ValueError, KeyError) as error:
        sys.exit(f"cal_diff_post: {error}")
