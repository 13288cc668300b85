import math

import numpy as np
import pytest

from case_runs import run_case
from meas import pick, raw, rf, tank


# values typed into rlc_tank.sp
L, R_SERIES, C, R_SHUNT, RS = 6e-9, 4.335, 4.911e-12, 1e3, 50.0


def tank_admittance(freq):
    w = 2 * np.pi * np.asarray(freq)
    return 1j * w * C + 1 / R_SHUNT + 1 / (R_SERIES + 1j * w * L)


def zero_susceptance():
    return math.sqrt(1 / (L * C) - (R_SERIES / L) ** 2) / (2 * math.pi)


@pytest.fixture(scope="module")
def tank_run(tmp_path_factory):
    return run_case(tmp_path_factory, "rlc_tank.sp")


def test_centre_is_zero_susceptance(tank_run):
    plot = raw.read(tank_run / "tank_ac.raw").plot("AC")
    found = tank.centre(plot["frequency"], plot["v(za)"])
    assert found == pytest.approx(zero_susceptance(), rel=1e-4)


def test_peak_lies_above_centre(tank_run):
    plot = raw.read(tank_run / "tank_ac.raw").plot("AC")
    fine = np.linspace(850e6, 1e9, 300001)
    expected = fine[np.argmax(np.abs(1 / tank_admittance(fine)))]
    found = tank.peak(plot["frequency"], plot["v(za)"])
    assert found == pytest.approx(expected, rel=2e-4)
    assert found > tank.centre(plot["frequency"], plot["v(za)"]) * 1.005


def test_quality(tank_run):
    plot = raw.read(tank_run / "tank_ac.raw").plot("AC")
    fine = np.linspace(600e6, 1.3e9, 700001)
    power = np.abs(1 / tank_admittance(fine)) ** 2
    band = fine[power >= power.max() / 2]
    expected = fine[np.argmax(power)] / (band[-1] - band[0])
    assert tank.quality(plot["frequency"], plot["v(za)"]) == pytest.approx(expected, rel=0.01)


def test_s11_at_centre(tank_run):
    plot = raw.read(tank_run / "tank_ac.raw").plot("AC")
    f0 = zero_susceptance()
    z = 1 / tank_admittance(f0).real
    expected = 20 * math.log10(abs((z - RS) / (z + RS)))
    found = rf.s11_db(rf.value_at(plot["frequency"], plot["v(port)"], f0), 2.0)
    assert found == pytest.approx(expected, abs=0.05)


@pytest.mark.parametrize("temp_c", [27, 85])
def test_noise_figure_of_lossy_tank(tank_run, temp_c):
    # A shunt conductance G at temperature T behind a 290 K source gives F = 1 + (T / 290) G Rs.
    plot = raw.read(tank_run / f"tank_noise{temp_c}.raw").plot("Noise Spectral")
    f0 = zero_susceptance()
    conductance = tank_admittance(f0).real
    expected = 10 * math.log10(1 + (temp_c + 273.15) / 290 * conductance * RS)
    index = int(np.argmin(np.abs(plot["frequency"] - f0)))
    found = rf.noise_figure_db(plot["onoise_spectrum"], plot["inoise_spectrum"], RS, temp_c)[index]
    assert found == pytest.approx(expected, abs=0.01)


def test_truncated_raw_file_raises(tank_run, tmp_path):
    whole = (tank_run / "tank_ac.raw").read_bytes()
    for keep in (len(whole) - 64, len(whole) // 2, 100):
        cut = tmp_path / f"cut{keep}.raw"
        cut.write_bytes(whole[:keep])
        with pytest.raises(raw.RawFileError):
            raw.read(cut)


def test_missing_and_garbled_raw_files_raise(tmp_path):
    with pytest.raises(raw.RawFileError, match="no such raw file"):
        raw.read(tmp_path / "absent.raw")
    garbled = tmp_path / "garbled.raw"
    garbled.write_bytes(bytes(range(256)) * 8)
    with pytest.raises(raw.RawFileError):
        raw.read(garbled)


def test_worst_pick_in_both_orders():
    forward = {0: -14.2, 1: -11.5, 2: -12.9, 3: -16.0}
    backward = dict(reversed(list(forward.items())))
    assert pick.worst(forward) == (1, -11.5)
    assert pick.worst(backward) == (1, -11.5)
    assert pick.worst(forward, "min") == (3, -16.0)
    assert pick.worst(backward, "min") == (3, -16.0)


def test_worst_pick_tie_goes_to_lowest_code():
    assert pick.worst({9: 2.0, 4: 2.0, 6: 1.0}) == (4, 2.0)
    assert pick.worst({4: 2.0, 9: 2.0, 6: 1.0}) == (4, 2.0)


def test_s_matrix_of_matched_thru():
    half = np.array([0.5 + 0j])
    s = rf.s_matrix(half, half, half, half, 1.0)
    assert np.allclose(s[0], [[0, 1], [1, 0]])


def test_mu_of_unilateral_two_port():
    # With S12 = 0, mu = 1 / abs(S22) whatever S11 is.
    s = np.array([[[0.5, 0], [3, 0.4j]], [[0.2j, 0], [3, 1.25]]])
    assert rf.mu(s) == pytest.approx([2.5, 0.8])


def test_mu_of_lossless_thru_is_one():
    s = np.array([[[0, 1], [1, 0]]], dtype=complex)
    assert rf.mu(s) == pytest.approx([1.0])


def test_steps_in_both_orders():
    rising = tank.steps_pct([900e6, 910e6, 930e6])
    assert rising == pytest.approx([100 * 10 / 905, 100 * 20 / 920])
    assert tank.steps_pct([930e6, 910e6, 900e6]) == pytest.approx(rising[::-1])


def test_steps_need_two_centres():
    with pytest.raises(ValueError):
        tank.steps_pct([920e6])
