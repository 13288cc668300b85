"""Run the samplers and comparator benches at one corner, once or over mismatch seeds."""

import argparse
import math
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from benches import corners, samplers_post

ROOT = Path(__file__).resolve().parent.parent
# each top's chain ahead of the holds; the comparator's noise deck serves both
BENCHES = {"single": "samplers.sp", "diff": "samplers_diff.sp"}
NOISE_DECK = "comparator_noise.sp"


def run_one(corner, seed, base, shift=0.0, variant="single"):
    name = corner if seed is None else f"{corner}_seed{seed}"
    if variant != "single":
        name = f"{variant}_{name}"
    if shift:
        name += f"_shift{1000 * shift:+.0f}mv"
    folder = base / name
    folder.mkdir(parents=True, exist_ok=True)

    # Mismatch runs skip the droop run, which needs no seeds and takes most of the time.
    init = "set ngbehavior=hsa\n" + ("" if seed is None else "set no_droop\n")
    (folder / ".spiceinit").write_text(init)
    (folder / "corner.spice").write_text(corners.header(corner, seed) + f".param level_shift={shift}\n")

    logs = []
    for deck in [BENCHES[variant], NOISE_DECK]:
        log = folder / deck.replace(".sp", ".log")
        with open(log, "w") as out:
            status = subprocess.run(["ngspice", "-b", str(ROOT / "benches" / deck)], cwd=folder,
                                    stdout=out, stderr=subprocess.STDOUT).returncode
        if status:
            return folder, None, f"{deck} exited with {status}"
        logs.append(log)

    figures, failures = {}, []
    for log in logs:
        found, bad = samplers_post.read_log(log)
        figures.update(found)
        failures += bad
    if failures:
        return folder, figures, failures[0]
    return folder, figures, None


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--seed", type=int, help="one mismatch seed")
    parser.add_argument("--seeds", type=int, default=0, help="mismatch seeds 1 to N")
    parser.add_argument("--shift", type=float, default=0.0, help="added to the held levels, in volts")
    parser.add_argument("--variant", choices=list(BENCHES), default="single",
                        help="the chain of rfid_lna (single) or of rfid_lna_diff (diff)")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--out", default=str(ROOT / "build" / "samplers"))
    args = parser.parse_args()

    try:
        corners.lookup(args.corner)
    except KeyError as error:
        sys.exit(f"samplers: {error}")
    base = Path(args.out)

    if not args.seeds:
        folder, figures, failure = run_one(args.corner, args.seed, base, args.shift, args.variant)
        if failure:
            sys.exit(f"samplers: {folder}: {failure}")
        command = [sys.executable, str(ROOT / "benches" / "samplers_post.py"),
                   str(folder / BENCHES[args.variant].replace(".sp", ".log")),
                   str(folder / NOISE_DECK.replace(".sp", ".log"))]
        if args.seed is not None:
            command.append("--no-droop")
        return subprocess.run(command).returncode

    seeds = list(range(1, args.seeds + 1))
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(lambda seed: run_one(args.corner, seed, base, args.shift, args.variant), seeds))

    thresholds = []
    print(f"corner {args.corner}, {len(seeds)} mismatch seeds, {BENCHES[args.variant]}, held levels shifted by {args.shift:+.4f} V")
    print("seed  threshold_mv  pedestal_mv  vdet_150_mv  cmp_noise_uv")
    bad = False
    for seed, (folder, figures, failure) in zip(seeds, results):
        if failure or "threshold_mv" not in figures:
            print(f"{seed:4d}  failed: {failure or 'no threshold'} ({folder})")
            bad = True
            continue
        thresholds.append(figures["threshold_mv"])
        print(f"{seed:4d}  {figures['threshold_mv']:12.3f}  {figures.get('pedestal_mv', math.nan):11.3f}"
              f"  {figures.get('vdet_150_mv', math.nan):11.1f}  {figures.get('cmp_noise_uv', math.nan):12.1f}")
    if len(thresholds) > 1:
        mean = sum(thresholds) / len(thresholds)
        sigma = math.sqrt(sum((value - mean) ** 2 for value in thresholds) / (len(thresholds) - 1))
        print(f"threshold_mean_mv = {mean:.3f}")
        print(f"threshold_sigma_mv = {sigma:.3f}")
        print(f"threshold_3sigma_mv = {3 * sigma:.3f}")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
