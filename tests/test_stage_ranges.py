import math

import numpy as np
import pytest

from benches import stage_ranges


def test_level_ceiling_of_a_tanh():
    # 0.2 + 0.6 tanh(dv / 0.25): the gain halves where tanh = 1 / sqrt(2)
    dv = np.linspace(-0.1, 0.6, 351)
    found = stage_ranges.level_ceiling(dv, 0.2 + 0.6 * np.tanh(dv / 0.25), 0.0)
    assert found["nosig_v"] == pytest.approx(0.2, abs=1e-6)
    assert found["gain"] == pytest.approx(2.4, rel=1e-3)
    assert found["ceiling_v"] == pytest.approx(0.2 + 0.6 / math.sqrt(2), abs=2e-3)
    assert found["saturated_v"] == pytest.approx(0.2 + 0.6 * math.tanh(2.4), abs=1e-6)


def test_level_ceiling_starts_at_the_no_signal_input():
    dv = np.linspace(-0.1, 0.6, 351)
    vout = 0.2 + 0.6 * np.tanh((dv + 0.05) / 0.25)
    assert stage_ranges.level_ceiling(dv, vout, -0.05)["ceiling_v"] == pytest.approx(0.2 + 0.6 / math.sqrt(2), abs=2e-3)


def test_level_sweep_that_never_compresses_fails():
    dv = np.linspace(0, 0.6, 31)
    with pytest.raises(stage_ranges.RangeError, match="never halves"):
        stage_ranges.level_ceiling(dv, 0.2 + 1.5 * dv, 0.0)


def test_garbled_level_sweep_fails():
    with pytest.raises(stage_ranges.RangeError):
        stage_ranges.level_ceiling([0, 0.1, 0.2], [0.2, math.nan, 0.5], 0.0)


def test_hold_ceiling_on_a_growing_error():
    levels = [0.30 + 0.05 * i for i in range(15)]
    # the error grows tenfold every 0.1 V and is 0.1 mV at 0.72 V
    held = [level - 1e-4 * 10 ** ((level - 0.72) / 0.1) for level in levels]
    assert stage_ranges.hold_ceiling(levels, held) == pytest.approx(0.72, abs=1e-6)
    # an error above the level counts the same
    held = [level + 1e-4 * 10 ** ((level - 0.72) / 0.1) for level in levels]
    assert stage_ranges.hold_ceiling(levels, held) == pytest.approx(0.72, abs=1e-6)


def test_hold_that_never_misses_fails():
    levels = [0.3, 0.4, 0.5]
    with pytest.raises(stage_ranges.RangeError, match="top of the sweep"):
        stage_ranges.hold_ceiling(levels, levels)


def test_hold_that_misses_at_once_fails():
    with pytest.raises(stage_ranges.RangeError, match="already"):
        stage_ranges.hold_ceiling([0.3, 0.4], [0.29, 0.39])


def test_hold_lists_of_unequal_length_fail():
    with pytest.raises(stage_ranges.RangeError):
        stage_ranges.hold_ceiling([0.3, 0.4, 0.5], [0.3, 0.4])


def test_preamp_points_of_a_parabola():
    common = np.linspace(0.1, 1.2, 221)
    gain = 5 - 10 * (common - 0.4) ** 2
    found = stage_ranges.preamp_points(common, gain)
    assert found["peak_gain"] == pytest.approx(5)
    assert found["peak_v"] == pytest.approx(0.4, abs=3e-3)
    down = 5 * (1 - 10 ** (-1 / 20))
    assert found["compression_v"] == pytest.approx(0.4 + math.sqrt(down / 10), abs=1e-3)
    assert found["range_v"] == pytest.approx(0.4 + math.sqrt(0.25), abs=1e-3)


def test_preamp_compression_is_read_above_the_peak():
    # low at the start of the sweep too, which must not count
    common = np.linspace(0.1, 1.2, 221)
    gain = 5 - 40 * (common - 0.6) ** 2
    found = stage_ranges.preamp_points(common, gain)
    assert found["compression_v"] > 0.6


def test_measure_fails_on_a_missing_hold(tmp_path):
    (tmp_path / "stage_ranges.log").write_text("nosig_se = -0.03\nnosig_diff = -0.03\nlevel_vh0 = 0.3\n")
    with pytest.raises(stage_ranges.RangeError, match="level_vh1"):
        stage_ranges.measure(tmp_path)
