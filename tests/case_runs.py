import shutil
import subprocess
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"


def run_case(tmp_path_factory, deck):
    """Run one deck of tests/cases in a folder of its own and return the folder."""
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not installed")
    folder = tmp_path_factory.mktemp(Path(deck).stem)
    shutil.copy(CASES / deck, folder)
    subprocess.run(["ngspice", "-b", deck], cwd=folder, check=True, capture_output=True, timeout=120)
    return folder
