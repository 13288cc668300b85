import numpy as np
import pytest

from benches import cal_post


def test_bank_at_found_code_passes():
    cal_post.check_bank([1.8, 0.0, 1.79, 0.01], 1.8, 5)


@pytest.mark.parametrize("levels", [[0.0, 0.0, 0.0, 0.0], [1.8, 1.8, 1.8, 0.0], [1.8, 0.0, 0.9, 0.0]])
def test_bank_off_the_found_code_raises(levels):
    with pytest.raises(cal_post.BankMismatch):
        cal_post.check_bank(levels, 1.8, 5)


def test_code_from_levels():
    assert cal_post.code_from([0.0, 1.7, 1.7, 0.1], 1.8) == 6
    assert cal_post.code_from([1.7, 0.0, 0.0, 1.7], 1.8) == 9


def test_rising_edge_after_a_time():
    time = np.linspace(0, 10e-9, 101)
    wave = np.where(time > 2e-9, 1.8, 0.0) - np.where(time > 4e-9, 1.8, 0.0) + np.where(time > 6.05e-9, 1.8, 0.0)
    assert cal_post.rising_edge(time, wave, 0.9) == pytest.approx(2.05e-9)
    assert cal_post.rising_edge(time, wave, 0.9, after=3e-9) == pytest.approx(6.05e-9, abs=0.06e-9)
    assert cal_post.rising_edge(time, wave, 0.9, after=7e-9) is None


def test_tone_amplitude_on_an_uneven_grid():
    rng = np.random.default_rng(7)
    time = np.sort(rng.uniform(0, 200e-9, 40000))
    wave = 0.3 + 0.125 * np.sin(2 * np.pi * 920e6 * time + 0.4) + 0.01 * np.sin(2 * np.pi * 2760e6 * time)
    assert cal_post.tone_amplitude(time, wave, 920e6, 20e-9) == pytest.approx(0.125, rel=0.01)


def test_mean_after():
    time = np.linspace(0, 1e-6, 1001)
    current = np.where(time < 0.5e-6, -10e-3, -3e-3)
    assert cal_post.mean_after(time, current, 0.6e-6) == pytest.approx(-3e-3)
