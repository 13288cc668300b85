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


# held levels and the detector's margin

SUPPLY = 1.8
CLOCK = 10e-9


def search_waves(levels, sides, extra_strobes=0):
    """Strobe, track and hold waves of a search, with an aborted start of a few codes before it."""
    time = np.arange(0, 1800e-9, 0.05e-9)
    strobe = np.zeros_like(time)
    track_a = np.zeros_like(time)
    track_b = np.zeros_like(time)
    hold_a = np.zeros_like(time)
    hold_b = np.zeros_like(time)
    first = 200e-9 + 8 * CLOCK * extra_strobes
    for index in range(extra_strobes):
        edge = 200e-9 + 8 * CLOCK * index
        strobe[(time >= edge) & (time < edge + CLOCK)] = SUPPLY

    # settle phase: both sides track until 8.5 clocks before the first strobe
    settle = (time >= first - 40 * CLOCK) & (time < first - 8.5 * CLOCK)
    track_a[settle] = SUPPLY
    track_b[settle] = SUPPLY
    hold_a[time >= first - 40 * CLOCK] = 0.3
    hold_b[time >= first - 40 * CLOCK] = 0.3

    for code, (level, side) in enumerate(zip(levels, sides)):
        edge = first + 8 * CLOCK * code
        window = (time >= edge - 5 * CLOCK) & (time < edge - 1.5 * CLOCK)
        (track_a if side == "a" else track_b)[window] = SUPPLY
        (hold_a if side == "a" else hold_b)[time >= edge - 5 * CLOCK] = level
        strobe[(time >= edge) & (time < edge + CLOCK)] = SUPPLY
        # kickback after the strobe must not be read
        (hold_a if side == "a" else hold_b)[(time > edge + 0.2e-9) & (time < edge + CLOCK)] = level + 0.05
    return time, strobe, track_a, track_b, hold_a, hold_b


LEVELS = [0.40 + 0.001 * code for code in range(8)] + [0.41 - 0.002 * code for code in range(8)]
SIDES = ["b", "a", "a", "b", "b", "a", "b", "a", "a", "b", "a", "b", "b", "a", "a", "b"]


@pytest.mark.parametrize("extra", [0, 3])
def test_held_levels_known_answer(extra):
    waves = search_waves(LEVELS, SIDES, extra)
    held = cal_post.held_levels(*waves, SUPPLY, after=100e-9, before=1790e-9)
    assert held == pytest.approx(LEVELS, abs=1e-6)


def test_held_levels_too_few_strobes():
    waves = search_waves(LEVELS[:15], SIDES[:15])
    with pytest.raises(ValueError):
        cal_post.held_levels(*waves, SUPPLY, after=100e-9, before=1790e-9)


def test_held_levels_both_sides_tracking():
    time, strobe, track_a, track_b, hold_a, hold_b = search_waves(LEVELS, SIDES)
    track_a[:] = np.maximum(track_a, track_b)
    with pytest.raises(ValueError):
        cal_post.held_levels(time, strobe, track_a, track_b, hold_a, hold_b, SUPPLY, after=100e-9, before=1790e-9)


def test_offset_margin_known_answer():
    levels = [0.30] * 16
    levels[7] = 0.42
    levels[6] = 0.418
    levels[10] = 0.405   # centre 3.6% low, the highest far code
    levels[3] = 0.401    # centre 4.8% high
    centres = [920e6 * (1 + 0.012 * (7 - code)) for code in range(16)]
    margin, worst = cal_post.offset_margin(levels, centres, 7)
    assert margin == pytest.approx(0.015)
    assert worst == 10


@pytest.mark.parametrize("order", [(0.405, 0.401), (0.401, 0.405)])
def test_offset_margin_both_orders(order):
    levels = [0.30] * 16
    levels[7] = 0.42
    levels[3], levels[11] = order
    centres = [920e6 * (1 + 0.012 * (7 - code)) for code in range(16)]
    margin, worst = cal_post.offset_margin(levels, centres, 7)
    assert margin == pytest.approx(0.015)
    assert worst == (3 if order[0] > order[1] else 11)


def test_offset_margin_needs_every_centre():
    with pytest.raises(ValueError):
        cal_post.offset_margin([0.4] * 16, [920e6] * 15, 7)


def test_offset_margin_needs_a_far_code():
    with pytest.raises(ValueError):
        cal_post.offset_margin([0.4] * 16, [920e6 * (1 + 0.001 * code) for code in range(16)], 7)


# code nearest the carrier

@pytest.mark.parametrize("order", [1, -1])
def test_nearest_code_both_orders(order):
    centres = [995e6, 960e6, 930e6, 917e6, 905e6][::order]
    assert cal_post.nearest_code(centres) == (3 if order == 1 else 1)


def test_nearest_code_needs_centres():
    with pytest.raises(ValueError):
        cal_post.nearest_code([])


# highest held level, the comparator's common mode
def test_highest_held_known_answer():
    levels = [0.20 + 0.01 * code for code in range(16)]
    levels[9] = 0.43
    assert cal_post.highest_held(levels) == (9, pytest.approx(0.43))


@pytest.mark.parametrize("order", [(0.41, 0.39), (0.39, 0.41)])
def test_highest_held_both_orders(order):
    levels = [0.2] * 16
    levels[4], levels[12] = order
    code, level = cal_post.highest_held(levels)
    assert level == pytest.approx(0.41)
    assert code == (4 if order[0] > order[1] else 12)


@pytest.mark.parametrize("levels", [[0.3] * 15, [0.3] * 15 + [float("nan")]])
def test_highest_held_garbled(levels):
    with pytest.raises(ValueError):
        cal_post.highest_held(levels)
