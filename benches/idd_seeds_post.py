"""Threshold and drain current of M1 and M3 in each half of rfid_lna_diff, from the idd_seeds deck's device listing."""

import os
import sys
from pathlib import Path

from benches import printed

HALVES = ("p", "n")
CORE = "lna_core_half"
NFET = "sky130_fd_pr__nfet_01v8"

# ngspice's show cuts every device name to this many characters
SHOWN_NAME = 21


class ListingError(Exception):
    """A run whose log or netlist does not give the devices' figures."""


def netlist_lines(text):
    """Netlist lines with continuations joined and comments dropped."""
    lines = []
    for raw_line in text.splitlines():
        line = raw_line.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def core_devices(netlist):
    """Instance names of M3, the diode (or series stack) on vbn, and of M1, the input device from g1 to ls.

    Every nfet of the half core whose gate is vbn belongs to M3, and its chain must run from vbn to vss.
    """
    inside = False
    mirror, inputs = [], []
    ends = set()
    for line in netlist_lines(netlist):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1] == CORE
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside or not keyword.startswith("x") or len(words) < 6 or words[5] != NFET:
            continue
        drain, gate, source = words[1:4]
        if gate == "vbn":
            mirror.append(words[0].lower())
            ends |= {drain, source} & {"vbn", "vss"}
        if gate == "g1" and "ls" in (drain, source):
            inputs.append(words[0].lower())
    if not mirror or ends != {"vbn", "vss"}:
        raise ListingError(f"{CORE} holds no chain of nfets with gates on vbn from vbn to vss, which is m3")
    if len(inputs) != 1:
        raise ListingError(f"{CORE} holds {len(inputs)} devices that could be m1: {inputs}")
    return {"m3": mirror, "m1": inputs}


def listing(log):
    """Every device's figures from show's blocks, as pairs of the name as show prints it and its figures."""
    devices = []
    block = []
    for line in log.splitlines():
        words = line.split()
        if not words:
            block = []
            continue
        if words[0] == "device":
            block = [(name, {}) for name in words[1:]]
            devices += block
            continue
        if block and words[0] != "model" and len(words) == len(block) + 1:
            for (_, values), value in zip(block, words[1:]):
                try:
                    values[words[0]] = float(value)
                except ValueError:
                    pass
    return devices


def device(devices, instance, half):
    """The figures of one instance of the half core, from its name as show cuts it."""
    path = f"m.xdut.xcore_{half}.{instance}."
    if len(path) > SHOWN_NAME:
        raise ListingError(f"{path} is longer than the {SHOWN_NAME} characters that show prints")
    matches = [values for name, values in devices if name.startswith(path)]
    if len(matches) != 1:
        raise ListingError(f"show lists {len(matches)} devices named {path}*")
    return matches[0]


def measure(folder):
    log = (folder / "run.log").read_text()
    if "Transient op" in log:
        raise ListingError("the operating point failed and ngspice took a transient one")
    found = printed.figures(log)
    for name in ("idd_ma", "vbn_v"):
        if name not in found:
            raise ListingError(f"the run printed no {name}")

    names = core_devices((folder / "cells.spice").read_text())
    devices = listing(log)
    result = {}
    for half in HALVES:
        for role, instances in names.items():
            # a stack's threshold is the mean of its devices', and its current is each one's
            chain = [device(devices, instance, half) for instance in instances]
            for key in ("vth", "id"):
                if any(key not in values for values in chain):
                    raise ListingError(f"show gives no {key} for {role} of half {half}")
            result[f"{role}_vth_{half}_v"] = sum(values["vth"] for values in chain) / len(chain)
            result[f"{role}_id_{half}_ma"] = chain[0]["id"] * 1e3
    return result


def main(folder):
    for name, value in measure(folder).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(Path(os.environ.get("SIGNOFF_DIR", ".")))
    except (ListingError, OSError) as error:
        sys.exit(f"idd_seeds_post: {error}")
