"""Two tones on the transistor blocks and on the model at one code, for the model's IIP3 (outside CI)."""

import argparse
import resource
import sys
import time

from benches import model
from meas import model_fit, raw

POWERS_DBM = (-40.0, -35.0, -30.0)
SETTLE = 0.2e-6
SAVED = ("v(rfout)", "v(ld)", "v(rfin)", "v(xcore.g1)", "v(ls)", "i(vcore)", "i(vbank)")


def core_deck(title, header, netlist, vdd, code, drive, control):
    """Core and bank on the board at one code, behind drive lines that end on node src."""
    lines = [
        title,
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
        *drive,
        "Rsrc src port 50",
        "Xboard vdd 0 port rfin ls ld board",
        "Vcore ld ld_core 0",
        "Vbank ld ld_bank 0",
        "Xcore vdd 0 rfin ls ld_core rfout en fast vbn lna_core",
        "Xbank vdd 0 ld_bank b0 b1 b2 b3 tank_bank",
        "Xmixer rfout 0 mixer_load",
        "",
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        *control,
        "quit",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def two_tone_deck(header, netlist, vdd, code, power):
    """Core and bank at one code, two tones of power dBm each from the 50 ohm port."""
    emf = model.emf_of(power)
    drive = [f"Vlow low 0 sin(0 {emf:.6g} {model.TONES[0]:g})",
             f"Vhigh src low sin(0 {emf:.6g} {model.TONES[1]:g})"]
    control = [f"save {' '.join(SAVED)}",
               f"tran {model.STEP:g} {SETTLE + model.RECORD:g} 0 {model.STEP:g}",
               f"write two_tone.raw {' '.join(SAVED)}"]
    return core_deck(f"model transistors two-tone: lna_core and tank_bank at code {code}, {power:g} dBm a tone",
                     header, netlist, vdd, code, drive, control)


def levels(folder, name, powers, deck_of, measure):
    """measure(plot) of one ngspice run at each power, each run in a folder of its own."""
    found = []
    for power in powers:
        run_folder = folder / f"{name}_{-power + 0:g}dbm"  # + 0 turns -0.0 into 0
        run_folder.mkdir(exist_ok=True)
        model.run(deck_of(power), run_folder, name)
        found.append(measure(raw.read(run_folder / f"{name}.raw").plot("Transient")))
    return found


def two_tone_levels(folder, deck_of, output_of):
    """Fundamental and IM3 amplitudes at each of POWERS_DBM, one ngspice run a power."""
    found = levels(folder, "two_tone", POWERS_DBM, deck_of,
                   lambda plot: model.tone_levels(plot["time"], output_of(plot), SETTLE))
    return [tone for tone, _ in found], [product for _, product in found]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--code", type=int, choices=range(16), help="bank code, the best code if left out")
    arguments = parser.parse_args()
    try:
        folder, header, netlist, vdd = model.environment("model_transistors")
    except model.BenchError as error:
        print(error, file=sys.stderr)
        return 1
    start = time.monotonic()

    # one ngspice run at a time
    try:
        model.run(model.blocks_deck(header, netlist, vdd), folder, "model_blocks")
        parameters, _, _, gain, best = model.fit(folder)
        code = best if arguments.code is None else arguments.code
        fundamental, im3 = two_tone_levels(folder, lambda power: two_tone_deck(header, netlist, vdd, code, power),
                                           lambda plot: plot["v(rfout)"])
        iip3, slope_fundamental, slope_im3 = model_fit.intercept(POWERS_DBM, fundamental, im3)

        model.run(model.model_two_tone_deck(parameters, code, vdd), folder, "model_tran")
        plot = raw.read(folder / "model_tran.raw").plot("Transient")
        names = [f"v(rfout{index})" for index in range(len(model.POWERS_DBM))]
        (iip3_model, *model_slopes), _, _ = model.two_tone(plot, names, model.POWERS_DBM)
    except (model.BenchError, raw.RawFileError, KeyError, ValueError) as error:
        print(f"model_transistors: {error}", file=sys.stderr)
        return 1

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print("power_dbm  fundamental_v  im3_v")
    for power, tone, product in zip(POWERS_DBM, fundamental, im3):
        print(f"{power:9.1f}  {tone:13.4e}  {product:9.3e}")
    print(f"best_code = {best}")
    print(f"code = {code}")
    print(f"gain_transistors_db = {gain[code]:.3f}")
    print(f"slope_fundamental = {slope_fundamental:.3f}")
    print(f"slope_im3 = {slope_im3:.3f}")
    print(f"model_slope_fundamental = {model_slopes[0]:.3f}")
    print(f"model_slope_im3 = {model_slopes[1]:.3f}")
    print(f"wall_minutes = {(time.monotonic() - start) / 60:.1f}")
    print(f"cpu_minutes = {(usage.ru_utime + usage.ru_stime) / 60:.1f}")
    slopes = [(slope_fundamental, slope_im3), tuple(model_slopes)]
    if any(abs(one - 1) > model.FUNDAMENTAL_SLOPE_TOLERANCE or abs(three - 3) > model.IM3_SLOPE_TOLERANCE
           for one, three in slopes):
        print(f"model_transistors: slopes {slopes} lie outside 1 +- {model.FUNDAMENTAL_SLOPE_TOLERANCE}"
              f" and 3 +- {model.IM3_SLOPE_TOLERANCE}", file=sys.stderr)
        return 1
    print(f"iip3_transistors_dbm = {iip3:.2f}")
    print(f"iip3_model_dbm = {iip3_model:.2f}")
    print(f"iip3_model_over_transistors_db = {iip3_model - iip3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
