"""model bench: fit the Verilog-A model to lna_core and tank_bank at one corner, then run the model."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from meas import model_fit, raw, rf

ROOT = Path(__file__).resolve().parent.parent
BOARD = ROOT / "circuits" / "board.sp"

CARRIER = 920e6
CODES = range(16)
AC_POINTS = "lin 5 900e6 940e6"

# the model's gain against frequency, for its resonance at each code (920 MHz lies on the grid)
SWEEP_POINTS = "lin 201 700e6 1.2e9"
SOURCE_OHMS = 50.0
GATE_FLOOR = 1e-6

# M1's gate swept about its bias, and the window of the polynomial fit
SWEEP_SPAN = 0.12
SWEEP_STEP = 0.002
FIT_SPAN = 0.1

# M1's gate and the drain node swept together, about the drain's bias
SURFACE_STEP = 0.004
DRAIN_SPAN = 0.3
DRAIN_STEP = 0.025
DRAIN_FIT_SPAN = 0.25

# two tones and their third-order products, 2 us being their common period
TONES = (919.5e6, 920.5e6)
PRODUCTS = (918.5e6, 921.5e6)
RECORD = 2e-6
SETTLE = 0.1e-6
STEP = 10e-12
POWERS_DBM = (-50.0, -45.0, -40.0)
FUNDAMENTAL_SLOPE_TOLERANCE = 0.05
IM3_SLOPE_TOLERANCE = 0.15

# one tone at rising power for the compression point, 92 whole periods a record
COMPRESSION_DBM = tuple(np.arange(-30.0, 10.1, 2.5))
COMPRESSION_SETTLE = 50e-9
COMPRESSION_RECORD = 100e-9


class BenchError(Exception):
    """A run or a fit that gives no figure."""


def bits(code, vdd):
    return [vdd if (code >> bit) & 1 else 0.0 for bit in range(4)]


def run(deck, folder, name):
    """ngspice on one deck in folder; the log keeps its name."""
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        status = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT).returncode
    text = log.read_text().lower()
    if status:
        raise BenchError(f"{path}: ngspice exited with {status}; see {log}")
    for word in ("error", "aborted", "too small"):
        if word in text:
            raise BenchError(f"{path}: ngspice's log says '{word}'; see {log}")
    return text


# transistor runs

def blocks_deck(header, netlist, vdd):
    """Core and bank on the board: AC of every code, and DC sweeps of M1's gate and of ld.

    Amplifier a is the rf bench's, with zero-volt sources on rfin, ls, ld and rfout for the currents.
    Amplifier b has its ld forced by Vld_b and its gate by a source on the flattened node of the
    instance. The sweeps give M1's whole curve in one short run, where a single-tone transient would
    need hundreds of RF periods at each level.
    """
    lines = [
        "model blocks: lna_core and tank_bank on the board",
        f".include {header}",
        f".include {netlist}",
        f".include {BOARD}",
        "",
        "Vdd vdd 0 {vdd}",
        "Ven en 0 {vdd}",
        "Vfast fast 0 0",
    ]
    lines += [f"Vb{bit} b{bit} 0 0" for bit in range(4)]
    lines += [
        "",
        "* amplifier a, with sensors",
        "Vsrc src 0 dc 0 ac 2",
        "Rsrc src port 50",
        "Xboard vdd 0 port rfin_board ls ld board",
        "Vin rfin_board rfin 0",
        "Vls ls_core ls 0",
        "Vcore ld ld_core 0",
        "Vbank ld ld_bank 0",
        "Vmix rfout rfout_mix 0",
        "Xcore vdd 0 rfin ls_core ld_core rfout en fast vbn lna_core",
        "Xbank vdd 0 ld_bank b0 b1 b2 b3 tank_bank",
        "Xmixer rfout_mix 0 mixer_load",
        "Iinj 0 ld dc 0 ac 0",
        "",
        "* amplifier b, gate forced",
        "Xboard_b vdd 0 0 rfin_b ls_b open_b board",
        "Xcore_b vdd 0 rfin_b ls_b ld_b rfout_b en fast vbn_b lna_core",
        "Vld_b vdd ld_b 0",
        "Xmixer_b rfout_b 0 mixer_load",
        "Vgate xcore_b.g1 0 0",
        "",
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        "",
        "* bias of M1, and the sweep about it",
        "op",
        "let bias = v(xcore.g1)",
        f"let low = bias - {SWEEP_SPAN}",
        f"let high = bias + {SWEEP_SPAN}",
        "write model_op.raw v(xcore.g1) v(ls) v(ld)",
        f"dc vgate $&low $&high {SWEEP_STEP}",
        "write model_dc.raw v(xcore_b.g1) v(ls_b) i(vld_b)",
        "",
        "* the same with the drain node swept too; low and high live in the op plot",
        "setplot op1",
        f"dc vgate $&low $&high {SURFACE_STEP} vld_b {-DRAIN_SPAN} {DRAIN_SPAN} {DRAIN_STEP}",
        "write model_surface.raw v(xcore_b.g1) v(ls_b) v(ld_b) i(vld_b)",
    ]
    for code in CODES:
        lines.append("")
        lines.append(f"* code {code}")
        lines += [f"alter @vb{bit}[dc]={level}" for bit, level in enumerate(bits(code, vdd))]
        lines += [
            f"ac {AC_POINTS}",
            f"write model_ac_{code}.raw v(port) v(rfin) v(xcore.g1) v(ls) v(ld) v(rfout) i(vin) i(vls)"
            " i(vcore) i(vbank) i(vmix)",
            "alter @vsrc[acmag]=0",
            "alter @iinj[acmag]=1",
            f"ac {AC_POINTS}",
            f"write model_tank_{code}.raw v(ld) v(rfout) i(vcore) i(vbank) i(vmix)",
            "alter @vsrc[acmag]=2",
            "alter @iinj[acmag]=0",
        ]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def fit(folder):
    """Parameters of the model, and the transistors' gain at each code, from the block runs."""
    sweep = raw.read(folder / "model_dc.raw").plot("DC")
    bias = raw.read(folder / "model_op.raw").plot("Operating")
    v_gs = sweep["v(xcore_b.g1)"] - sweep["v(ls_b)"]
    v_bias = float(bias["v(xcore.g1)"][0] - bias["v(ls)"][0])
    gm1_dc, gm2_dc, gm3_dc = model_fit.cubic(v_gs - v_bias, sweep["i(vld_b)"], FIT_SPAN)

    # M1's drain sits near the edge of saturation, so the swing at ld reaches it through the cascode
    surface = raw.read(folder / "model_surface.raw").plot("DC")
    drain_terms = model_fit.drain_surface(surface["v(xcore_b.g1)"] - surface["v(ls_b)"] - v_bias,
                                          surface["v(ld_b)"] - float(bias["v(ld)"][0]), surface["i(vld_b)"],
                                          FIT_SPAN, DRAIN_FIT_SPAN)

    ac, tank = {}, {}
    for code in CODES:
        ac[code] = raw.read(folder / f"model_ac_{code}.raw").plot("AC")
        tank[code] = raw.read(folder / f"model_tank_{code}.raw").plot("AC")
    freq = ac[0]["frequency"]
    carrier = int(np.argmin(np.abs(freq - CARRIER)))
    if abs(freq[carrier] - CARRIER) > 1:
        raise BenchError(f"the AC sweep has no point at {CARRIER:g} Hz")

    gain = {code: float(20 * np.log10(abs(ac[code]["v(rfout)"][carrier] / ac[code]["v(port)"][carrier]))) for code in CODES}
    best = max(CODES, key=lambda code: (gain[code], -code))

    # input network and M1 at the best code; the drain current is the core's at ld less its output admittance's
    run_a, run_t = ac[best], tank[best]
    v_gs = run_a["v(xcore.g1)"][carrier] - run_a["v(ls)"][carrier]
    y_core = run_t["i(vcore)"][carrier] / run_t["v(ld)"][carrier]
    i_drain = run_a["i(vcore)"][carrier] - y_core * run_a["v(ld)"][carrier]
    tau = model_fit.transit(CARRIER, i_drain, v_gs)
    parameters = model_fit.input_network(CARRIER, *(run_a[name][carrier] for name in (
        "i(vin)", "v(rfin)", "v(xcore.g1)", "v(ls)", "i(vls)")), i_drain, tau)

    # The one-code solution can leave the gate's fitted shunt negative (-15 uS at ss_hot), from the
    # source side rather than the gate. A negative shunt would let the model's gate run away, so we
    # hold it passive (its conductance at GATE_FLOOR, which keeps the gate's DC path) and print the
    # clamp, and gain_err_db shows what that costs.
    extra = {"gate_swing": float(abs(v_gs / run_a["v(port)"][carrier]))}
    clamped = model_fit.passive(parameters, {"gg": GATE_FLOOR, "cgp": 0.0})

    # Cout and the rfout parasitic from the current-driven runs, into the measured mixer load
    ratios, loads, freqs = [], [], []
    for code in CODES:
        run_t = tank[code]
        ratios.append(run_t["v(rfout)"] / run_t["v(ld)"])
        loads.append(run_t["i(vmix)"] / run_t["v(rfout)"])
        freqs.append(freq)
    cout, cpo = model_fit.output_coupling(np.concatenate(freqs), np.concatenate(ratios), np.concatenate(loads))

    # The schematic has no rfout parasitic, and its fit can land a hair below zero.
    parameters.update({"cout": cout, "cpo": cpo})
    clamped.update(model_fit.passive(parameters, {"cpo": 0.0}))

    # tank: bank and core at ld, less the path through Cout, at 920 MHz
    admittance = []
    for code in CODES:
        run_t = tank[code]
        v_ld = run_t["v(ld)"][carrier]
        y_load = run_t["i(vmix)"][carrier] / run_t["v(rfout)"][carrier]
        y_coupling = model_fit.coupling_admittance(CARRIER, cout, parameters["cpo"], y_load)
        admittance.append((run_t["i(vbank)"][carrier] + run_t["i(vcore)"][carrier]) / v_ld - y_coupling)
    c0, cu, g0, gu = model_fit.tank(list(CODES), CARRIER, admittance)

    # the polynomial keeps the DC sweeps' ratios to gm1 on the AC gm1
    scale = parameters["gm1"] / gm1_dc
    parameters.update({name: scale * value for name, value in drain_terms.items()})
    parameters.update({
        "gm2": scale * gm2_dc,
        "gm3": scale * gm3_dc,
        "c0": c0, "cu": cu, "g0": g0, "gu": gu,
    })
    extra.update({"gm1_dc": gm1_dc, "gm2_dc": gm2_dc, "gm3_dc": gm3_dc, "v_gs_bias": v_bias})
    return parameters, extra, clamped, gain, best


