"""Each block's shortest bench at the crossings of the specification's ranges, outside CI.

The corners are added to a generated configuration that includes ours, so signoff runs the rf and
cal benches there as at any other corner. The samplers bench runs by make's own corner header.
"""

import argparse
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from benches import corners

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/rfid_lna.toml"

# bench: the blocks whose shortest bench it is
BENCHES = {
    "rf": "lna_core, tank_bank",
    "samplers": "track_hold, strongarm",
    "cal": "peak_det, code_mux, cal_search",
}

SAMPLER_FIGURES = ["threshold_mv", "tone_ld_mv", "vdet_nosig_mv", "vdet_150_mv", "pedestal_mv",
                   "reset_err_mv", "decide_ns", "droop_mv", "cmp_noise_uv"]


def write_config(folder, include=CONFIG, name="rfid_lna_crossings", file="crossings.toml"):
    """A configuration that includes ours (or another that does) and adds the crossings as corners.

    Without a name it keeps that of the included file, which signoff asks of a file that sets one.
    """
    lines = [f'include = "{include}"'] + ([f'name = "{name}"'] if name else []) + [""]
    for corner, (process, vdd, temp, rc) in corners.CROSSINGS.items():
        lines += ["[[corner]]", f'name = "{corner}"', f'process = "{process}"', f"vdd = {vdd}",
                  f"temp = {temp}", f'res = "{rc}"', f'cap = "{rc}"', ""]
    path = folder / file
    path.write_text("\n".join(lines))
    return path


def unjudged_rows():
    """Rows that a crossing does not judge: stretch rows, and rows bound to named corners."""
    names = set()
    for path in (ROOT / CONFIG, corners.LIMITS):
        with open(path, "rb") as handle:
            names |= {spec["name"] for spec in tomllib.load(handle).get("spec", [])
                      if spec.get("stretch") or spec.get("corners")}
    return names


def figures_from_log(text):
    """name = value pairs from a bench's first output line and its rows."""
    figures, rows = {}, []
    for line in text.splitlines():
        if line.startswith("row "):
            rows.append(line[4:])
    first = text.splitlines()[0] if text.strip() else ""
    if ": " in first:
        for item in first.split(": ", 1)[1].split(", "):
            if "=" in item:
                name, value = item.split("=", 1)
                figures[name.strip()] = value.strip()
    return figures, rows


def run_signoff(config, bench, corner, folder):
    out = folder / f"{bench}_{corner}"
    command = ["signoff", "sim", str(config.relative_to(ROOT)), bench, "--corner", corner, "-j", "1",
               "--out", str(out.relative_to(ROOT))]
    if bench == "cal":
        command += ["--samples", "0"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    text = result.stdout + result.stderr
    (folder / f"{bench}_{corner}.log").write_text(text)
    figures, rows = figures_from_log(text)
    unjudged = unjudged_rows()
    judged = [row for row in rows if row.split(",", 1)[0] not in unjudged]
    failed = result.returncode != 0 or not figures or any("not measured" in row or "missed" in row for row in judged)
    return figures, rows, failed, text


def run_samplers(corner, folder):
    out = folder / f"samplers_{corner}"
    result = subprocess.run([sys.executable, "-m", "benches.samplers_run", "--corner", corner, "--out", str(out)],
                            cwd=ROOT, capture_output=True, text=True)
    text = result.stdout + result.stderr
    (folder / f"samplers_{corner}.log").write_text(text)
    figures = {}
    for line in result.stdout.splitlines()[1:]:
        parts = line.split()
        if len(parts) >= 2 and parts[0] in SAMPLER_FIGURES:
            figures[parts[0]] = parts[1]
    return figures, [], result.returncode != 0 or "threshold_mv" not in figures, text


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--only", nargs="*", default=list(BENCHES), choices=list(BENCHES))
    args = parser.parse_args()

    folder = ROOT / "build" / "crossings"
    folder.mkdir(parents=True, exist_ok=True)
    config = write_config(folder)

    jobs = []
    for corner in corners.CROSSINGS:
        for bench in args.only:
            jobs.append((bench, corner))
    # the long cal runs first, so that the short ones fill in around them
    jobs.sort(key=lambda job: job[0] != "cal")

    def run(job):
        bench, corner = job
        if bench == "samplers":
            return job, run_samplers(corner, folder)
        return job, run_signoff(config, bench, corner, folder)

    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = dict(pool.map(run, jobs))

    unjudged = unjudged_rows()
    lines = ["# Crossings", "",
             "Each block's shortest bench, once, with lna_core and tank_bank extracted as in signoff/rfid_lna.toml. Made by `make crossings`.",
             f"Stretch rows and rows bound to named corners ({', '.join(sorted(unjudged))}) are printed but not judged here.", "",
             "| crossing | process | vdd | temp | res, cap |", "|---|---|---|---|---|"]
    for corner, (process, vdd, temp, rc) in corners.CROSSINGS.items():
        lines.append(f"| {corner} | {process} | {vdd} V | {temp} C | {rc} |")
    bad = 0
    for bench in args.only:
        lines += ["", f"## {bench} ({BENCHES[bench]})", "", "| crossing | result | rows | figures |",
                  "|---|---|---|---|"]
        for corner in corners.CROSSINGS:
            figures, rows, failed, text = results[(bench, corner)]
            bad += failed
            shown = ", ".join(f"{name} {value}" for name, value in figures.items())
            if not shown:
                shown = (text.strip().splitlines() or ["no output"])[-1]
            met = [row for row in rows if ", met" in row]
            other = [row for row in rows if ", met" not in row and row.split(",", 1)[0] not in unjudged]
            summary = "; ".join([f"{len(met)} met"] + [row.split(" at ")[0] for row in other]) if rows else ""
            lines.append(f"| {corner} | {'FAIL' if failed else 'pass'} | {summary} | {shown} |")
    lines += ["", f"{bad} of {len(jobs)} runs failed or missed a row." if bad else f"All {len(jobs)} runs passed."]

    summary = folder / "summary.md"
    summary.write_text("\n".join(lines) + "\n")
    print(summary.read_text(), end="")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
