"""The calibration tone's window: cal and cal_diff at both ends of it, at every corner and crossing.

Each end is run once at the nine corners beside a run at the specification's -25 dBm, and judged:
at the low end every row must hold, and at the top end the found code must stay that of -25 dBm,
the highest held level must stay under each stage's ceiling (benches/stage_ranges.py), and the
margin must clear six sigma of the threshold at that held level. Outside CI, started by make.
"""

import argparse
import math
import re
import resource
import subprocess
import sys
import time
import tomllib
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from dataclasses import dataclass
from pathlib import Path

from benches import corners, crossings, stage_ranges

ROOT = Path(__file__).resolve().parent.parent
INCLUDE = "benches/diff_cases.toml"
CONFIGS = ["signoff/rfid_lna.toml", "signoff/rfid_lna.limits.toml", INCLUDE]
REFERENCE_DBM = -25.0
SIGMAS = 6
# a margin this close to its bound is run again at a 10 ps step
CHECK_WITHIN_MV = 1.0
FINE_STEP = "10p"
# the highest held level must sit this far under the preamplifier's 1 dB compression point
COMPRESSION_ROOM_V = 0.03
# the top end's held levels may sit this far above the level that the sigma was measured at
SIGMA_LEVEL_SLACK_V = 0.01


@dataclass(frozen=True)
class Top:
    bench: str
    top_bench: str
    source_ohm: float
    chain: str
    low_dbm: float
    high_dbm: float
    # common-mode EMF at the top end, as a share of the differential EMF
    cm_share: float
    sigma_mv: float
    sigma_level_v: float
    sigma_run: str


# The two ends of each top, and the threshold's sigma at the highest level held at the top end,
# from 20 seeds of make samplers at tt with SHIFT taking the held levels there. The variant's top
# end has a common-mode carrier 6 dB below each half's share (a quarter of the differential EMF)
# in antiphase with the tone on the p line, as cal_diff_cm.
WINDOW = {
    "cal": Top(bench="cal", top_bench="cal", source_ohm=50, chain="se", low_dbm=-26.0, high_dbm=-22.0,
               cm_share=0.0, sigma_mv=1.866, sigma_level_v=0.720,
               sigma_run="make samplers SEEDS=20 SHIFT=0.452"),
    "cal_diff": Top(bench="cal_diff", top_bench="cal_diff_cm", source_ohm=100, chain="diff", low_dbm=-26.0,
                    high_dbm=-25.5, cm_share=0.25, sigma_mv=1.889, sigma_level_v=0.608,
                    sigma_run="make samplers VARIANT=diff SEEDS=20 SHIFT=0.200"),
}

ROW = re.compile(r"^(\w+), (.*)$")


class WindowError(Exception):
    """A run that is missing, unfinished or not run as asked."""


def emf(dbm, ohm):
    """Peak EMF of a source of that resistance with dbm available."""
    return math.sqrt(8 * ohm * 1e-3 * 10 ** (dbm / 10))


def spice_number(text):
    """A SPICE value such as 35.57m, as a float."""
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise WindowError(f"not a number: {text!r}")
    return float(match.group(1)) * scale.get(match.group(2) or "", 1.0)


def param_in_deck(deck, name):
    """The value that ngspice takes for a parameter of a run's deck, its last .param line."""
    values = re.findall(rf"^\.param\s+{name}\s*=\s*(\S+)", deck, re.IGNORECASE | re.MULTILINE)
    if not values:
        raise WindowError(f"the deck sets no {name}")
    return spice_number(values[-1])


def row_corners():
    """Each row's corners (None for every corner), and the stretch rows, which are not judged."""
    tables = []
    for path in CONFIGS:
        with open(ROOT / path, "rb") as handle:
            tables.append(tomllib.load(handle))
    tables.append(tomllib.loads(top_bench_rows()))
    bound, stretch = {}, set()
    for table in tables:
        for spec in table.get("spec", []):
            if spec.get("stretch") or spec.get("samples"):
                stretch.add(spec["name"])
            bound[spec["name"]] = spec.get("corners")
    return bound, stretch


def toml_value(value):
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    return repr(value)


