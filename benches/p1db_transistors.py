"""One tone of rising power on the transistor blocks at the best code, for their input P1dB (outside CI)."""

import argparse
import resource
import sys
import time
from pathlib import Path

import numpy as np

from benches import iip3_diff_transistors, model, model_transistors
from meas import balanced, model_fit, raw

# 1 dB steps from small-signal to several dB past the 1 dB point of either top at tt and ss_hot
POWERS_DBM = tuple(np.arange(-30.0, 0.1, 1.0))
FLAT_DB = 0.05

# The tone is the carrier, as in the model's own compression sweep, so that both P1dB figures come from
# the same frequency and the same record (92 whole periods, after 50 ns that settle the envelope).
SETTLE = model.COMPRESSION_SETTLE
RECORD = model.COMPRESSION_RECORD

SINGLE_SAVED = ("v(port)", "v(rfout)", "v(xcore.g1)", "v(ls)", "v(ld)", "v(xcore.mid)")
HALVES_SAVED = ("v(port_p)", "v(port_n)", "v(rfout_p)", "v(rfout_n)",
                "v(xcore_p.g1)", "v(ls_p)", "v(ld_p)", "v(xcore_p.mid)",
                "v(xcore_n.g1)", "v(ls_n)", "v(ld_n)", "v(xcore_n.mid)")

# M1 and the cascode M2 by their drain, gate and source
TRANSISTORS = {"m1": ("mid", "g1", "ls"), "m2": ("ld", "cg", "mid")}


def control(saved):
    return [f"save {' '.join(saved)}",
            f"tran {model.STEP:g} {SETTLE + RECORD:g} 0 {model.STEP:g}",
            f"write one_tone.raw {' '.join(saved)}"]


def transistor(netlist, cell, pins):
    """Name of the transistor in cell whose drain, gate and source are pins, as the netlist gives it."""
    inside = False
    for line in Path(netlist).read_text().lower().splitlines():
        words = line.split()
        if words[:2] == [".subckt", cell]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            break
        elif inside and len(words) > 5 and tuple(words[1:4]) == pins and words[5] == "sky130_fd_pr__nfet_01v8":
            return words[0]
    raise model.BenchError(f"{netlist}: {cell} has no transistor with drain, gate and source {', '.join(pins)}")


def bias_control(netlist, cell, instance):
    """Gate, threshold, drain and saturation voltages of M1 and M2 at the operating point, into bias.raw."""
    lines, names = ["op"], []
    for device, pins in TRANSISTORS.items():
        path = f"@m.{instance}.{transistor(netlist, cell, pins)}.msky130_fd_pr__nfet_01v8"
        for parameter in ("vgs", "vth", "vds", "vdsat"):
            names.append(f"{device}_{parameter}")
            lines.append(f"let {names[-1]} = {path}[{parameter}]")
    return [*lines, f"write bias.raw {' '.join(names)}"]


def headroom(folder):
    """Overdrive, and drain-source voltage above saturation, of M1 and M2 at the bias."""
    plot = raw.read(folder / "bias.raw").plot("Operating")
    room = {}
    for device in TRANSISTORS:
        room[f"{device}_overdrive"] = float(plot[f"{device}_vgs"][0] - plot[f"{device}_vth"][0])
        room[f"{device}_headroom"] = float(plot[f"{device}_vds"][0] - plot[f"{device}_vdsat"][0])
    return room


def single_deck(header, netlist, vdd, code, power):
    return model_transistors.core_deck(
        f"p1db transistors: lna_core and tank_bank at code {code}, one tone of {power:g} dBm", header, netlist, vdd,
        code, model.one_tone_source(power)(""), control(SINGLE_SAVED))


def single_bias_deck(header, netlist, vdd, code):
    return model_transistors.core_deck(f"p1db transistors bias: lna_core and tank_bank at code {code}", header,
                                       netlist, vdd, code, ["Vsrc src 0 0"], bias_control(netlist, "lna_core", "xcore"))


def halves_deck(header, netlist, vdd, code, power):
    drive = [f"Vdrive emf_p 0 sin(0 {iip3_diff_transistors.differential_emf(power) / 2:.6g} {model.CARRIER:g})"]
    return iip3_diff_transistors.halves_deck(
        f"p1db diff transistors: both halves at code {code}, one balanced tone of {power:g} dBm", header, netlist,
        vdd, code, drive, control(HALVES_SAVED))


def halves_bias_deck(header, netlist, vdd, code):
    """The p half's bias, which the n half shares because the halves are equal."""
    return iip3_diff_transistors.halves_deck(
        f"p1db diff transistors bias: both halves at code {code}", header, netlist, vdd, code, ["Vdrive emf_p 0 0"],
        bias_control(netlist, "lna_core_half", "xcore_p"))


def amplitude(plot, wave):
    """Amplitude of the carrier in the record."""
    return float(model_fit.tone_amplitudes(plot["time"], wave, [model.CARRIER], SETTLE, RECORD, model.STEP)[0])


