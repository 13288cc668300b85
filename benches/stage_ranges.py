"""Ceilings of the level amplifiers, the track-and-hold and the preamplifier at one corner."""

import argparse
import math
import subprocess
import sys
from pathlib import Path

import numpy as np

from benches import corners, printed

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "stage_ranges.sp"

# a hold must settle a 0.2 V step to within this in its 45 ns of tracking
HOLD_ERROR_V = 1e-4
COMPRESSION_DB = 1.0
HOLD_LEVELS = [0.30 + 0.05 * index for index in range(15)]


class RangeError(Exception):
    """A sweep that is missing, garbled or never reaches the level asked for."""


def crossing(x, y, limit, start):
    """First x at or after start where y falls below limit, interpolated, or None."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    after = np.nonzero(x >= start)[0]
    if not len(after):
        raise RangeError(f"the sweep ends at {x[-1]:.3f}, before {start:.3f}")
    first = after[0]
    if y[first] < limit:
        return float(x[first])
    for i in range(first, len(x) - 1):
        if y[i + 1] < limit <= y[i]:
            return float(x[i] + (limit - y[i]) * (x[i + 1] - x[i]) / (y[i + 1] - y[i]))
    return None


def level_ceiling(dv, vout, nosig):
    """No-signal output, its gain, the output where the gain has halved, and the largest output.

    dv is vdet less vref, and nosig is that difference with no tone.
    """
    dv = np.asarray(dv, dtype=float)
    vout = np.asarray(vout, dtype=float)
    if len(dv) < 3 or not np.all(np.isfinite(vout)) or np.any(np.diff(dv) <= 0):
        raise RangeError("level amplifier sweep is empty or garbled")
    gain = np.gradient(vout, dv)
    start = float(np.interp(nosig, dv, vout))
    gain0 = float(np.interp(nosig, dv, gain))
    if gain0 <= 0:
        raise RangeError(f"level amplifier gain {gain0:.3f} at the no-signal input")
    half = crossing(dv, gain, gain0 / 2, nosig)
    if half is None:
        raise RangeError("level amplifier gain never halves in the sweep")
    return {"nosig_v": start, "gain": gain0, "ceiling_v": float(np.interp(half, dv, vout)),
            "saturated_v": float(np.max(vout))}


def hold_ceiling(levels, held, bound=HOLD_ERROR_V):
    """Highest level that the hold tracks to within bound, interpolated on the log of the error."""
    if len(levels) != len(held) or len(levels) < 2:
        raise RangeError(f"{len(held)} held levels for {len(levels)} inputs")
    errors = [abs(value - level) for level, value in zip(levels, held)]
    if not all(math.isfinite(error) for error in errors):
        raise RangeError("a held level is not a number")
    if errors[0] >= bound:
        raise RangeError(f"the hold misses {bound * 1e3:.2f} mV already at {levels[0]:.2f} V")
    for i in range(len(levels) - 1):
        if errors[i + 1] >= bound:
            low, high = math.log(max(errors[i], 1e-12)), math.log(errors[i + 1])
            part = (math.log(bound) - low) / (high - low)
            return levels[i] + part * (levels[i + 1] - levels[i])
    raise RangeError(f"the hold tracks within {bound * 1e3:.2f} mV up to {levels[-1]:.2f} V, the top of the sweep")


def preamp_points(common, gain):
    """Peak gain, the common mode where it is 1 dB down and where it is halved, above the peak."""
    common = np.asarray(common, dtype=float)
    gain = np.asarray(gain, dtype=float)
    if len(common) < 3 or not np.all(np.isfinite(gain)):
        raise RangeError("preamplifier sweep is empty or garbled")
    top = int(np.argmax(gain))
    peak = float(gain[top])
    if peak <= 1:
        raise RangeError(f"preamplifier peak gain {peak:.2f}")
    compression = crossing(common, gain, peak * 10 ** (-COMPRESSION_DB / 20), common[top])
    half = crossing(common, gain, peak / 2, common[top])
    if compression is None:
        raise RangeError("preamplifier gain never falls 1 dB in the sweep")
    return {"peak_gain": peak, "peak_v": float(common[top]), "compression_v": compression,
            "range_v": half if half is not None else math.inf}


def read_columns(path):
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise RangeError(f"{path}: {error}") from error
    if data.shape[1] < 2 or not len(data):
        raise RangeError(f"{path}: no sweep")
    return data[:, 0], data[:, 1]


def read_log(path):
    return printed.figures(Path(path).read_text())


def measure(folder):
    """Every stage's figures from a finished run folder."""
    figures = read_log(folder / "stage_ranges.log")
    missing = [name for name in ["nosig_se", "nosig_diff"] + [f"level_vh{i}" for i in range(len(HOLD_LEVELS))]
               if name not in figures]
    if missing:
        raise RangeError(f"{folder / 'stage_ranges.log'}: {', '.join(missing)} missing")

    found = {}
    for chain, nosig in (("se", figures["nosig_se"]), ("diff", figures["nosig_diff"])):
        dv, vout = read_columns(folder / f"level_{chain}.txt")
        for name, value in level_ceiling(dv, vout, nosig).items():
            found[f"level_{chain}_{name}"] = value

    held = [figures[f"level_vh{i}"] for i in range(len(HOLD_LEVELS))]
    found["hold_ceiling_v"] = hold_ceiling(HOLD_LEVELS, held)

    common, up = read_columns(folder / "pre_up.txt")
    common_down, down = read_columns(folder / "pre_down.txt")
    if len(common) != len(common_down) or np.any(common != common_down):
        raise RangeError("the preamplifier's two sweeps differ in their common modes")
    for name, value in preamp_points(common, (up - down) / 2e-3).items():
        found[f"pre_{name}"] = value
    return found


def run(corner, folder):
    """Run the deck at a corner in its own folder and return its figures."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\n")
    (folder / "corner.spice").write_text(corners.header(corner))
    with open(folder / "stage_ranges.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", str(DECK)], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT).returncode
    if status:
        raise RangeError(f"{folder}: ngspice exited with {status}")
    return measure(folder)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default=str(ROOT / "build" / "stage_ranges"))
    args = parser.parse_args()
    try:
        corners.lookup(args.corner)
        found = run(args.corner, Path(args.out) / args.corner)
    except (KeyError, RangeError) as error:
        sys.exit(f"stage_ranges: {error}")
    for name, value in found.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
