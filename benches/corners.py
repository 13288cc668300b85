"""Corners for the runs that make starts itself, and the kit header for each."""

import argparse
import os
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "rfid_lna.limits.toml"


def locked_corners():
    """name: process, supply, temperature, res and cap, from the locked limits."""
    with open(LIMITS, "rb") as handle:
        table = tomllib.load(handle)
    return {corner["name"]: (corner["process"], corner["vdd"], corner["temp"], corner.get("res", "typical"))
            for corner in table["corner"]}


CORNERS = locked_corners()

# Crossings that the specification's ranges allow, beyond the five corners of the sign-off.
CROSSINGS = {
    "ss_cold_rc_low": ("ss", 1.7, -40, "low"),
    "ff_hot_low_vdd": ("ff", 1.7, 85, "low"),
    "ff_hot_low_vdd_rc_high": ("ff", 1.7, 85, "high"),
    "ss_hot_rc_low": ("ss", 1.7, 85, "low"),
}

MODEL_FILES = [
    "models_global.spice",
    "models_fet.spice",
    "models_bjt.spice",
    "models_diodes.spice",
    "models_resistors.spice",
    "models_capacitors.spice",
]


def lookup(name):
    if name in CORNERS:
        return CORNERS[name]
    if name in CROSSINGS:
        return CROSSINGS[name]
    raise KeyError(f"unknown corner {name}")


def header(name, seed=None, kit=None):
    """ngspice lines that load the kit at a corner, as the combined library's sections do.

    The library's own sections carry typical res and cap with ss and ff, so the passive corner is
    put together here from the same parameter and rescap files.
    """
    process, vdd, temp, rc = lookup(name)
    kit = kit or os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined")
    parameters = "nom" if rc == "typical" else rc
    lines = [
        f"* {name}: {process}, {vdd} V, {temp} C, res and cap {rc}",
        f".param MC_MM_SWITCH={0 if seed is None else 1}",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        f".include {kit}/continuous/parameters_fet_{process}.spice",
        f".include {kit}/continuous/parameters_res_{parameters}.spice",
        f".include {kit}/continuous/parameters_cap_{parameters}.spice",
    ]
    lines += [f".include {kit}/continuous/{model}" for model in MODEL_FILES]
    lines += [
        f".include {kit}/corners/{process}.spice",
        f".include {kit}/corners/{process}/specialized_cells.spice",
        f".include {kit}/rescap/res_{rc}__cap_{rc}.spice",
        f".include {kit}/rescap/res_{rc}__cap_{rc}__lin.spice",
        f".temp {temp}",
        f".param vdd={vdd}",
    ]
    if seed is not None:
        lines.append(f".option seed={seed}")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("corner")
    parser.add_argument("--seed", type=int)
    args = parser.parse_args()
    try:
        sys.stdout.write(header(args.corner, args.seed))
    except KeyError as error:
        sys.exit(f"corners: {error}")


if __name__ == "__main__":
    main()
