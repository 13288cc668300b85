import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from case_runs import run_case
from meas import balanced, pick, raw, rf

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def shunt_run(tmp_path_factory):
    return run_case(tmp_path_factory, "balanced_shunt.sp")


@pytest.mark.parametrize("temp_c", [27, 85])
def test_noise_figure_of_differential_shunt(shunt_run, temp_c):
    plot = raw.read(shunt_run / f"shunt_noise{temp_c}.raw").plot("Noise Spectral")
    expected = 10 * math.log10(1 + (temp_c + 273.15) / 290 * 100 / 400)
    found = balanced.noise_figure_db(plot["onoise_spectrum"], plot["inoise_spectrum"], 50, temp_c, 2.0)[0]
    assert found == pytest.approx(expected, abs=0.01)


def test_noise_figure_needs_the_emf_per_volt(shunt_run):
    # Referred to Vrf alone, the noise is half the EMF's and reads far below 0 dB.
    plot = raw.read(shunt_run / "shunt_noise27.raw").plot("Noise Spectral")
    found = balanced.noise_figure_db(plot["onoise_spectrum"], plot["inoise_spectrum"], 50, 27, 1.0)
    assert np.all(np.isnan(found) | (found < -3))
    with pytest.raises(ValueError):
        balanced.noise_figure_db(plot["onoise_spectrum"], plot["inoise_spectrum"], 50, 27, 0.0)


# two uncoupled halves with their own gains, driven from matched ports
GAIN_P, GAIN_N = 10.0 * np.exp(0.02j), 9.8 * np.exp(-0.03j)


def drive(port_p, port_n):
    return port_p, port_n, GAIN_P * port_p, GAIN_N * port_n


def test_gains_and_cm_rejection():
    dd = balanced.differential_gain(*drive(0.5, -0.5))
    cd = balanced.common_to_differential_gain(*drive(0.5, 0.5))
    assert dd == pytest.approx((GAIN_P + GAIN_N) / 2)
    assert cd == pytest.approx(GAIN_P - GAIN_N)
    # abs(9.897 / (0.202 + 0.494j)) is 18.54
    assert balanced.cm_rejection_db(dd, cd) == pytest.approx(25.36, abs=0.01)


def test_cm_rejection_is_6_db_under_mixed_mode_ratio():
    s = np.zeros((1, 4, 4), dtype=complex)
    s[0, 2, 0], s[0, 3, 1] = GAIN_P, GAIN_N
    mixed = balanced.mixed_mode([1e9], s)[0]
    voltage = balanced.cm_rejection_db((GAIN_P + GAIN_N) / 2, GAIN_P - GAIN_N)
    assert 20 * math.log10(abs(mixed[1, 0] / mixed[1, 2])) == pytest.approx(voltage + 20 * math.log10(2))


def test_sdd11_of_matched_and_open_ports():
    assert balanced.sdd11_db(0.5005, -0.5005, 2.0) == pytest.approx(20 * math.log10(0.001), abs=0.01)
    # 50 ohm from each line to ground behind 50 ohm legs, then the lines opened
    assert balanced.sdd11_db(1.0, -1.0, 2.0) == pytest.approx(0.0)
    # 100 ohm across the lines against 100 ohm of source: matched; 300 ohm: gamma 0.5
    assert balanced.sdd11_db(0.75, -0.75, 2.0) == pytest.approx(20 * math.log10(0.5))


def test_halves():
    imbalance, phase = balanced.halves(1.0 + 0j, -0.9 * np.exp(1j * math.radians(4)))
    assert imbalance == pytest.approx(20 * math.log10(1 / 0.9))
    assert phase == pytest.approx(4.0)
    # either half may be the larger or lead
    assert balanced.halves(-0.9 * np.exp(1j * math.radians(4)), 1.0 + 0j) == pytest.approx((imbalance, phase))
    # halves in phase are 180 degrees off
    assert balanced.halves(1.0 + 0j, 1.0 + 0j)[1] == pytest.approx(180.0)