def top_bench_rows():
    """The variant's rows again on its top-end bench, which has none of its own in our configuration."""
    with open(ROOT / CONFIGS[0], "rb") as handle:
        specs = tomllib.load(handle)["spec"]
    lines = []
    for top in WINDOW.values():
        if top.top_bench == top.bench:
            continue
        for spec in specs:
            if not spec["figure"].startswith(f"{top.bench}."):
                continue
            row = dict(spec, name=f"{spec['name']}_top", figure=top.top_bench + spec["figure"][len(top.bench):],
                       about=f"{spec['about']}, on the top end's drive")
            lines.append("[[spec]]")
            lines += [f"{key} = {toml_value(value)}" for key, value in row.items()]
            lines.append("")
    return "\n".join(lines)


def margin_bound():
    """The margin rows' bound at every corner, from the configuration."""
    with open(ROOT / CONFIGS[0], "rb") as handle:
        specs = tomllib.load(handle)["spec"]
    bounds = {spec["min"] for spec in specs if spec["figure"].endswith(".offset_margin_mv") and not spec.get("corners")}
    if len(bounds) != 1:
        raise WindowError(f"the margin rows at every corner have the bounds {sorted(bounds)}")
    return bounds.pop()


def judged_rows(rows, corner, bound, stretch):
    """Rows that this corner judges, as (name, met), from signoff's row lines."""
    judged = []
    for line in rows:
        match = ROW.match(line)
        if not match:
            raise WindowError(f"unreadable row line: {line}")
        name, text = match.groups()
        if name in stretch or (bound.get(name) and corner not in bound[name]):
            continue
        judged.append((name, text.startswith("met")))
    if not judged:
        raise WindowError(f"no row judged at {corner}")
    return judged


@dataclass
class Run:
    top: str
    end: str
    corner: str
    dbm: float
    step: str = "20p"

    @property
    def bench(self):
        window = WINDOW[self.top]
        return window.top_bench if self.end in ("high", "reference_top") else window.bench

    @property
    def folder(self):
        suffix = "" if self.step == "20p" else f"_{self.step}s"
        return ROOT / "build" / "tone_window" / self.top / f"{self.end}_{self.corner}_{self.dbm:+.1f}dBm{suffix}"

    def at(self):
        """signoff's --at settings; the references run their decks' own tones."""
        window = WINDOW[self.top]
        settings = []
        if not self.end.startswith("reference"):
            tone = emf(self.dbm, window.source_ohm)
            settings.append(f"tone_emf={tone * 1e3:.3f}m")
            if self.bench == window.top_bench and window.cm_share:
                settings.append(f"cm_emf={window.cm_share * tone * 1e3:.3f}m")
        if self.step != "20p":
            settings.append(f"time_step={self.step}")
        return settings

    def command(self, config):
        command = ["signoff", "sim", str(config.relative_to(ROOT)), self.bench, "--corner", self.corner,
                   "--samples", "0", "-j", "1", "--out", str(self.folder.relative_to(ROOT))]
        for setting in self.at():
            command += ["--at", setting]
        return command


def read_run(run, text):
    """Figures and row lines of a finished run, after checking the tone that its deck ran."""
    figures, rows = crossings.figures_from_log(text)
    decks = sorted((run.folder / "spec" / run.bench).glob("*/run.sp"))
    if len(decks) != 1:
        raise WindowError(f"{run.folder}: {len(decks)} decks of {run.bench}")
    deck = decks[0].read_text()
    window = WINDOW[run.top]
    tone = param_in_deck(deck, "tone_emf")
    wanted = emf(run.dbm, window.source_ohm)
    if abs(20 * math.log10(tone / wanted)) > 0.01:
        raise WindowError(f"{decks[0]}: tone_emf {tone * 1e3:.3f} mV, but {run.dbm:+.1f} dBm is {wanted * 1e3:.3f} mV")
    if run.bench == window.top_bench and window.cm_share:
        common = param_in_deck(deck, "cm_emf")
        if abs(common / (window.cm_share * tone) - 1) > 1e-3:
            raise WindowError(f"{decks[0]}: cm_emf {common * 1e3:.3f} mV for a tone of {tone * 1e3:.3f} mV")
    missing = [name for name in ("code", "centre_err_pct", "offset_margin_mv", "held_max_v") if name not in figures]
    if missing:
        raise WindowError(f"{run.folder}: {', '.join(missing)} missing")
    return {name: float(value) for name, value in figures.items()}, rows


