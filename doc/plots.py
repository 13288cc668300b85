# Draws the datasheet's curves into doc/*.png from a signoff run and the datasheet's own runs.

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from meas import balanced, raw, rf  # noqa: E402

SCRIPT = "doc/plots.py"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
CODES = 16
SOURCE_EMF = 2.0
DIFF_EMF = 1.0
WIDTH = 6.4
DPI = 100


def save(figure, name, runs):
    """Write a PNG whose metadata names this script and the runs it read."""
    path = ROOT / "doc" / name
    figure.savefig(path, dpi=DPI, metadata={"Software": SCRIPT, "Description": f"made by {SCRIPT} from {runs}"})
    plt.close(figure)
    print(f"wrote {path.relative_to(ROOT)}")


def shown(folder):
    return folder.relative_to(ROOT) if folder.is_relative_to(ROOT) else folder


def code_sweeps(sweep_folder, pattern, curves, labels, title, name):
    """Gain and reflection against frequency, one curve a bank code, from a sweep bench's raw files."""
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(WIDTH, 6.0))
    colours = plt.cm.viridis(np.linspace(0, 1, CODES))
    for code in range(CODES):
        ac = raw.read(sweep_folder / pattern.format(code=code)).plot("AC")
        gain_db, reflection_db = curves(ac)
        freq = ac["frequency"] / 1e6
        top.plot(freq, gain_db, color=colours[code], lw=1)
        bottom.plot(freq, reflection_db, color=colours[code], lw=1)

    for axis in (top, bottom):
        axis.axvline(920, color="grey", ls=":", lw=1)
        axis.grid(alpha=0.3)
    bottom.axhline(-10, color="red", ls="--", lw=1)
    top.set_ylabel(labels[0])
    bottom.set_ylabel(labels[1])
    bottom.set_xlabel("frequency (MHz)")
    top.set_title(title)
    scale = plt.cm.ScalarMappable(cmap="viridis", norm=plt.Normalize(0, CODES - 1))
    figure.colorbar(scale, ax=[top, bottom], label="bank code")
    save(figure, name, f"{shown(sweep_folder)}")


def single_ended(ac):
    return 20 * np.log10(np.abs(ac["v(rfout)"] / ac["v(port)"])), rf.s11_db(ac["v(port)"], SOURCE_EMF)


def differential(ac):
    ports = ac["v(port_p)"], ac["v(port_n)"]
    gain = balanced.differential_gain(*ports, ac["v(rfout_p)"], ac["v(rfout_n)"])
    return 20 * np.log10(np.abs(gain)), balanced.sdd11_db(*ports, DIFF_EMF)


def gain_and_match(sweep_folder):
    code_sweeps(sweep_folder, "sweep_{code}.raw", single_ended, ("gain to mixer input (dB)", "S11 (dB)"),
                "Gain and S11 at every bank code, tt, extracted core and bank", "gain_s11.png")


def diff_gain_and_match(sweep_folder):
    code_sweeps(sweep_folder, "sweep_diff_{code}.raw", differential, ("differential gain (dB)", "Sdd11 (dB)"),
                "rfid_lna_diff at every bank code, tt, extracted core and banks", "diff_gain_sdd11.png")


def corner_rows(run_folder):
    values = {}
    with open(run_folder / "spec" / "values.csv", newline="") as table:
        for row in csv.DictReader(table):
            values[(row["row"], row["where"])] = float(row["value"])
    return values


def across_corners(run_folder):
    values = corner_rows(run_folder)
    gain = [values[("gain", corner)] for corner in CORNERS]
    noise = [values[("nf", corner)] for corner in CORNERS]

    figure, left = plt.subplots(figsize=(WIDTH, 3.6))
    right = left.twinx()
    where = np.arange(len(CORNERS))
    left.bar(where - 0.2, gain, 0.4, color="tab:blue", label="gain")
    right.bar(where + 0.2, noise, 0.4, color="tab:orange", label="noise figure")
    left.axhline(13, color="tab:blue", ls="--", lw=1)
    right.axhline(3.5, color="tab:orange", ls="--", lw=1)
    left.set_xticks(where, CORNERS)
    left.set_ylabel("gain after calibration (dB)", color="tab:blue")
    right.set_ylabel("noise figure (dB)", color="tab:orange")
    left.set_ylim(0, 26)
    right.set_ylim(0, 4)
    left.set_title("Gain and noise figure by corner (dashed: limits)")
    figure.tight_layout()
    save(figure, "corners.png", f"{shown(run_folder)}/spec/values.csv")


