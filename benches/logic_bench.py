"""Logic bench: the search's testbench on the RTL and its reset test on the synthesised netlist."""

import argparse
import os
import subprocess
import sys
from pathlib import Path

LOGIC = Path("logic")
BENCH_SOURCES = [LOGIC / "tb_cal_search.sv", LOGIC / "tb_analog_chain.sv", LOGIC / "cal_search.sv"]
RESET_SOURCES = [LOGIC / "tb_cal_search_reset.sv", LOGIC / "tb_analog_chain.sv"]
CELL_DEFINES = ["-DFUNCTIONAL", "-DUNIT_DELAY=#1"]
BENCH_END = "logic bench complete"
RESET_END = "reset test complete"


class BenchError(Exception):
    """A tool failed, or a testbench stopped before its last line."""


def run(command, log):
    with open(log, "w") as out:
        status = subprocess.run([str(part) for part in command], stdout=out,
                                stderr=subprocess.STDOUT).returncode
    if status:
        raise BenchError(f"{command[0]} exited with status {status}, see {log}")


def figures(log, end):
    """Figures printed after the testbench's end line, which a run that stops early never prints."""
    lines = Path(log).read_text().splitlines()
    if end not in lines:
        raise BenchError(f"{log} has no line '{end}', so the testbench stopped early")
    values = {}
    for line in lines[lines.index(end) + 1:]:
        name, equals, value = line.partition(" = ")
        if equals:
            values[name] = int(value)
    return values


def cell_models():
    models = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
    files = [models / "primitives.v", models / "sky130_fd_sc_hd.v"]
    for path in files:
        if not path.is_file():
            raise BenchError(f"no cell models at {path}")
    return files


def logic_bench(work):
    run(["iverilog", "-g2012", "-Wall", "-o", work / "tb_cal_search.vvp", *BENCH_SOURCES],
        work / "tb_cal_search.build.log")
    run(["vvp", "-n", work / "tb_cal_search.vvp"], work / "tb_cal_search.log")
    values = figures(work / "tb_cal_search.log", BENCH_END)
    return values["checks"], values["failures"]


def synthesise(work):
    log = work / "synth.log"
    with open(log, "w") as out:
        result = subprocess.run(["logic/flow.sh", "synth", str(work / "synth")],
                                stdout=subprocess.PIPE, stderr=out, text=True)
    lines = result.stdout.split()
    if result.returncode or not lines:
        raise BenchError(f"synthesis failed, see {log} and {work / 'synth/flow.log'}")
    netlist = Path(lines[-1])
    if not netlist.is_file():
        raise BenchError(f"synthesis wrote no netlist at {netlist}")
    return netlist


def reset_test(work, netlist):
    run(["iverilog", "-g2012", *CELL_DEFINES, "-o", work / "tb_cal_search_reset.vvp",
         *RESET_SOURCES, netlist, *cell_models()], work / "tb_cal_search_reset.build.log")
    run(["vvp", "-n", work / "tb_cal_search_reset.vvp"], work / "tb_cal_search_reset.log")
    return figures(work / "tb_cal_search_reset.log", RESET_END)["reset_x_outputs"]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", help="run folder, default $SIGNOFF_DIR")
    args = parser.parse_args()
    work = Path(args.out or os.environ.get("SIGNOFF_DIR") or "build/logic/bench").resolve()
    work.mkdir(parents=True, exist_ok=True)

    try:
        checks, failures = logic_bench(work)
        print(f"checks = {checks}", flush=True)
        print(f"failures = {failures}", flush=True)
        netlist = synthesise(work)
        print(f"reset_x_outputs = {reset_test(work, netlist)}")
    except (BenchError, KeyError, ValueError, OSError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
