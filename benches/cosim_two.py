"""Run the two-instance d_cosim decks of tests/cases and say how each run of ngspice ended."""

import shutil
import signal
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
LIBRARY = ROOT / "build" / "logic" / "cal_search.so"
FOLDER = ROOT / "build" / "cosim_two"

# A crash of the two-instance decks is the finding, so only the single instance must run.
DECKS = [("cosim_two.sp", False), ("cosim_two_copy.sp", False), ("cosim_one.sp", True)]
TIME_LIMIT = 600


def outcome(status):
    if status == 0:
        return "ended normally (exit 0)"
    if status < 0:
        return f"crashed ({signal.Signals(-status).name}, exit {128 - status})"
    return f"ended with an error (exit {status})"


def run(deck):
    log = FOLDER / deck.replace(".sp", ".log")
    with open(log, "w") as out:
        try:
            status = subprocess.run(["ngspice", "-b", deck], cwd=FOLDER, stdout=out,
                                    stderr=subprocess.STDOUT, timeout=TIME_LIMIT).returncode
        except subprocess.TimeoutExpired:
            status = None
    return status, log.read_text(errors="replace").splitlines()


def main():
    if not LIBRARY.exists():
        sys.exit(f"cosim-two: {LIBRARY} is missing (make logic)")
    if not shutil.which("ngspice"):
        sys.exit("cosim-two: ngspice is not installed")

    # fresh run folder
    shutil.rmtree(FOLDER, ignore_errors=True)
    FOLDER.mkdir(parents=True)
    shutil.copy(LIBRARY, FOLDER / "cal_search.so")
    shutil.copy(LIBRARY, FOLDER / "cal_search_copy.so")
    for deck, _ in DECKS:
        shutil.copy(CASES / deck, FOLDER)
    (FOLDER / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")

    failed = False
    for deck, must_run in DECKS:
        status, lines = run(deck)
        if status is None:
            verdict = f"did not end within {TIME_LIMIT} s"
        else:
            verdict = outcome(status)
        print(f"{deck}: {verdict}")
        for line in lines[-4:]:
            print(f"    {line}")

        # The single instance counts only once its measure has been printed.
        if must_run and (status != 0 or not any(line.startswith("done_end") for line in lines)):
            print(f"{deck}: the single instance must run to its end")
            failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