def single_swings(plot):
    return {
        "out": amplitude(plot, plot["v(rfout)"]),
        "port": amplitude(plot, plot["v(port)"]),
        "vgs": amplitude(plot, plot["v(xcore.g1)"] - plot["v(ls)"]),
        "ld": amplitude(plot, plot["v(ld)"]),
        "mid": amplitude(plot, plot["v(xcore.mid)"]),
    }


def halves_swings(plot):
    swings = {"out": amplitude(plot, balanced.differential(plot["v(rfout_p)"], plot["v(rfout_n)"])),
              "port": amplitude(plot, balanced.differential(plot["v(port_p)"], plot["v(port_n)"]))}
    halves = {half: {"vgs": plot[f"v(xcore_{half}.g1)"] - plot[f"v(ls_{half})"],
                     "ld": plot[f"v(ld_{half})"],
                     "mid": plot[f"v(xcore_{half}.mid)"]} for half in "pn"}
    for node in ("vgs", "ld", "mid"):
        for half in "pn":
            swings[f"{node}_{half}"] = amplitude(plot, halves[half][node])
    return swings


def gains_db(swings, emf_of):
    """Output over half the EMF at each level, which is the port-to-mixer gain of a matched port.

    P1dB is referred to the available power, not to the port's voltage, because the port's voltage
    falls as M1 compresses and takes the input resistance down with it.
    """
    return [float(20 * np.log10(2 * found["out"] / emf_of(power))) for power, found in zip(POWERS_DBM, swings)]


def print_table(gain, swings):
    names = [name for name in swings[0] if name not in ("out", "port")]
    print("power_dbm  gain_db  port_gain_db  " + "  ".join(f"{name}_v" for name in names))
    for power, level, found in zip(POWERS_DBM, gain, swings):
        port_gain = 20 * np.log10(found["out"] / found["port"])
        print(f"{power:9.1f}  {level:7.3f}  {port_gain:12.3f}  "
              + "  ".join(f"{found[name]:{len(name) + 2}.3f}" for name in names))


def print_at_p1db(p1db, swings):
    for name in swings[0]:
        if name not in ("out", "port"):
            value = np.interp(p1db, POWERS_DBM, [found[name] for found in swings])
            print(f"{name}_at_p1db_v = {value:.3f}")


def single_ended(folder, header, netlist, vdd):
    model.run(model.blocks_deck(header, netlist, vdd), folder, "model_blocks")
    parameters, _, _, _, best = model.fit(folder)
    model.run(single_bias_deck(header, netlist, vdd, best), folder, "bias")
    swings = model_transistors.levels(folder, "one_tone", POWERS_DBM,
                                      lambda power: single_deck(header, netlist, vdd, best, power), single_swings)
    gain = gains_db(swings, model.emf_of)
    p1db = model_fit.compression_point(POWERS_DBM, gain, flat_db=FLAT_DB)
    return best, headroom(folder), swings, gain, p1db, model.model_compression(parameters, best, vdd, folder)


def differential(folder, header, netlist, vdd):
    model.run(iip3_diff_transistors.codes_deck(header, netlist, vdd), folder, "diff_codes")
    best, _ = iip3_diff_transistors.best_code(folder)
    model.run(halves_bias_deck(header, netlist, vdd, best), folder, "bias")
    swings = model_transistors.levels(folder, "one_tone", POWERS_DBM,
                                      lambda power: halves_deck(header, netlist, vdd, best, power), halves_swings)
    gain = gains_db(swings, iip3_diff_transistors.differential_emf)
    return best, headroom(folder), swings, gain, model_fit.compression_point(POWERS_DBM, gain, flat_db=FLAT_DB)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--balanced", action="store_true",
                        help="rfid_lna_diff's two lna_core_half halves on a balanced 100 ohm source")
    arguments = parser.parse_args()
    name = "p1db_diff_transistors" if arguments.balanced else "p1db_transistors"
    try:
        folder, header, netlist, vdd = model.environment(name)
    except model.BenchError as error:
        print(error, file=sys.stderr)
        return 1
    start = time.monotonic()

    # one ngspice run at a time
    try:
        if arguments.balanced:
            best, room, swings, gain, p1db = differential(folder, header, netlist, vdd)
            p1db_model = None
        else:
            best, room, swings, gain, p1db, p1db_model = single_ended(folder, header, netlist, vdd)
    except (model.BenchError, raw.RawFileError, KeyError, ValueError, np.linalg.LinAlgError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print_table(gain, swings)
    print(f"code = {best}")
    print(f"tone_mhz = {model.CARRIER / 1e6:g}")
    print(f"small_signal_gain_db = {gain[0]:.3f}")
    print_at_p1db(p1db, swings)
    for quantity, volts in room.items():
        print(f"{quantity}_v = {volts:.3f}")
    print(f"wall_minutes = {(time.monotonic() - start) / 60:.1f}")
    print(f"cpu_minutes = {(usage.ru_utime + usage.ru_stime) / 60:.1f}")
    print(f"p1db_transistors_dbm = {p1db:.2f}")
    if not arguments.balanced:
        if p1db_model is None:
            print(f"{name}: gm3 is positive, so the model expands and has no P1dB", file=sys.stderr)
            return 1
        print(f"p1db_model_dbm = {p1db_model:.2f}")
        print(f"p1db_model_over_transistors_db = {p1db_model - p1db:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