def calibration(run_folder):
    tran = raw.read(run_folder / "spec" / "cal" / "tt" / "cal_tran.raw").plot("Transient")
    time = np.abs(tran["time"]) * 1e6
    supply = float(tran["v(vdd)"][-1])
    code = sum((tran[f"v(code{bit})"] > supply / 2).astype(int) << bit for bit in range(4))

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(WIDTH, 5.0), height_ratios=[2, 1])
    top.plot(time, tran["v(xdut.vdet)"], lw=0.8, label="detector")
    top.plot(time, tran["v(xdut.vhold_a)"], lw=1, label="hold a")
    top.plot(time, tran["v(xdut.vhold_b)"], lw=1, label="hold b")
    top.set_ylabel("V")
    top.legend(loc="upper left", fontsize=8)
    top.grid(alpha=0.3)
    bottom.step(time, code, where="post", lw=1, label="code")
    bottom.plot(time, 15 * (tran["v(done)"] > supply / 2), lw=1, label="done (high at 15)")
    bottom.set_ylabel("code")
    bottom.set_xlabel("time (us)")
    bottom.legend(loc="upper left", fontsize=8)
    bottom.grid(alpha=0.3)
    top.set_title("Calibration on a -25 dBm carrier, tt")
    figure.tight_layout()
    save(figure, "calibration.png", f"{shown(run_folder)}/spec/cal/tt")


def model_against_transistors(run_folder, sweep_folder):
    model = raw.read(run_folder / "spec" / "model" / "tt" / "model_ac.raw").plot("AC")
    figure, axis = plt.subplots(figsize=(WIDTH, 3.8))
    for code, colour in zip((0, 7, 15), ("tab:blue", "tab:green", "tab:red")):
        ac = raw.read(sweep_folder / f"sweep_{code}.raw").plot("AC")
        axis.plot(ac["frequency"] / 1e6, 20 * np.log10(np.abs(ac["v(rfout)"] / ac["v(port)"])), color=colour,
                  lw=1.5, label=f"code {code}, transistors")
        axis.plot(model["frequency"] / 1e6, 20 * np.log10(np.abs(model[f"v(rfout{code})"] / model[f"v(port{code})"])),
                  color=colour, ls="--", lw=1, label=f"code {code}, model")
    axis.axvline(920, color="grey", ls=":", lw=1)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("gain to mixer input (dB)")
    axis.set_title("Model against the extracted core and bank, tt")
    axis.legend(fontsize=7, ncol=3, loc="lower center")
    axis.grid(alpha=0.3)
    figure.tight_layout()
    save(figure, "model.png", f"{shown(run_folder)}/spec/model/tt and {shown(sweep_folder)}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", type=Path, default=ROOT / "build" / "signoff" / "rfid_lna", help="a signoff run's folder")
    parser.add_argument("--sweep", type=Path, default=ROOT / "build" / "datasheet" / "sweep@tt" / "spec" / "sweep" / "tt", help="the sweep bench's run folder")
    parser.add_argument("--sweep-diff", type=Path, default=ROOT / "build" / "datasheet" / "sweep_diff@tt" / "spec" / "sweep_diff" / "tt", help="the sweep_diff bench's run folder")
    arguments = parser.parse_args()
    try:
        gain_and_match(arguments.sweep.resolve())
        diff_gain_and_match(arguments.sweep_diff.resolve())
        across_corners(arguments.run.resolve())
        calibration(arguments.run.resolve())
        model_against_transistors(arguments.run.resolve(), arguments.sweep.resolve())
    except (raw.RawFileError, OSError, KeyError) as error:
        sys.exit(f"plots: {error}")


if __name__ == "__main__":
    main()
