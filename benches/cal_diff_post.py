"""Figures of the cal_diff bench from the raw files that its deck writes."""

import os
import sys
from pathlib import Path

import numpy as np

from benches.cal_post import CARRIER, BankMismatch, check_bank, print_after_done, print_margin, search_end
from meas import balanced, pick, raw, rf, tank


def main(folder):
    tran = raw.read(folder / "cal_tran.raw").plot("Transient")
    time, supply, release, done, code = search_end(tran, "cal_diff_post")
    print_after_done(time, balanced.differential(tran["v(rfout_p)"], tran["v(rfout_n)"]),
                     balanced.differential(tran["v(port_p)"], tran["v(port_n)"]), tran["i(vsup)"], done, "cal_diff_post")

    point = raw.read(folder / "cal_op.raw").plot("Operating")
    check_bank([float(point[f"v(xdut.y{bit})"][0]) for bit in range(4)], supply, code)

    ac = raw.read(folder / "cal_ac.raw").plot("AC")
    gain = balanced.differential_gain(ac["v(port_p)"], ac["v(port_n)"], ac["v(rfout_p)"], ac["v(rfout_n)"])
    ratio = rf.value_at(ac["frequency"], gain, CARRIER)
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
    print_margin(folder, tran, time, supply, release, done, code,
                 lambda sweep: balanced.differential(sweep["v(ld_p)"], sweep["v(ld_n)"]))


if __name__ == "__main__":
    try:
        main(Path(os.environ.get("SIGNOFF_DIR", ".")))
    except (raw.RawFileError, BankMismatch, ValueError, KeyError) as error:
        sys.exit(f"cal_diff_post: {error}")
