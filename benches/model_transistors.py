"""Two tones on the transistor blocks at the best code, for comparison with the model's IIP3 (outside CI)."""

import sys
import time
from concurrent.futures import ThreadPoolExecutor

from benches import model
from meas import model_fit, raw

POWERS_DBM = (-40.0, -35.0, -30.0)
SETTLE = 0.2e-6


def two_tone_deck(header, netlist, vdd, code, power):
    """Core and bank on the board at one code, two tones of power dBm each from the 50 ohm port."""
    emf = model.emf_of(power)
    lines = [
        f"model transistors two-tone: lna_core and tank_bank at code {code}, {power:g} dBm a tone",
        f".include {header}",
        f".include {netlist}",
        f".include {model.BOARD}",
        "",
        f"Vdd vdd 0 {vdd}",
        f"Ven en 0 {vdd}",
        "Vfast fast 0 0",
    ]
    lines += [f"Vb{bit} b{bit} 0 {level}" for bit, level in enumerate(model.bits(code, vdd))]
    lines += [
        "",
        f"Vlow low 0 sin(0 {emf:.6g} {model.TONES[0]:g})",
        f"Vhigh src low sin(0 {emf:.6g} {model.TONES[1]:g})",
        "Rsrc src port 50",
        "Xboard vdd 0 port rfin ls ld board",
        "Xcore vdd 0 rfin ls ld rfout en fast vbn lna_core",
        "Xbank vdd 0 ld b0 b1 b2 b3 tank_bank",
        "Xmixer rfout 0 mixer_load",
        "",
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        "save v(rfout)",
        f"tran {model.STEP:g} {SETTLE + model.RECORD:g} 0 {model.STEP:g}",
        "write two_tone.raw v(rfout)",
        "quit",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def main():
    try:
        folder, header, netlist, vdd = model.environment("model_transistors")
    except model.BenchError as error:
        print(error, file=sys.stderr)
        return 1
    start = time.monotonic()

    def tone_run(power):
        run_folder = folder / f"two_tone_{-power:g}dbm"
        run_folder.mkdir(exist_ok=True)
        model.run(two_tone_deck(header, netlist, vdd, best, power), run_folder, "two_tone")
        return raw.read(run_folder / "two_tone.raw").plot("Transient")

    try:
        model.run(model.blocks_deck(header, netlist, vdd), folder, "model_blocks")
        _, _, gain, best = model.fit(folder)
        with ThreadPoolExecutor(max_workers=len(POWERS_DBM)) as pool:
            plots = list(pool.map(tone_run, POWERS_DBM))
        levels = [model.tone_levels(plot["time"], plot["v(rfout)"], SETTLE) for plot in plots]
        fundamental, im3 = [level[0] for level in levels], [level[1] for level in levels]
        iip3, slope_fundamental, slope_im3 = model_fit.intercept(POWERS_DBM, fundamental, im3)
    except (model.BenchError, raw.RawFileError, KeyError, ValueError) as error:
        print(f"model_transistors: {error}", file=sys.stderr)
        return 1

    print("power_dbm  fundamental_v  im3_v")
    for power, tone, product in zip(POWERS_DBM, fundamental, im3):
        print(f"{power:9.1f}  {tone:13.4e}  {product:9.3e}")
    print(f"best_code = {best}")
    print(f"gain_transistors_db = {gain[best]:.3f}")
    print(f"slope_fundamental = {slope_fundamental:.3f}")
    print(f"slope_im3 = {slope_im3:.3f}")
    print(f"wall_minutes = {(time.monotonic() - start) / 60:.1f}")
    if abs(slope_fundamental - 1) > model.FUNDAMENTAL_SLOPE_TOLERANCE or abs(slope_im3 - 3) > model.IM3_SLOPE_TOLERANCE:
        print(f"model_transistors: slopes {slope_fundamental:.3f} and {slope_im3:.3f} lie outside 1 +- "
              f"{model.FUNDAMENTAL_SLOPE_TOLERANCE} and 3 +- {model.IM3_SLOPE_TOLERANCE}", file=sys.stderr)
        return 1
    print(f"iip3_transistors_dbm = {iip3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
