"""rfid_lna_diff's supply current after done over the mismatch seeds of make idd-seeds, with M3's and M1's threshold offsets."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from benches import printed

# the specification's supply-current bound, 1.8 V, tt
IDD_MAX_MA = 4.4
SIGMAS = 4
HIGHEST = 5

SEED = re.compile(r"^\s*\.option\s+seed\s*=\s*(\d+)", re.IGNORECASE | re.MULTILINE)
SAMPLE = re.compile(r"^tt_sample_(\d+)$")
HALVES = ("p", "n")
DEVICES = ("m3", "m1")


class SeedError(Exception):
    """A run that is missing, unfinished, or run at a seed other than its folder's."""


def needed(found, names, where):
    missing = [name for name in names if name not in found]
    if missing:
        raise SeedError(f"{where} gives no {', '.join(missing)}")
    return {name: found[name] for name in names}


def run_figures(run):
    """The deck's own figures and the post script's, from one idd_seeds or idd_nominal run."""
    found = {}
    for log in ("run.log", "post.log"):
        path = run / log
        if not path.is_file():
            raise SeedError(f"{path} is missing")
        found.update(printed.figures(path.read_text()))
    names = ["idd_ma", "vbn_v"] + [f"{device}_{kind}_{half}_{unit}" for device in DEVICES for half in HALVES
                                   for kind, unit in (("vth", "v"), ("id", "ma"))]
    return needed(found, names, run)


def seed_of(run):
    seeds = SEED.findall((run / "run.sp").read_text())
    if len(seeds) != 1:
        raise SeedError(f"{run / 'run.sp'} sets the seed {len(seeds)} times")
    return int(seeds[0])


def samples(specs, bench):
    """Every sample run of bench in the spec folders of some signoff runs, by seed."""
    found = {}
    for spec in specs:
        bench_folder = spec / bench
        if not bench_folder.is_dir():
            raise SeedError(f"no runs of {bench} in {spec}")
        for run in bench_folder.iterdir():
            match = SAMPLE.match(run.name)
            if not match:
                continue
            seed = seed_of(run)
            if seed != int(match.group(1)):
                raise SeedError(f"{run} ran at seed {seed}")
            if seed in found:
                raise SeedError(f"seed {seed} ran in {found[seed]} and {run}")
            found[seed] = run
    return found


def collect(folder, batches):
    """The nominal run, the tone's share from the nominal cal_diff, and one row of figures a seed."""
    nominal_spec = folder / "nominal" / "spec"
    nominal = run_figures(nominal_spec / "idd_nominal" / "tt")
    tone_log = nominal_spec / "cal_diff" / "tt" / "post.log"
    if not tone_log.is_file():
        raise SeedError(f"{tone_log} is missing")
    after_done = needed(printed.figures(tone_log.read_text()), ["idd_done_ma"], tone_log)["idd_done_ma"]

    runs = samples([folder / f"batch_{batch}" / "spec" for batch in range(batches)], "idd_seeds")
    expected = {10000 * batch + sample for batch in range(batches) for sample in (1, 2)}
    if set(runs) != expected:
        missing = sorted(expected - set(runs))
        extra = sorted(set(runs) - expected)
        raise SeedError(f"{len(runs)} seeds ran for {len(expected)}; missing {missing[:5]}, not asked for {extra[:5]}")
    rows = {seed: run_figures(run) for seed, run in sorted(runs.items())}
    return nominal, after_done - nominal["idd_ma"], rows


def offsets(nominal, row):
    """A seed's figures as shifts from the nominal run, thresholds and vbn in mV."""
    shift = {"idd_ma": row["idd_ma"], "vbn_mv": (row["vbn_v"] - nominal["vbn_v"]) * 1e3}
    for device in DEVICES:
        for half in HALVES:
            name = f"{device}_vth_{half}_v"
            shift[f"{device}_{half}_mv"] = (row[name] - nominal[name]) * 1e3
            shift[f"{device}_id_{half}_ma"] = row[f"{device}_id_{half}_ma"]
    return shift


def statistics(values):
    values = np.asarray(values, dtype=float)
    if len(values) < 2:
        raise SeedError("a sigma needs two seeds or more")
    return float(np.mean(values)), float(np.std(values, ddof=1))