# model runs

def model_card(name, parameters, code):
    values = " ".join(f"{key}={value:.6g}" for key, value in parameters.items())
    return f".model {name} rfid_lna code={code} {values}"


def model_ac_deck(parameters, vdd):
    """The model on the board at every code, one amplifier a code."""
    lines = ["model ac: the Verilog-A model on the board at every code", f".include {BOARD}", "", f"Vdd vdd 0 {vdd}"]
    for code in CODES:
        lines += [
            "",
            f"Vsrc{code} src{code} 0 dc 0 ac 2",
            f"Rsrc{code} src{code} port{code} 50",
            f"Xboard{code} vdd 0 port{code} rfin{code} ls{code} ld{code} board",
            f"Nlna{code} vdd 0 rfin{code} ls{code} ld{code} rfout{code} lna{code}",
            model_card(f"lna{code}", parameters, code),
            f"Xmixer{code} rfout{code} 0 mixer_load",
        ]
    saved = " ".join(f"v(port{code}) v(rfout{code})" for code in CODES)
    lines += ["", ".control", "set num_threads=1", "set filetype=binary",
              f"ac {SWEEP_POINTS}", f"write model_ac.raw {saved}", "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def emf_of(power_dbm):
    """EMF amplitude of one tone whose available power is power_dbm."""
    return float(np.sqrt(8 * SOURCE_OHMS * 1e-3 * 10 ** (power_dbm / 10)))


def model_tran_deck(title, parameters, code, vdd, sources, stop, raw_name):
    """The model at one code behind one source line per amplifier, in a transient to stop."""
    lines = [title, f".include {BOARD}", "", f"Vdd vdd 0 {vdd}", model_card("lna", parameters, code)]
    for index, source in enumerate(sources):
        lines += [
            "",
            *source(index),
            f"Rsrc{index} src{index} port{index} 50",
            f"Xboard{index} vdd 0 port{index} rfin{index} ls{index} ld{index} board",
            f"Nlna{index} vdd 0 rfin{index} ls{index} ld{index} rfout{index} lna",
            f"Xmixer{index} rfout{index} 0 mixer_load",
        ]
    saved = " ".join(f"v(rfout{index})" for index in range(len(sources)))
    lines += ["", ".control", "set num_threads=1", "set filetype=binary",
              f"tran {STEP:g} {stop:g} 0 {STEP:g}", f"write {raw_name} {saved}", "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def two_tone_source(power):
    emf = emf_of(power)
    return lambda index: [f"Vlow{index} low{index} 0 sin(0 {emf:.6g} {TONES[0]:g})",
                          f"Vhigh{index} src{index} low{index} sin(0 {emf:.6g} {TONES[1]:g})"]


def one_tone_source(power):
    return lambda index: [f"Vsrc{index} src{index} 0 sin(0 {emf_of(power):.6g} {CARRIER:g})"]


def model_two_tone_deck(parameters, code, vdd):
    """Two tones from a 50 ohm port into the model at the best code, one amplifier a power."""
    return model_tran_deck("model two-tone: the Verilog-A model at the best code, three powers", parameters, code,
                           vdd, [two_tone_source(power) for power in POWERS_DBM], SETTLE + RECORD, "model_tran.raw")


def compression_deck(parameters, code, vdd):
    """One tone at 920 MHz into the model at the best code, one amplifier a power."""
    return model_tran_deck("model compression: the Verilog-A model at the best code, one tone", parameters, code,
                           vdd, [one_tone_source(power) for power in COMPRESSION_DBM],
                           COMPRESSION_SETTLE + COMPRESSION_RECORD, "model_compression.raw")


def compression(plot):
    """Input power of 1 dB compression, from the tone's gain over the EMF at each power."""
    gain = []
    for index, power in enumerate(COMPRESSION_DBM):
        tone = model_fit.tone_amplitudes(plot["time"], plot[f"v(rfout{index})"], [CARRIER], COMPRESSION_SETTLE,
                                         COMPRESSION_RECORD, STEP)[0]
        gain.append(20 * np.log10(tone / emf_of(power)))
    return model_fit.compression_point(COMPRESSION_DBM, gain)


def model_compression(parameters, code, vdd, folder):
    """The model's P1dB at one code, or None, because a cubic with gm3 above zero expands."""
    if parameters["gm3"] >= 0:
        return None
    run(compression_deck(parameters, code, vdd), folder, "model_compression")
    return compression(raw.read(folder / "model_compression.raw").plot("Transient"))


def tone_levels(time, wave, settle):
    """Mean amplitude of the two tones and of their two third-order products."""
    tones = model_fit.tone_amplitudes(time, wave, TONES, settle, RECORD, STEP)
    products = model_fit.tone_amplitudes(time, wave, PRODUCTS, settle, RECORD, STEP)
    return float(np.mean(tones)), float(np.mean(products))


def two_tone(plot, names, powers):
    """IIP3 and slopes from one output vector for each power."""
    levels = [tone_levels(plot["time"], plot[name], SETTLE) for name in names]
    fundamental, im3 = [level[0] for level in levels], [level[1] for level in levels]
    return model_fit.intercept(powers, fundamental, im3), fundamental, im3


def environment(name):
    """Run folder, kit header, block netlist and supply of a command bench."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise BenchError(f"{name}: SIGNOFF_HEADER and SIGNOFF_NETLIST must name the kit header and the blocks")
    return Path(os.environ.get("SIGNOFF_DIR", ".")), header, netlist, float(os.environ.get("SIGNOFF_VDD", "1.8"))


def main():
    try:
        folder, header, netlist, vdd = environment("model")
        run(blocks_deck(header, netlist, vdd), folder, "model_blocks")
        parameters, extra, clamped, gain, best = fit(folder)

        run(model_ac_deck(parameters, vdd), folder, "model_ac")
        plot = raw.read(folder / "model_ac.raw").plot("AC")
        model_gain, resonance = {}, {}
        for code in CODES:
            response = np.abs(plot[f"v(rfout{code})"] / plot[f"v(port{code})"])
            model_gain[code] = float(20 * np.log10(abs(rf.value_at(plot["frequency"], response, CARRIER))))
            resonance[code] = float(plot["frequency"][int(np.argmax(response))])

        gain_err, worst_code = model_fit.worst_gain_error(gain, model_gain)

        run(model_two_tone_deck(parameters, best, vdd), folder, "model_tran")
        plot = raw.read(folder / "model_tran.raw").plot("Transient")
        names = [f"v(rfout{index})" for index in range(len(POWERS_DBM))]
        (iip3, slope_fundamental, slope_im3), fundamental, im3 = two_tone(plot, names, POWERS_DBM)

        p1db = model_compression(parameters, best, vdd, folder)
    except (BenchError, raw.RawFileError, KeyError, ValueError, np.linalg.LinAlgError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    print("code  transistors_db  model_db  model_peak_mhz")
    for code in CODES:
        print(f"{code:4d}  {gain[code]:14.2f}  {model_gain[code]:8.2f}  {resonance[code] / 1e6:14.1f}")
    print("power_dbm  fundamental_v  im3_v")
    for power, tone, product in zip(POWERS_DBM, fundamental, im3):
        print(f"{power:9.1f}  {tone:13.4e}  {product:9.3e}")

    for key, value in parameters.items():
        print(f"{key} = {value:.6g}")
    for key, value in extra.items():
        print(f"{key} = {value:.6g}")
    for key, (fitted, used) in clamped.items():
        print(f"clamped: {key} fitted at {fitted:.4g}, {used:.4g} used")
    print(f"clamped_parameters = {len(clamped)}")
    q_input = 1 / (2 * SOURCE_OHMS * 2 * np.pi * CARRIER * parameters["ct"])
    print(f"q_input = {q_input:.3f}")
    print(f"best_code = {best}")
    print(f"gain_transistors_db = {gain[best]:.3f}")
    print(f"gain_model_db = {model_gain[best]:.3f}")
    print(f"gain_err_best_db = {abs(model_gain[best] - gain[best]):.3f}")
    print(f"gain_err_code = {worst_code}")
    print(f"gain_err_db = {gain_err:.3f}")
    print(f"peak_code0_mhz = {resonance[CODES[0]] / 1e6:.1f}")
    print(f"peak_code15_mhz = {resonance[CODES[-1]] / 1e6:.1f}")
    print(f"slope_fundamental = {slope_fundamental:.3f}")
    print(f"slope_im3 = {slope_im3:.3f}")

    if abs(slope_fundamental - 1) > FUNDAMENTAL_SLOPE_TOLERANCE or abs(slope_im3 - 3) > IM3_SLOPE_TOLERANCE:
        print(f"model: slopes {slope_fundamental:.3f} and {slope_im3:.3f} lie outside 1 +- {FUNDAMENTAL_SLOPE_TOLERANCE}"
              f" and 3 +- {IM3_SLOPE_TOLERANCE}, so the powers are not in the linear region", file=sys.stderr)
        return 1
    print(f"iip3_dbm = {iip3:.2f}")
    if p1db is None:
        print("model: gm3 is positive, so the model expands and no p1db_dbm is given", file=sys.stderr)
    else:
        print(f"p1db_dbm = {p1db:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
