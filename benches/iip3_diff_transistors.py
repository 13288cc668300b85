"""Two tones from a balanced 100 ohm source on rfid_lna_diff's amplifier halves and banks, for its IIP3 (outside CI)."""

import argparse
import resource
import sys
import time

import numpy as np

from benches import model
from benches.model_transistors import POWERS_DBM, SETTLE, two_tone_levels
from meas import balanced, model_fit, raw, rf

SOURCE_OHMS = 100.0
SAVED = ("v(port_p)", "v(port_n)", "v(rfout_p)", "v(rfout_n)")


def differential_emf(power_dbm):
    """Differential EMF amplitude of one tone whose available power from SOURCE_OHMS is power_dbm."""
    return float(np.sqrt(8 * SOURCE_OHMS * 1e-3 * 10 ** (power_dbm / 10)))


def halves_deck(title, header, netlist, vdd, code, drive, control):
    """Both lna_core_half halves on one vbn, each with its bank, board and mixer load, equal halves."""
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
        "* emf_p carries the whole drive, and emf_n its mirror",
        *drive,
        "Ern emf_n 0 emf_p 0 -1",
        f"Rsrc_p emf_p port_p {SOURCE_OHMS / 2:g}",
        f"Rsrc_n emf_n port_n {SOURCE_OHMS / 2:g}",
        "",
        "Xboard_p vdd 0 port_p rfin_p ls_p ld_p board lg={lg_half_value}",
        "Xboard_n vdd 0 port_n rfin_n ls_n ld_n board lg={lg_half_value}",
        "Xcore_p vdd 0 rfin_p ls_p ld_p rfout_p en fast vbn lna_core_half",
        "Xcore_n vdd 0 rfin_n ls_n ld_n rfout_n en fast vbn lna_core_half",
        "Xbank_p vdd 0 ld_p b0 b1 b2 b3 tank_bank",
        "Xbank_n vdd 0 ld_n b0 b1 b2 b3 tank_bank",
        "Xmixer_p rfout_p 0 mixer_load",
        "Xmixer_n rfout_n 0 mixer_load",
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


def codes_deck(header, netlist, vdd):
    """Differential gain at the carrier at every code."""
    control = []
    for code in model.CODES:
        control += [f"alter @vb{bit}[dc]={level}" for bit, level in enumerate(model.bits(code, vdd))]
        control += ["ac lin 1 920meg 920meg", f"write diff_ac_{code}.raw {' '.join(SAVED)}"]
    return halves_deck("iip3 diff codes: both halves at every code, balanced drive", header, netlist, vdd, 0,
                       ["Vdrive emf_p 0 dc 0 ac 1"], control)


def two_tone_deck(header, netlist, vdd, code, power):
    half_emf = differential_emf(power) / 2
    drive = [f"Vlow low 0 sin(0 {half_emf:.6g} {model.TONES[0]:g})",
             f"Vhigh emf_p low sin(0 {half_emf:.6g} {model.TONES[1]:g})"]
    control = [f"save {' '.join(SAVED)}",
               f"tran {model.STEP:g} {SETTLE + model.RECORD:g} 0 {model.STEP:g}",
               f"write two_tone.raw {' '.join(SAVED)}"]
    return halves_deck(f"iip3 diff two-tone: both halves at code {code}, {power:g} dBm a tone", header, netlist,
                       vdd, code, drive, control)


def best_code(folder):
    gain = {}
    for code in model.CODES:
        plot = raw.read(folder / f"diff_ac_{code}.raw").plot("AC")
        ratio = balanced.differential_gain(plot["v(port_p)"], plot["v(port_n)"], plot["v(rfout_p)"], plot["v(rfout_n)"])
        gain[code] = float(20 * np.log10(abs(rf.value_at(plot["frequency"], ratio, model.CARRIER))))
    best = max(model.CODES, key=lambda code: (gain[code], -code))
    return best, gain


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--code", type=int, choices=range(16), help="bank code, the code of highest gain if left out")
    arguments = parser.parse_args()
    try:
        folder, header, netlist, vdd = model.environment("iip3_diff_transistors")
    except model.BenchError as error:
        print(error, file=sys.stderr)
        return 1
    start = time.monotonic()

    # one ngspice run at a time
    try:
        model.run(codes_deck(header, netlist, vdd), folder, "diff_codes")
        best, gain = best_code(folder)
        code = best if arguments.code is None else arguments.code
        fundamental, im3 = two_tone_levels(folder, lambda power: two_tone_deck(header, netlist, vdd, code, power),
                                           lambda plot: balanced.differential(plot["v(rfout_p)"], plot["v(rfout_n)"]))
        iip3, slope_fundamental, slope_im3 = model_fit.intercept(POWERS_DBM, fundamental, im3)
    except (model.BenchError, raw.RawFileError, KeyError, ValueError) as error:
        print(f"iip3_diff_transistors: {error}", file=sys.stderr)
        return 1

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print("power_dbm  fundamental_v  im3_v")
    for power, tone, product in zip(POWERS_DBM, fundamental, im3):
        print(f"{power:9.1f}  {tone:13.4e}  {product:9.3e}")
    print(f"best_code = {best}")
    print(f"code = {code}")
    print(f"gain_db = {gain[code]:.3f}")
    print(f"slope_fundamental = {slope_fundamental:.3f}")
    print(f"slope_im3 = {slope_im3:.3f}")
    print(f"wall_minutes = {(time.monotonic() - start) / 60:.1f}")
    print(f"cpu_minutes = {(usage.ru_utime + usage.ru_stime) / 60:.1f}")
    if (abs(slope_fundamental - 1) > model.FUNDAMENTAL_SLOPE_TOLERANCE
            or abs(slope_im3 - 3) > model.IM3_SLOPE_TOLERANCE):
        print(f"iip3_diff_transistors: slopes {slope_fundamental:.3f} and {slope_im3:.3f} lie outside"
              f" 1 +- {model.FUNDAMENTAL_SLOPE_TOLERANCE} and 3 +- {model.IM3_SLOPE_TOLERANCE}", file=sys.stderr)
        return 1
    print(f"iip3_diff_dbm = {iip3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
