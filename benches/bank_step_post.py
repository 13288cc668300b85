"""Tank centre of every bank code on the board inductor, and the largest step between codes."""

import os
import sys
from pathlib import Path

import numpy as np

from meas import raw, tank

CODES = range(16)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    centres = []
    try:
        for code in CODES:
            sweep = raw.read(folder / f"bank_step_{code}.raw").plot("AC Analysis")
            # one ampere is injected into ld, so v(ld) is the impedance
            centres.append(tank.centre(sweep["frequency"], sweep["v(ld)"]))
    except (raw.RawFileError, KeyError, ValueError) as error:
        print(f"bank_step_post: {error}", file=sys.stderr)
        return 1

    centres = np.array(centres)
    steps = tank.steps_pct(centres)
    print("code  centre_mhz  step_pct")
    for code in CODES:
        step = f"{steps[code - 1]:8.2f}" if code else ""
        print(f"{code:4d}  {centres[code] / 1e6:10.1f}  {step}")
    print(f"step_max_pct = {steps.max():.3f}")
    print(f"centre_low_mhz = {centres.min() / 1e6:.1f}")
    print(f"centre_high_mhz = {centres.max() / 1e6:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
