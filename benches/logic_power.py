"""Supply current of the routed search from OpenROAD's report_power, during the search and after done."""

import argparse
import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
ODB = ROOT / "build/flow/results/sky130hd/cal_search/base/6_final.odb"
SCRIPT = ROOT / "logic/flow/power.tcl"
SDC = ROOT / "logic/flow/cal_search.sdc"
PERIOD_NS = 10.0

# corner: Liberty of the kit, extraction rules; slow and fast are the flow's own timing corners
CORNERS = {
    "slow": ("sky130_fd_sc_hd__ss_100C_1v60.lib", "max"),
    "typical": ("sky130_fd_sc_hd__tt_025C_1v80.lib", "nom"),
    "fast": ("sky130_fd_sc_hd__ff_n40C_1v95.lib", "min"),
}

# Transitions per clock cycle of each register's output in the Search state, where the code steps
# every 8 clocks, bit by bit. count[0] toggles every clock and each higher bit half as often, code
# and best follow count[6:3], ptr turns at most once a code, and det_rst, strobe, track_window and
# track_close pulse once a code. The rest hold through the search.
SEARCH_ACTIVITY = {
    "count": [1.0, 0.5, 0.25, 0.125, 0.0625, 0.03125, 0.015625],
    "code": [0.125, 0.0625, 0.03125, 0.015625],
    "best": [0.125, 0.0625, 0.03125, 0.015625],
    "ptr": [0.125],
    "det_rst": [0.25],
    "strobe": [0.25],
    "track_window": [0.25],
    "track_close": [0.25],
    "reset_sync": [0.0, 0.0],
    "en_sync": [0.0, 0.0],
    "bypass_sync": [0.0, 0.0],
    "state": [0.0, 0.0, 0.0, 0.0],
    "done": [0.0],
    "fast_hold": [0.0],
    "det_en": [0.0],
    "track_both": [0.0],
}

# cmp changes at most once a code; en, rst_n and cal_bypass are static
CMP_ACTIVITY = 0.125

STATES = {
    "search": "the register outputs below, cmp at {cmp} a clock, every other input static,"
              " and the logic between them propagated by OpenROAD",
    "done": "clock running, every data net static (set_power_activity -global -activity 0),"
            " while the clock tree and every flop's clock pin toggle twice a clock",
}

# report_power's groups, by the names of the table
GROUPS = {"total": "Total", "clock tree": "Clock", "flops": "Sequential", "logic": "Combinational"}


class PowerError(Exception):
    """A corner whose report is missing or unreadable."""


def activity_tcl():
    lines = ["set search_activity {"]
    lines += [f"  {name} {{{' '.join(f'{value:g}' for value in values)}}}" for name, values in SEARCH_ACTIVITY.items()]
    lines += ["}", f"set cmp_activity {CMP_ACTIVITY:g}", ""]
    return "\n".join(lines)


def liberty_voltage(path):
    with open(path) as handle:
        head = handle.read(20000)
    match = re.search(r"nom_voltage\s*:\s*([0-9.]+)", head)
    if not match:
        raise PowerError(f"{path} gives no nom_voltage")
    return float(match.group(1))


def groups(report):
    """Total power of the whole search and of its clock tree and flops, in watts, from report_power's JSON."""
    data = json.loads(report.read_text())
    try:
        return {name: float(data[group]["total"]) for name, group in GROUPS.items()}
    except (KeyError, TypeError) as error:
        raise PowerError(f"{report} holds no total for {error}") from None


def run_corner(name, liberty, rcx, odb, out):
    folder = out / name
    folder.mkdir(parents=True, exist_ok=True)
    activity = folder / "activity.tcl"
    activity.write_text(activity_tcl())
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A"
    lib = kit / "libs.ref/sky130_fd_sc_hd/lib" / liberty
    environment = dict(os.environ, CORNER_LIB=str(lib), FINAL_ODB=str(odb), SDC_FILE=str(SDC),
                       CORNER_RCX=str(kit / f"libs.tech/openlane/rules.openrcx.sky130A.{rcx}.calibre"),
                       ACTIVITY_TCL=str(activity), OUT_DIR=str(folder))
    log = folder / "power.log"
    with open(log, "w") as handle:
        status = subprocess.run(["openroad", "-exit", "-no_init", "-threads", "1", str(SCRIPT)], env=environment,
                                stdout=handle, stderr=subprocess.STDOUT).returncode
    if status:
        raise PowerError(f"openroad exited with {status} at the {name} corner; see {log}")
    volts = liberty_voltage(lib)
    return volts, {state: groups(folder / f"{state}.json") for state in STATES}


def summary(results):
    lines = ["| corner | Liberty | supply (V) | state | current (mA) | total (uW) | clock tree (uW) | flops (uW) | logic (uW) |",
             "|---|---|---:|---|---:|---:|---:|---:|---:|"]
    for name, (liberty, volts, powers) in results.items():
        for state, power in powers.items():
            parts = " | ".join(f"{power[group] * 1e6:.1f}" for group in GROUPS)
            lines.append(f"| {name} | {liberty} | {volts:.2f} | {state} | {power['total'] / volts * 1e3:.4f} | {parts} |")
    lines += ["", "The current is the total power over the Liberty's own supply, so only the typical corner is at 1.8 V.",
              f"Activities are transitions per {PERIOD_NS:g} ns clock cycle.", ""]
    lines += [f"- {state}: {text.format(cmp=f'{CMP_ACTIVITY:g}')}" for state, text in STATES.items()]
    lines += ["", "| register | activity of each bit, lowest first |", "|---|---|"]
    lines += [f"| {name} | {', '.join(f'{value:g}' for value in values)} |" for name, values in SEARCH_ACTIVITY.items()]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--odb", type=Path, default=ODB, help="routed database of the flow")
    parser.add_argument("--out", type=Path, default=ROOT / "build/logic_power")
    args = parser.parse_args()
    if not args.odb.is_file():
        sys.exit(f"logic_power: {args.odb} is missing; make flow writes it")
    results = {}
    try:
        for name, (liberty, rcx) in CORNERS.items():
            volts, powers = run_corner(name, liberty, rcx, args.odb.resolve(), args.out.resolve())
            results[name] = (liberty.removeprefix("sky130_fd_sc_hd__").removesuffix(".lib"), volts, powers)
    except (PowerError, OSError, KeyError, ValueError) as error:
        sys.exit(f"logic_power: {error}")
    text = summary(results)
    (args.out / "summary.md").write_text(text)
    print(text, end="")


if __name__ == "__main__":
    main()