def simulate(run, config):
    run.folder.parent.mkdir(parents=True, exist_ok=True)
    timing = run.folder.parent / f"{run.folder.name}.time"
    command = ["/usr/bin/time", "-f", "%U %S %e", "-o", str(timing)] + run.command(config)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    text = result.stdout + result.stderr
    (run.folder.parent / f"{run.folder.name}.log").write_text(text)
    outcome = {"cpu_s": 0.0, "wall_s": 0.0, "command": " ".join(run.command(config))}
    try:
        user, system, wall = (float(value) for value in timing.read_text().split()[-3:])
        outcome.update(cpu_s=user + system, wall_s=wall)
    except (OSError, ValueError):
        outcome["error"] = f"no CPU time in {timing}"
        return outcome
    try:
        if result.returncode and "row " not in text:
            raise WindowError(f"signoff exited with {result.returncode}: {(text.strip().splitlines() or ['no output'])[-1]}")
        outcome["figures"], outcome["rows"] = read_run(run, text)
    except WindowError as error:
        outcome["error"] = str(error)
    return outcome


def stage_limits(corner):
    try:
        return stage_ranges.run(corner, ROOT / "build" / "tone_window" / "stages" / corner)
    except stage_ranges.RangeError as error:
        return {"error": str(error)}


def ceilings(stages, chain):
    """Each stage's ceiling for a chain's held levels, and the compression point less its room."""
    return {
        "level amplifier": stages[f"level_{chain}_ceiling_v"],
        "holds": stages["hold_ceiling_v"],
        "preamplifier's input range": stages["pre_range_v"],
        "preamplifier's compression point less its room": stages["pre_compression_v"] - COMPRESSION_ROOM_V,
    }


def lowest_ceiling(limits):
    """The stage whose ceiling is lowest, and that ceiling."""
    if not limits:
        raise WindowError("no stage ceilings")
    name = min(limits, key=lambda stage: (limits[stage], stage))
    return name, limits[name]


def reference_of(run):
    """The -25 dBm run that a run's code is compared with, on the top end's drive for the top end."""
    window = WINDOW[run.top]
    end = "reference_top" if run.end == "high" and window.top_bench != window.bench else "reference"
    return Run(run.top, end, run.corner, REFERENCE_DBM)


def judge(run, outcome, reference, stages, bound, stretch, margin_min):
    """Reasons that a run fails its end, none if it holds."""
    if "error" in outcome:
        return [outcome["error"]]
    try:
        judged = judged_rows(outcome["rows"], run.corner, bound, stretch)
    except WindowError as error:
        return [str(error)]
    reasons = [f"row {name} missed" for name, met in judged if not met]
    figures = outcome["figures"]
    if run.end in ("high", "reference_top"):
        # The top end's -25 dBm run is judged as the top end, so that it shows whether the
        # specification's tone itself keeps the room, but its code is its own.
        window = WINDOW[run.top]
        if run.end == "high" and (reference is None or "error" in reference):
            reasons.append("no -25 dBm run to compare the code with")
        elif run.end == "high" and figures["code"] != reference["figures"]["code"]:
            reasons.append(f"code {figures['code']:.0f}, not the -25 dBm code {reference['figures']['code']:.0f}")
        if "error" in stages:
            reasons.append(f"stage ranges: {stages['error']}")
        else:
            stage, ceiling = lowest_ceiling(ceilings(stages, window.chain))
            if figures["held_max_v"] >= ceiling:
                reasons.append(f"held {figures['held_max_v']:.3f} V, at or over the {stage} ({ceiling:.3f} V)")
        if not math.isfinite(window.sigma_mv):
            reasons.append("no sigma at the top end's held level")
        elif figures["offset_margin_mv"] < SIGMAS * window.sigma_mv:
            reasons.append(f"margin under {SIGMAS} sigma ({SIGMAS * window.sigma_mv:.2f} mV)")
    elif figures["offset_margin_mv"] < margin_min:
        reasons.append(f"margin under {margin_min} mV")
    return reasons


def margin_floor(run, margin_min):
    window = WINDOW[run.top]
    if run.end in ("high", "reference_top") and math.isfinite(window.sigma_mv):
        return max(margin_min, SIGMAS * window.sigma_mv)
    return margin_min


