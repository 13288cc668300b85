#!/usr/bin/env python3
"""Check the samplers and comparator noise logs and print their figures."""
import argparse
import math
import re
import sys

SAMPLER_FIGURES = [
    ("threshold_mv", "decision threshold, vhold_b - vhold_a", "mV"),
    ("tone_ld_mv", "tone amplitude at ld", "mV"),
    ("vdet_nosig_mv", "vdet with no tone", "mV"),
    ("vdet_150_mv", "vdet with the tone", "mV"),
    ("pedestal_mv", "pedestal of side a", "mV"),
    ("reset_ns", "detector reset to 10%", "ns"),
    ("reset_err_mv", "reset level error", "mV"),
    ("decide_ns", "strobe to decision", "ns"),
    ("kick_hold_mv", "kick of the strobe on side a", "mV"),
    ("kick_pre_mv", "kick of the strobe on the preamplifier output", "mV"),
    ("hold_cm_mv", "side a at the strobe", "mV"),
    ("pre_cm_mv", "preamplifier output common mode at the strobe", "mV"),
    ("idet_on_ua", "detector current", "uA"),
    ("idet_off_na", "detector current, disabled", "nA"),
    ("ismp_on_ua", "sampler, preamplifier and comparator current", "uA"),
    ("ismp_off_na", "sampler, preamplifier and comparator current, idle", "nA"),
    ("droop_mv", "droop of side a over 1.4 us", "mV"),
]
NOISE_FIGURES = [
    ("t_int_ps", "first-stage integration time", "ps"),
    ("noise_bw_mhz", "noise bandwidth", "MHz"),
    ("cmp_noise_uv", "preamplifier and comparator noise, input-referred rms", "uV"),
    ("pre_gain", "preamplifier differential gain", ""),
    ("settle_uv", "preamplifier error 5 ns after a 2 mV step, input-referred", "uV"),
]
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)")
FAILURE = re.compile(r"^\s*Error|failed|no such vector|not available", re.IGNORECASE)


def read_log(path):
    figures, failures = {}, []
    with open(path) as log:
        for line in log:
            if FAILURE.search(line):
                failures.append(line.strip())
            match = FIGURE.match(line)
            if match:
                try:
                    figures[match.group(1)] = float(match.group(2))
                except ValueError:
                    pass
    return figures, failures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("samplers_log")
    parser.add_argument("noise_log")
    parser.add_argument("--no-droop", action="store_true")
    args = parser.parse_args()

    wanted = [(args.samplers_log, SAMPLER_FIGURES), (args.noise_log, NOISE_FIGURES)]
    bad = False
    print(f"{'figure':<14} {'value':>10}  unit  meaning")
    for path, table in wanted:
        figures, failures = read_log(path)
        for line in failures:
            print(f"{path}: {line}", file=sys.stderr)
            bad = True
        for name, meaning, unit in table:
            if name == "droop_mv" and args.no_droop:
                continue
            value = figures.get(name)
            if value is None or not math.isfinite(value):
                print(f"{path}: {name} missing", file=sys.stderr)
                bad = True
                continue
            print(f"{name:<14} {value:>10.4g}  {unit:<4}  {meaning}")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
