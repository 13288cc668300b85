"""Supply current, gain imbalance and phase error of rfid_lna_diff at each mismatch seed of make diff-cases."""

import argparse
import re
import sys
from pathlib import Path

from benches import printed

# the specification's supply-current bound, 1.8 V, tt
IDD_MAX_MA = 4.4

SEED = re.compile(r"^\s*\.option\s+seed\s*=\s*(\d+)", re.IGNORECASE | re.MULTILINE)
SAMPLE = re.compile(r"^tt_sample_(\d+)$")

COLUMNS = [
    ("cal_diff", "idd_done_ma", "supply current after done (mA)"),
    ("rf_diff", "imbalance_db", "gain imbalance (dB)"),
    ("rf_diff", "phase_error_deg", "phase error (deg)"),
]


class CaseError(Exception):
    """A seed's run that is missing, unfinished or run at another seed."""


def seed_of(deck):
    seeds = SEED.findall(deck.read_text())
    if len(seeds) != 1:
        raise CaseError(f"{deck} sets the seed {len(seeds)} times")
    return int(seeds[0])


def samples(spec, bench):
    folder = spec / bench
    if not folder.is_dir():
        raise CaseError(f"no runs of {bench} in {spec}")
    found = {}
    for run in folder.iterdir():
        match = SAMPLE.match(run.name)
        if match:
            found[int(match.group(1))] = run
    if not found:
        raise CaseError(f"no mismatch samples of {bench} in {folder}")
    return found


def collect(spec):
    """One row a sample: the seed that both decks ran, then the figures of COLUMNS."""
    runs = {bench: samples(spec, bench) for bench in {bench for bench, _, _ in COLUMNS}}
    numbers = sorted(runs["cal_diff"])
    if sorted(runs["rf_diff"]) != numbers:
        raise CaseError(f"cal_diff ran samples {numbers} and rf_diff ran {sorted(runs['rf_diff'])}")

    rows = []
    for number in numbers:
        seeds = {bench: seed_of(runs[bench][number] / "run.sp") for bench in runs}
        if len(set(seeds.values())) != 1:
            raise CaseError(f"sample {number} ran cal_diff at seed {seeds['cal_diff']} and rf_diff at {seeds['rf_diff']}")
        values = []
        for bench, name, _ in COLUMNS:
            log = runs[bench][number] / "post.log"
            if not log.is_file():
                raise CaseError(f"{log} is missing")
            value = printed.figures(log.read_text()).get(name)
            if value is None:
                raise CaseError(f"{log} gives no {name}")
            values.append(value)
        rows.append((seeds["cal_diff"], *values))
    return rows


def table(rows):
    lines = ["| seed | " + " | ".join(title for _, _, title in COLUMNS) + " |",
             "|---:|" + "---:|" * len(COLUMNS)]
    for seed, current, imbalance, phase in rows:
        lines.append(f"| {seed} | {current:.3f} | {imbalance:.3f} | {phase:.2f} |")
    over = [str(row[0]) for row in rows if row[1] > IDD_MAX_MA]
    lines += ["", f"Seeds over the specification's {IDD_MAX_MA} mA, listed misses that fail no target: "
              + (", ".join(over) if over else "none")]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", type=Path, help="spec folder of the seeds run, holding cal_diff and rf_diff")
    parser.add_argument("--out", type=Path, help="file that receives the table as well")
    args = parser.parse_args()
    try:
        text = table(collect(args.spec))
    except (CaseError, OSError) as error:
        sys.exit(f"diff_cases_table: {error}")
    print(text, end="")
    if args.out:
        args.out.parent.mkdir(parents=True, exist_ok=True)
        args.out.write_text(text)


if __name__ == "__main__":
    main()
