"""Merge the fingers of each extracted transistor into one device with nf.

Magic writes every finger as a device of its own. Fingers that share all four nets, the model,
the length and the finger width become one device with their total width, nf and the sum of
their diffusion areas and perimeters, so the simulator evaluates one device and draws one
mismatch sample for the whole area. Devices with every terminal on one net (the drawn dummies)
are dropped, as LVS drops them. Wiring capacitors and the other devices pass through as they are.
"""

import argparse
import re
import sys
from pathlib import Path

TRANSISTOR = re.compile(r"sky130_fd_pr__[np]fet_\w+$")
GEOMETRY = ("w", "l", "ad", "as", "pd", "ps")


class ExtractionError(Exception):
    pass


def parse_device(line):
    """Instance name, nets, model and parameters of one X line."""
    words = line.split()
    params = {}
    nets = []
    for word in words[1:]:
        if "=" in word:
            key, value = word.split("=", 1)
            params[key.lower()] = value
        else:
            nets.append(word)
    return words[0], nets[:-1], nets[-1], params


def finger(line):
    """A transistor finger as a dict, or None for any other line."""
    if not line[:1] in "xX":
        return None
    name, nets, model, params = parse_device(line)
    if not TRANSISTOR.match(model):
        return None
    if len(nets) != 4:
        raise ExtractionError(f"{name}: {len(nets)} nets on a transistor")
    missing = [key for key in GEOMETRY if key not in params]
    if missing:
        raise ExtractionError(f"{name}: no {', '.join(missing)}")
    if "nf" in params and float(params["nf"]) != 1:
        raise ExtractionError(f"{name}: already has nf={params['nf']}")
    if "m" in params or "mult" in params:
        raise ExtractionError(f"{name}: a multiplier would share one mismatch draw")
    values = {key: float(params[key]) for key in GEOMETRY}
    return {"name": name, "d": nets[0], "g": nets[1], "s": nets[2], "b": nets[3], "model": model, **values}


def on_one_net(nets):
    return len(nets) > 1 and len(set(nets)) == 1


def shorted_device(line):
    """True for an X line whose nets are all one net."""
    if not line[:1] in "xX":
        return False
    _, nets, _, _ = parse_device(line)
    return on_one_net(nets)


def merge(fingers):
    """Group fingers by nets, model, length and width, with drain and source either way round."""
    groups = {}
    order = []
    for item in fingers:
        ends = tuple(sorted((item["d"], item["s"])))
        key = (item["model"], item["g"], item["b"], ends, round(item["l"], 4), round(item["w"], 4))
        if key not in groups:
            groups[key] = {**item, "nf": 0, "w": 0.0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
            order.append(key)
        device = groups[key]
        flipped = item["d"] != device["d"]
        device["nf"] += 1
        device["w"] += item["w"]
        device["ad"] += item["as"] if flipped else item["ad"]
        device["as"] += item["ad"] if flipped else item["as"]
        device["pd"] += item["ps"] if flipped else item["pd"]
        device["ps"] += item["pd"] if flipped else item["ps"]
    return [groups[key] for key in order]


def device_line(device):
    return (f"{device['name']} {device['d']} {device['g']} {device['s']} {device['b']} {device['model']}"
            f" l={device['l']:.6g} w={device['w']:.6g} nf={device['nf']}"
            f" ad={device['ad']:.6g} as={device['as']:.6g} pd={device['pd']:.6g} ps={device['ps']:.6g}")


def rewrite(text, source):
    lines = text.splitlines()
    if any(line.startswith("+") for line in lines):
        raise ExtractionError("continuation lines are not expected in Magic's flat netlist")
    if sum(line.lower().startswith(".subckt") for line in lines) != 1:
        raise ExtractionError("expected exactly one .subckt")

    ends = None
    kept, fingers, shorted = [], [], 0
    for line in lines:
        item = finger(line)
        if item:
            fingers.append(item)
        elif shorted_device(line):
            shorted += 1
        elif line.lower().startswith(".ends"):
            ends = line
        else:
            kept.append(line)
    if not fingers:
        raise ExtractionError("no transistors")
    if ends is None:
        raise ExtractionError("no .ends")

    live, dummies = [], []
    for item in fingers:
        (dummies if on_one_net([item[net] for net in "dgsb"]) else live).append(item)
    devices = merge(live)
    dropped = shorted + len(merge(dummies))
    header = [f"* {source.name} with each transistor's fingers merged by layout/merge_fingers.py "
              f"({len(fingers)} fingers into {len(devices)} devices, {dropped} shorted dummies dropped)"]
    return "\n".join(header + kept + [device_line(device) for device in devices] + [ends]) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist", type=Path, help="flat netlist from signoff extract")
    parser.add_argument("-o", "--out", type=Path, required=True)
    args = parser.parse_args()
    try:
        text = rewrite(args.netlist.read_text(), args.netlist)
    except (OSError, ExtractionError) as error:
        sys.exit(f"merge_fingers: {args.netlist}: {error}")
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(text)


if __name__ == "__main__":
    main()
