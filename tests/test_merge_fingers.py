import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "layout" / "merge_fingers.py"
spec = importlib.util.spec_from_file_location("merge_fingers", SCRIPT)
merge_fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_fingers)

# three fingers of one device, the middle one drawn the other way round, an inverter, a dummy
# and a dummy MIM, as Magic writes them
NETLIST = """\
* amp, extracted by Magic
.subckt amp vdd vss in out
X0 out in vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.58 ps=4.58 w=2 l=0.15
X1 vss in out vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.58 ps=4.58 w=2 l=0.15
X2 out in vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.58 ps=4.58 w=2 l=0.15
X3 out in vdd vdd sky130_fd_pr__pfet_01v8 ad=0.24 pd=2.26 as=0.24 ps=2.26 w=0.84 l=0.15
X4 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=0.15
X5 vss vss sky130_fd_pr__cap_mim_m3_1 l=6.28 w=6.28
X6 out vss sky130_fd_pr__cap_mim_m3_1 l=6.28 w=6.28
Cw0 out in 1.5e-16
.ends amp
"""


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def params(words):
    return {key: float(value) for key, value in (word.split("=") for word in words if "=" in word)}


def test_fingers_become_one_device():
    merged = merge_fingers.rewrite(NETLIST, Path("amp.spice"))
    nfets = [words for words in devices(merged) if words[5] == "sky130_fd_pr__nfet_01v8"]
    assert len(nfets) == 1
    words = nfets[0]
    assert words[1:5] == ["out", "in", "vss", "vss"]
    values = params(words)
    assert values["w"] == pytest.approx(6)
    assert values["nf"] == 3
    assert values["l"] == pytest.approx(0.15)
    # X1's source is the merged device's drain
    assert values["ad"] == pytest.approx(0.29 + 0.58 + 0.29)
    assert values["as"] == pytest.approx(0.58 + 0.29 + 0.58)
    assert values["pd"] == pytest.approx(2.29 + 4.58 + 2.29)
    assert values["ps"] == pytest.approx(4.58 + 2.29 + 4.58)


def test_other_lines_pass_and_dummies_drop():
    merged = merge_fingers.rewrite(NETLIST, Path("amp.spice"))
    names = [words[0] for words in devices(merged)]
    assert "X3" in names and "X6" in names
    assert "X4" not in names and "X5" not in names
    assert "Cw0 out in 1.5e-16" in merged
    assert merged.rstrip().endswith(".ends amp")
    assert "2 shorted dummies dropped" in merged.splitlines()[0]


def test_unequal_fingers_stay_apart():
    text = NETLIST.replace("X2 out in vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.58 ps=4.58 w=2",
                           "X2 out in vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.58 ps=4.58 w=1")
    merged = merge_fingers.rewrite(text, Path("amp.spice"))
    widths = sorted(params(words)["w"] for words in devices(merged) if words[5] == "sky130_fd_pr__nfet_01v8")
    assert widths == [pytest.approx(1), pytest.approx(4)]


@pytest.mark.parametrize("garble", [
    lambda text: text.replace(" ad=0.29 pd=2.29 as=0.58 ps=4.58 w=2 l=0.15\n", " w=2 l=0.15\n", 1),
    lambda text: text.replace(".ends amp\n", ""),
    lambda text: text.replace("X1 vss in out vss", "X1 vss in out"),
    lambda text: text.replace("w=0.84 l=0.15", "w=0.84 l=0.15 m=2"),
    lambda text: text.replace("Cw0 out in 1.5e-16", "Cw0 out in\n+ 1.5e-16"),
])
def test_garbled_netlist_fails(garble):
    with pytest.raises(merge_fingers.ExtractionError):
        merge_fingers.rewrite(garble(NETLIST), Path("amp.spice"))


def test_command_fails_on_a_missing_file(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.spice"), "-o", str(tmp_path / "out.spice")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert not (tmp_path / "out.spice").exists()
