"""Figures of the rf_diff bench from the raw files that it writes for every bank code."""

import os
import sys
from pathlib import Path

import numpy as np

from benches.cal_post import BankMismatch, check_bank
from meas import balanced, pick, raw, rf

CODES = range(16)
SIDES = ("high", "low")
# 2 V of differential EMF in the deck, one volt of its source Vrf for each half
EMF = 2.0
EMF_PER_VOLT = 2.0
LEG_OHMS = 50.0
CARRIER = 920e6


def load(folder, name, kind="AC"):
    return raw.read(folder / f"rf_diff_{name}.raw").plot(kind)


def ports(plot):
    return [plot[f"v({node})"] for node in ("port_p", "port_n", "rfout_p", "rfout_n")]


def at_carrier(plot, values):
    return rf.value_at(plot["frequency"], values, CARRIER)


def check_code(folder, side, code):
    """The bank code at code_mux's outputs, once for both banks."""
    point = load(folder, f"op_{side}_{code}", "Operating")
    supply = float(point["v(vdd)"][0])
    try:
        check_bank([float(point[f"v(xdut.y{bit})"][0]) for bit in range(4)], supply, code)
    except BankMismatch as error:
        raise ValueError(f"Ld_n {side}, code {code} on code_in: {error}") from None


def measure_side(folder, side, code, temp_c):
    check_code(folder, side, code)

    band = load(folder, f"band_{side}_{code}")
    port_p, port_n, out_p, out_n = ports(band)
    gain_dd = balanced.differential_gain(port_p, port_n, out_p, out_n)
    imbalance, phase_error = balanced.halves(at_carrier(band, out_p), at_carrier(band, out_n))

    cm = load(folder, f"cm_{side}_{code}")
    gain_cd = balanced.common_to_differential_gain(*[at_carrier(cm, wave) for wave in ports(cm)])

    noise = load(folder, f"noise_{side}_{code}", "Noise")
    nf = balanced.noise_figure_db(noise["onoise_spectrum"], noise["inoise_spectrum"], LEG_OHMS, temp_c, EMF_PER_VOLT)

    return {
        "gain_db": float(20 * np.log10(abs(at_carrier(band, gain_dd)))),
        "sdd11_db": float(np.max(balanced.sdd11_db(port_p, port_n, EMF))),
        "cm_db": float(balanced.cm_rejection_db(at_carrier(band, gain_dd), gain_cd)),
        "imbalance_db": float(imbalance),
        "phase_error_deg": float(phase_error),
        "nf_db": float(nf[0]),
    }


def measure_mu(folder, code):
    runs = [load(folder, f"four_{code}_{port}") for port in range(1, 5)]
    freq = runs[0]["frequency"]
    if any(len(run["frequency"]) != len(freq) or not np.allclose(run["frequency"], freq) for run in runs):
        raise ValueError(f"the four-port runs of code {code} are not on one sweep")
    s = balanced.s_matrix([ports(run) for run in runs], EMF)
    return float(np.min(balanced.differential_mu(freq, s)))


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    temp_c = float(os.environ.get("SIGNOFF_TEMP", "27"))

    figures = {side: {} for side in SIDES}
    mu = {}
    try:
        for side in SIDES:
            for code in CODES:
                figures[side][code] = measure_side(folder, side, code, temp_c)
        for code in CODES:
            mu[code] = measure_mu(folder, code)
    except (raw.RawFileError, KeyError, ValueError, IndexError) as error:
        print(f"rf_diff_post: {error}", file=sys.stderr)
        return 1

    # every figure is the worse of Ld_n 1% high and 1% low
    def worse(name, worst):
        return balanced.worse_of({side: {code: figures[side][code][name] for code in CODES} for side in SIDES}, worst)

    gain = worse("gain_db", "min")
    sdd11 = worse("sdd11_db", "max")
    cm = worse("cm_db", "min")
    imbalance = worse("imbalance_db", "max")
    phase_error = worse("phase_error_deg", "max")
    nf = worse("nf_db", "max")

    best_code, best_gain = pick.worst(gain, "max")

    print("code  gain_db  sdd11_db  cm_db  imbalance_db  phase_deg  nf_db  mu_min")
    for code in CODES:
        print(f"{code:4d}  {gain[code]:7.2f}  {sdd11[code]:8.2f}  {cm[code]:5.2f}  {imbalance[code]:12.3f}  "
              f"{phase_error[code]:9.2f}  {nf[code]:5.2f}  {mu[code]:6.3f}")

    print(f"best_code = {best_code}")
    print(f"gain_best_db = {best_gain:.3f}")
    print(f"nf_db = {nf[best_code]:.3f}")
    print(f"sdd11_db = {pick.worst(sdd11, 'max')[1]:.2f}")
    print(f"cm_rejection_db = {cm[best_code]:.2f}")
    print(f"cm_rejection_all_db = {pick.worst(cm, 'min')[1]:.2f}")
    print(f"imbalance_db = {pick.worst(imbalance, 'max')[1]:.3f}")
    phase_code, phase_worst = pick.worst(phase_error, "max")
    print(f"phase_error_deg = {phase_worst:.2f}")
    print(f"phase_error_code = {phase_code}")
    print(f"mu_min = {pick.worst(mu, 'min')[1]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
