"""Figures of the rf bench from the raw files that it writes for every bank code."""

import os
import sys
from pathlib import Path

import numpy as np

from meas import pick, raw, rf, tank

CODES = range(16)
EMF = 2.0
SOURCE_OHMS = 50.0
CARRIER = 920e6


def load(folder, kind, code):
    return raw.read(folder / f"rf_{kind}_{code}.raw").plot("AC Analysis" if kind != "noise" else "Noise")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    temp_c = float(os.environ.get("SIGNOFF_TEMP", "27"))

    s11 = {}
    gain = {}
    mu = {}
    centre = {}
    nf = {}
    try:
        for code in CODES:
            match = load(folder, "match", code)
            s11[code] = float(np.max(rf.s11_db(match["v(port)"], EMF)))
            transfer = match["v(rfout)"] / match["v(port)"]
            gain[code] = float(20 * np.log10(abs(rf.value_at(match["frequency"], transfer, CARRIER))))

            forward = load(folder, "fwd", code)
            reverse = load(folder, "rev", code)
            s = rf.s_matrix(forward["v(port1)"], forward["v(rfout2)"], reverse["v(port1)"], reverse["v(rfout2)"], EMF)
            mu[code] = float(np.min(rf.mu(s)))

            # one ampere is injected into ld, so v(ld) is the impedance
            sweep = load(folder, "tank", code)
            centre[code] = tank.centre(sweep["frequency"], sweep["v(ld)"])

            noise = load(folder, "noise", code)
            nf[code] = float(rf.noise_figure_db(noise["onoise_spectrum"], noise["inoise_spectrum"], SOURCE_OHMS, temp_c)[0])
    except (raw.RawFileError, KeyError, ValueError) as error:
        print(f"rf_post: {error}", file=sys.stderr)
        return 1

    best_code, best_gain = pick.worst(gain, "max")
    worst_s11 = pick.worst(s11, "max")[1]
    worst_mu = pick.worst(mu, "min")[1]
    centres = np.array([centre[code] for code in CODES])
    steps = tank.steps_pct(centres)

    print("code  centre_mhz  gain_db  s11_db  mu_min  nf_db")
    for code in CODES:
        print(f"{code:4d}  {centre[code] / 1e6:10.1f}  {gain[code]:7.2f}  {s11[code]:6.1f}  {mu[code]:6.2f}  {nf[code]:5.2f}")

    print(f"s11_db = {worst_s11:.2f}")
    print(f"nf_db = {nf[best_code]:.3f}")
    print(f"mu_min = {worst_mu:.3f}")
    print(f"best_code = {best_code}")
    print(f"gain_best_db = {best_gain:.2f}")
    print(f"centre_low_mhz = {centres.min() / 1e6:.1f}")
    print(f"centre_high_mhz = {centres.max() / 1e6:.1f}")
    print(f"step_max_pct = {steps.max():.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