def plan(tops, ends, corner_names):
    runs = []
    for top in tops:
        window = WINDOW[top]
        levels = {"reference": REFERENCE_DBM, "reference_top": REFERENCE_DBM, "low": window.low_dbm,
                  "high": window.high_dbm}
        references = ["reference"] + (["reference_top"] if "high" in ends and window.top_bench != window.bench else [])
        for end in references + ends:
            runs += [Run(top, end, corner, levels[end]) for corner in corner_names]
    # the variant's longer runs first, so that the short ones fill in around them
    runs.sort(key=lambda run: run.top != "cal_diff")
    return runs


def described(run):
    return f"{run.top} {run.end} {run.corner} {run.dbm:+.1f} dBm{'' if run.step == '20p' else ' at ' + run.step}"


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    changed = subprocess.run(["git", "status", "--porcelain", "--", "circuits", "benches", "signoff", "logic"],
                             cwd=ROOT, capture_output=True, text=True).stdout.split("\n")
    changed = [line[3:] for line in changed if line.strip()]
    return head or "unknown", changed


def summary(runs, outcomes, failures, stages, ends, margin_min, cpu_s, wall_s):
    """The summary in markdown: every run, the stages' ceilings and each end's verdict."""
    head, changed = commit()
    bound, stretch = row_corners()
    lines = ["# The calibration tone's window", "",
             f"Made by `make tone-window` on commit {head}"
             + (f", with local changes in {', '.join(changed)}." if changed else ", with no local changes.")
             + f" {len(runs)} signoff runs and {len(stages)} stage sweeps took {cpu_s / 60:.1f} CPU-minutes"
             f" (user plus system) and {wall_s / 60:.1f} minutes of wall time. The commands are in runs.txt.", ""]

    lines += ["| top | end | tone | corner | found code | code at -25 dBm | centre error | margin | bound | held_max_v | rows | CPU | verdict |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for run in runs:
        outcome = outcomes[described(run)]
        reference = outcomes.get(described(reference_of(run)), {})
        reasons = failures[described(run)]
        figures = outcome.get("figures")
        ref_code = f"{reference['figures']['code']:.0f}" if "figures" in reference else ""
        step = "" if run.step == "20p" else f", {run.step} step"
        if figures:
            judged = judged_rows(outcome["rows"], run.corner, bound, stretch)
            cells = [f"{figures['code']:.0f}", ref_code, f"{figures['centre_err_pct']:.2f}%",
                     f"{figures['offset_margin_mv']:.2f} mV", f"{margin_floor(run, margin_min):.2f} mV",
                     f"{figures['held_max_v']:.3f} V", f"{sum(met for _, met in judged)} of {len(judged)} met"]
        else:
            cells = ["", ref_code, "", "", "", "", ""]
        verdict = "holds" if not reasons else "fails: " + "; ".join(reasons)
        lines.append(f"| {run.top} | {run.end}{step} | {run.dbm:+.1f} dBm | {run.corner} | " + " | ".join(cells)
                     + f" | {outcome['cpu_s'] / 60:.1f} min | {verdict} |")

    lines += ["", "Ceilings for the held levels, from benches/stage_ranges.py (each stage swept alone):", "",
              "| corner | level_amp | level_amp_diff | holds | preamplifier range | preamplifier 1 dB compression |",
              "|---|---|---|---|---|---|"]
    for corner, found in stages.items():
        if "error" in found:
            lines.append(f"| {corner} | {found['error']} | | | | |")
            continue
        lines.append(f"| {corner} | {found['level_se_ceiling_v']:.3f} V | {found['level_diff_ceiling_v']:.3f} V | "
                     f"{found['hold_ceiling_v']:.3f} V | {found['pre_range_v']:.3f} V | {found['pre_compression_v']:.3f} V |")

    lines += ["", f"A top-end held level must stay {COMPRESSION_ROOM_V * 1e3:.0f} mV under the compression point. "
              f"A margin within {CHECK_WITHIN_MV:.0f} mV of its bound is run again at a {FINE_STEP} step, and that "
              "run is the one judged.", ""]
    for top, window in WINDOW.items():
        if not any(key[0] == top for key in ends):
            continue
        share = (f", and the top end has a common-mode carrier of {window.cm_share:.2f} of the differential EMF"
                 if window.cm_share else "")
        lines.append(f"- {top}: the threshold's sigma is {window.sigma_mv:.2f} mV at {window.sigma_level_v:.3f} V held, "
                     f"over 20 seeds at tt ({window.sigma_run}){share}.")
        for end in ("low", "high"):
            if (top, end) in ends:
                level = window.low_dbm if end == "low" else window.high_dbm
                lines.append(f"- {top}, {end} end at {level:+.1f} dBm: "
                             f"{'holds at every corner run' if ends[(top, end)] else 'FAILS'}.")
    return "\n".join(lines) + "\n"


def top_end_sigma(runs, outcomes):
    """Tops whose top end holds higher than the level that their sigma was measured at."""
    stale = []
    for top, window in WINDOW.items():
        held = [outcomes[described(run)]["figures"]["held_max_v"] for run in runs
                if run.top == top and run.end == "high" and "figures" in outcomes[described(run)]]
        if held and not max(held) <= window.sigma_level_v + SIGMA_LEVEL_SLACK_V:
            stale.append((top, max(held)))
    return stale


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--tops", nargs="*", default=list(WINDOW), choices=list(WINDOW))
    parser.add_argument("--ends", nargs="*", default=["low", "high"], choices=["low", "high"])
    parser.add_argument("--corners", nargs="*", default=list(corners.CORNERS) + list(corners.CROSSINGS))
    args = parser.parse_args()
    try:
        for corner in args.corners:
            corners.lookup(corner)
        bound, stretch = row_corners()
        margin_min = margin_bound()
    except (KeyError, WindowError) as error:
        sys.exit(f"tone_window: {error}")

    folder = ROOT / "build" / "tone_window"
    folder.mkdir(parents=True, exist_ok=True)
    config = crossings.write_config(folder, include=INCLUDE, name=None, file="tone_window.toml")
    config.write_text(config.read_text() + "\n" + top_bench_rows())
    start = time.time()

    runs = plan(args.tops, args.ends, args.corners)

    def near_bound(run, outcome):
        figures = outcome.get("figures")
        return figures is not None and figures["offset_margin_mv"] < margin_floor(run, margin_min) + CHECK_WITHIN_MV

    # R38: a margin close to its bound is checked once at the finer step, started as soon as it is read
    outcomes, checks = {}, []
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        sweeps = {corner: pool.submit(stage_limits, corner) for corner in args.corners}
        pending = {pool.submit(simulate, run, config): run for run in runs}
        while pending:
            done, _ = wait(pending, return_when=FIRST_COMPLETED)
            for future in done:
                run = pending.pop(future)
                outcomes[described(run)] = future.result()
                if run.step != FINE_STEP and near_bound(run, outcomes[described(run)]):
                    check = Run(run.top, run.end, run.corner, run.dbm, FINE_STEP)
                    checks.append(check)
                    pending[pool.submit(simulate, check, config)] = check
        stages = {corner: future.result() for corner, future in sweeps.items()}

    failures, ends = {}, {}
    checked = {(run.top, run.end, run.corner) for run in checks}
    for run in runs + checks:
        reference = outcomes.get(described(reference_of(run)))
        reasons = judge(run, outcomes[described(run)], reference, stages[run.corner], bound, stretch, margin_min)
        failures[described(run)] = reasons
        superseded = run.step != FINE_STEP and (run.top, run.end, run.corner) in checked
        if not run.end.startswith("reference") and not superseded:
            ends[(run.top, run.end)] = ends.get((run.top, run.end), True) and not reasons
    for top, held in top_end_sigma(runs, outcomes):
        ends[(top, "high")] = False
        print(f"tone_window: {top}'s top end holds {held:.3f} V, above the {WINDOW[top].sigma_level_v:.3f} V "
              "that its sigma was measured at", file=sys.stderr)

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    text = summary(runs + checks, outcomes, failures, stages, ends, margin_min, cpu.ru_utime + cpu.ru_stime,
                   time.time() - start)
    (folder / "summary.md").write_text(text)
    (folder / "runs.txt").write_text("\n".join(outcomes[described(run)]["command"] for run in runs + checks) + "\n")
    print(text, end="")
    return 0 if all(ends.values()) else 1


if __name__ == "__main__":
    sys.exit(main())
