import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PATCH = "tests/faults/bank_bits_swapped.patch"


def copy_project(target):
    tracked = subprocess.run(["git", "ls-files", "-z", "--cached", "--others", "--exclude-standard"], cwd=ROOT, check=True, capture_output=True).stdout
    for name in tracked.decode().split("\0"):
        if name and (ROOT / name).is_file():
            (target / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(ROOT / name, target / name)
    # the extracted core and the search's library are read, never written
    (target / "build").symlink_to(ROOT / "build")


def test_swapped_bank_bits_fail_on_phase(tmp_path):
    for tool in ("signoff", "ngspice", "patch"):
        if not shutil.which(tool):
            pytest.fail(f"{tool} is not installed")
    for built in ("build/extracted/merged/lna_core_half.spice", "build/logic/cal_search.so"):
        if not (ROOT / built).is_file():
            pytest.fail(f"{built} is missing; run make logic extracted first")

    project = tmp_path / "project"
    copy_project(project)
    subprocess.run(["patch", "-p1", "-i", PATCH], cwd=project, check=True, capture_output=True)
    assert "ld_n y0 y2 y1 y3" in (project / "circuits/rfid_lna_diff.sp").read_text()

    out = tmp_path / "run"
    result = subprocess.run(["signoff", "sim", "signoff/rfid_lna.toml", "rf_diff", "--corner", "tt", "--samples", "0",
                             "--out", str(out)], cwd=project, capture_output=True, text=True, timeout=900)
    # signoff sim exits 1 on a missed row, so the post script's own log tells whether it finished
    log = out / "spec/rf_diff/tt/post.log"
    assert log.is_file(), result.stdout + result.stderr
    assert "row diff_phase, missed" in result.stdout
    figures = dict(re.findall(r"^(\w+) = (\S+)$", log.read_text(), re.M))
    assert "mu_min" in figures, log.read_text()
    assert float(figures["phase_error_deg"]) > 5