def summary(nominal, tone, rows, search_ma, netlist, confirmed=None):
    shifts = {seed: offsets(nominal, row) for seed, row in rows.items()}
    currents = [shift["idd_ma"] + tone for shift in shifts.values()]
    mean, sigma = statistics(currents)
    bound = mean + SIGMAS * sigma
    lines = [
        f"# Supply current after done over {len(rows)} mismatch seeds at tt ({netlist})",
        "",
        f"Each seed is an operating point with the search's outputs low, as after done. The calibration tone "
        f"adds {tone:.4f} mA, the nominal `cal_diff` run's idd_done_ma less the nominal operating point's "
        f"{nominal['idd_ma']:.4f} mA, and is added to every seed.",
        "",
        "| figure | nominal | mean | sigma |",
        "|---|---:|---:|---:|",
        f"| supply current after done (mA) | {nominal['idd_ma'] + tone:.4f} | {mean:.4f} | {sigma:.4f} |",
    ]
    rows_of_table = [("vbn_mv", "vbn offset (mV)", None)]
    for device in DEVICES:
        for half in HALVES:
            rows_of_table.append((f"{device}_{half}_mv", f"{device.upper()} threshold offset, half {half} (mV)", None))
    for half in HALVES:
        rows_of_table.append((f"m1_id_{half}_ma", f"M1 drain current, half {half} (mA)", f"m1_id_{half}_ma"))
    rows_of_table.append(("m3_id_p_ma", "M3 drain current, half p (mA)", "m3_id_p_ma"))
    for key, title, nominal_key in rows_of_table:
        centre, spread = statistics([shift[key] for shift in shifts.values()])
        reference = f"{nominal[nominal_key]:.4f}" if nominal_key else "0"
        lines.append(f"| {title} | {reference} | {centre:.4f} | {spread:.4f} |")

    lines += [
        "",
        f"Mean plus {SIGMAS} sigma is {bound:.3f} mA, and with the search's {search_ma:.3f} mA after done "
        f"{bound + search_ma:.3f} mA, against the specification's {IDD_MAX_MA} mA. Sigma from {len(rows)} seeds "
        f"is uncertain by about {100 / np.sqrt(2 * (len(rows) - 1)):.0f}% (one sigma).",
        "",
        f"The {HIGHEST} highest seeds (`make idd-confirm IDD_BATCH=N` runs `cal_diff` at both seeds of batch N):",
        "",
        "| seed | batch | after done (mA) | vbn (mV) | M3 p (mV) | M3 n (mV) | M1 p (mV) | M1 n (mV) |",
        "|---:|---:|---:|---:|---:|---:|---:|---:|",
    ]
    highest = sorted(shifts, key=lambda seed: shifts[seed]["idd_ma"], reverse=True)[:HIGHEST]
    for seed in highest:
        shift = shifts[seed]
        lines.append(f"| {seed} | {seed // 10000} | {shift['idd_ma'] + tone:.4f} | {shift['vbn_mv']:+.2f} | "
                     f"{shift['m3_p_mv']:+.2f} | {shift['m3_n_mv']:+.2f} | {shift['m1_p_mv']:+.2f} | {shift['m1_n_mv']:+.2f} |")

    if confirmed:
        lines += ["", "Seeds run again as `cal_diff`:", "",
                  "| seed | this bench (mA) | `cal_diff` idd_done_ma (mA) | difference (mA) |",
                  "|---:|---:|---:|---:|"]
        for seed, measured in sorted(confirmed.items()):
            if seed not in shifts:
                raise SeedError(f"cal_diff ran seed {seed}, which this bench did not")
            estimate = shifts[seed]["idd_ma"] + tone
            lines.append(f"| {seed} | {estimate:.4f} | {measured:.4f} | {measured - estimate:+.4f} |")
    return "\n".join(lines) + "\n"


def confirmations(folder):
    """idd_done_ma of every cal_diff_seeds run under the folder, by seed."""
    found = {}
    for seed, run in samples(sorted(folder.glob("confirm_*/spec")), "cal_diff_seeds").items():
        log = run / "post.log"
        if not log.is_file():
            raise SeedError(f"{log} is missing")
        found[seed] = needed(printed.figures(log.read_text()), ["idd_done_ma"], log)["idd_done_ma"]
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="folder of the nominal run and the batches")
    parser.add_argument("--batches", type=int, required=True, help="batches of two seeds that were run")
    parser.add_argument("--search-ma", type=float, required=True, help="the search's supply current after done")
    parser.add_argument("--netlist", default="extracted lna_core_half", help="words for the title")
    parser.add_argument("--out", type=Path, help="file that receives the summary as well")
    args = parser.parse_args()
    try:
        nominal, tone, rows = collect(args.folder, args.batches)
        text = summary(nominal, tone, rows, args.search_ma, args.netlist, confirmations(args.folder))
    except (SeedError, OSError) as error:
        sys.exit(f"idd_seeds_table: {error}")
    print(text, end="")
    if args.out:
        args.out.parent.mkdir(parents=True, exist_ok=True)
        args.out.write_text(text)


if __name__ == "__main__":
    main()