def test_s_matrix_of_matched_thru_pairs():
    # port 0 to 2 and port 1 to 3, each run driving one port with EMF 2
    runs = np.zeros((4, 4, 1), dtype=complex)
    for driven, through in ((0, 2), (1, 3), (2, 0), (3, 1)):
        runs[driven, driven, 0] = 1
        runs[driven, through, 0] = 1
    s = balanced.s_matrix(runs, 2.0)[0]
    expected = np.zeros((4, 4))
    for a, b in ((0, 2), (1, 3)):
        expected[a, b] = expected[b, a] = 1
    assert np.allclose(s, expected)


def test_mixed_mode_port_order():
    half = np.array([[0.1, 0.02], [3.0, 0.3]], dtype=complex)
    s = np.zeros((2, 4, 4), dtype=complex)
    for a, b in ((0, 2), (1, 3)):
        s[:, a, a], s[:, a, b], s[:, b, a], s[:, b, b] = half[0, 0], half[0, 1], half[1, 0], half[1, 1]
    mixed = balanced.mixed_mode([1e9, 2e9], s)
    # equal halves: differential and common mode both see one half, with no conversion
    assert np.allclose(mixed[:, :2, :2], half)
    assert np.allclose(mixed[:, 2:, 2:], half)
    assert np.allclose(mixed[:, :2, 2:], 0)
    assert np.allclose(balanced.differential_mu([1e9, 2e9], s), rf.mu(half[None].repeat(2, axis=0)))
    # the output pair crossed turns the differential gain over
    crossed = s[:, :, [0, 1, 3, 2]][:, [0, 1, 3, 2], :]
    assert balanced.mixed_mode([1e9, 2e9], crossed)[0, 1, 0] == pytest.approx(-3.0)


def test_worse_of_sides_and_codes_in_both_orders():
    high = {0: 3.1, 1: 4.7, 2: 2.2}
    low = {2: 2.9, 1: 4.1, 0: 3.3}
    for sides in ({"high": high, "low": low}, {"low": low, "high": high}):
        worse = balanced.worse_of(sides, "max")
        assert worse == {0: 3.3, 1: 4.7, 2: 2.9}
        assert pick.worst(worse, "max") == (1, 4.7)
        assert pick.worst(dict(reversed(list(worse.items()))), "max") == (1, 4.7)
        assert balanced.worse_of(sides, "min") == {0: 3.1, 1: 4.1, 2: 2.2}


@pytest.mark.parametrize("call", [
    lambda: balanced.s_matrix(np.zeros((3, 4, 5)), 2.0),
    lambda: balanced.mixed_mode([1e9], np.zeros((1, 3, 3))),
    lambda: balanced.halves([1.0, 2.0], [0.0, 1.0]),
    lambda: balanced.cm_rejection_db(10.0, 0.0),
    lambda: balanced.differential_gain([0.5], [0.5], [1.0], [np.nan]),
    lambda: balanced.worse_of({"high": {0: 1.0}, "low": {1: 1.0}}),
])
def test_garbled_inputs_raise(call):
    with pytest.raises(ValueError):
        call()


# the post script on bad folders

def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "-m", "benches.rf_diff_post"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def test_post_fails_on_missing_runs(tmp_path):
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "no such raw file" in result.stderr
    assert "phase_error_deg" not in result.stdout


def test_post_fails_on_garbled_run(tmp_path):
    (tmp_path / "rf_diff_op_high_0.raw").write_bytes(bytes(range(256)) * 8)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "rf_diff_op_high_0.raw" in result.stderr


BITS_DECK = """code_mux outputs off the code
* ngspice takes the first node of an operating point as its scale.
vport port_p 0 0
.subckt bits vdd
vy0 y0 0 0
vy1 y1 0 1.8
vy2 y2 0 0
vy3 y3 0 0
.ends
vsupply vdd 0 1.8
xdut vdd bits
.control
op
write rf_diff_op_high_0.raw v(vdd) v(xdut.y0) v(xdut.y1) v(xdut.y2) v(xdut.y3)
.endc
.end
"""


def test_post_fails_when_code_mux_misses_the_code(tmp_path):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not installed")
    (tmp_path / "bits.sp").write_text(BITS_DECK)
    subprocess.run(["ngspice", "-b", "bits.sp"], cwd=tmp_path, check=True, capture_output=True, timeout=60)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "code 0 on code_in" in result.stderr
