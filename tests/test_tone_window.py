import dataclasses
import math

import pytest

from benches import tone_window

STAGES = {"level_se_ceiling_v": 0.80, "level_diff_ceiling_v": 1.20, "hold_ceiling_v": 0.70,
          "pre_range_v": 1.10, "pre_compression_v": 0.83}
ROWS = ["gain, met on the schematic: 23.4 dB (at least 13) at ss_cold",
        "idd, missed on the schematic: 4.6 mA (at most 4.4) at ss_cold",
        "detector_margin, met on the schematic: 20 mV (at least 10.8) at ss_cold"]
BOUND = {"gain": None, "idd": ["tt"], "detector_margin": None}


def outcome(code=7, margin=30.0, held=0.5, rows=None):
    figures = {"code": code, "centre_err_pct": 0.3, "offset_margin_mv": margin, "held_max_v": held}
    return {"figures": figures, "rows": rows or ROWS[:1] + ROWS[2:], "cpu_s": 1.0, "wall_s": 1.0}


@pytest.fixture
def sigma(monkeypatch):
    window = dict(tone_window.WINDOW)
    window["cal"] = dataclasses.replace(window["cal"], sigma_mv=2.5, sigma_level_v=0.6)
    monkeypatch.setattr(tone_window, "WINDOW", window)


def test_emf_of_the_specification_tone():
    assert tone_window.emf(-25, 50) == pytest.approx(35.57e-3, rel=1e-3)
    assert tone_window.emf(-25, 100) == pytest.approx(50.3e-3, rel=1e-3)
    assert tone_window.emf(-19, 50) == pytest.approx(2 * 35.57e-3 * 10 ** (-0.02 / 20), rel=1e-3)


def test_spice_numbers():
    assert tone_window.spice_number("35.57m") == pytest.approx(0.03557)
    assert tone_window.spice_number("10p") == pytest.approx(1e-11)
    assert tone_window.spice_number("2meg") == pytest.approx(2e6)
    with pytest.raises(tone_window.WindowError):
        tone_window.spice_number("{tone}")


def test_the_last_param_of_a_deck_wins():
    deck = ".param tone_emf=20m\n.param tone_emf=35.57m\nv1 a 0 1\n.param tone_emf=44.8m\n"
    assert tone_window.param_in_deck(deck, "tone_emf") == pytest.approx(0.0448)
    with pytest.raises(tone_window.WindowError, match="cm_emf"):
        tone_window.param_in_deck(deck, "cm_emf")


def test_rows_bound_to_other_corners_are_left_out():
    judged = tone_window.judged_rows(ROWS, "ss_cold", BOUND, set())
    assert judged == [("gain", True), ("detector_margin", True)]
    judged = tone_window.judged_rows([row.replace("ss_cold", "tt") for row in ROWS], "tt", BOUND, set())
    assert ("idd", False) in judged


def test_no_judged_row_fails():
    with pytest.raises(tone_window.WindowError):
        tone_window.judged_rows(ROWS[1:2], "ss_cold", BOUND, set())
    with pytest.raises(tone_window.WindowError):
        tone_window.judged_rows(["garbled"], "ss_cold", BOUND, set())


def test_lowest_ceiling_either_order():
    assert tone_window.lowest_ceiling({"a": 0.6, "b": 0.5}) == ("b", 0.5)
    assert tone_window.lowest_ceiling({"b": 0.5, "a": 0.6}) == ("b", 0.5)
    ceilings = tone_window.ceilings(STAGES, "se")
    assert tone_window.lowest_ceiling(ceilings) == ("holds", 0.70)
    assert tone_window.lowest_ceiling(tone_window.ceilings(dict(STAGES, hold_ceiling_v=0.9), "se")) == \
        ("preamplifier's compression point less its room", pytest.approx(0.80))


def test_low_end_judged_on_rows_and_margin():
    run = tone_window.Run("cal", "low", "ss_cold", -26.0)
    assert tone_window.judge(run, outcome(), None, STAGES, BOUND, set(), 10.8) == []
    assert tone_window.judge(run, outcome(margin=10.7), None, STAGES, BOUND, set(), 10.8) == ["margin under 10.8 mV"]
    missed = outcome(rows=[ROWS[0].replace("met", "missed")] + ROWS[2:])
    assert tone_window.judge(run, missed, None, STAGES, BOUND, set(), 10.8) == ["row gain missed"]


def test_top_end_judged_on_code_ceiling_and_sigma(sigma):
    run = tone_window.Run("cal", "high", "ss_cold", -23.0)
    reference = outcome(code=2)
    assert tone_window.judge(run, outcome(code=2, held=0.65), reference, STAGES, BOUND, set(), 10.8) == []
    reasons = tone_window.judge(run, outcome(code=3, held=0.71, margin=14.0), reference, STAGES, BOUND, set(), 10.8)
    assert reasons[0] == "code 3, not the -25 dBm code 2"
    assert "holds (0.700 V)" in reasons[1]
    assert reasons[2] == "margin under 6 sigma (15.00 mV)"


def test_top_end_without_a_reference_or_stages_fails(sigma):
    run = tone_window.Run("cal", "high", "ss_cold", -23.0)
    reasons = tone_window.judge(run, outcome(), None, {"error": "ngspice exited with 1"}, BOUND, set(), 10.8)
    assert reasons == ["no -25 dBm run to compare the code with", "stage ranges: ngspice exited with 1"]


def test_top_end_without_a_sigma_fails(monkeypatch):
    window = dict(tone_window.WINDOW)
    window["cal"] = dataclasses.replace(window["cal"], sigma_mv=math.nan)
    monkeypatch.setattr(tone_window, "WINDOW", window)
    run = tone_window.Run("cal", "high", "tt", -23.0)
    assert "no sigma" in tone_window.judge(run, outcome(), outcome(), STAGES, BOUND, set(), 10.8)[0]


def test_the_variant_top_end_carries_its_common_mode():
    run = tone_window.Run("cal_diff", "high", "ss_cold", -25.0)
    assert run.bench == "cal_diff_cm"
    assert run.at() == ["tone_emf=50.297m", "cm_emf=12.574m"]
    assert tone_window.Run("cal_diff", "low", "ss_cold", -25.0).at() == ["tone_emf=50.297m"]
    assert tone_window.Run("cal", "reference", "tt", -25.0).at() == []
    assert tone_window.Run("cal", "low", "tt", -26.0, "10p").at()[-1] == "time_step=10p"


def write_run(run, deck, log):
    folder = run.folder / "spec" / run.bench / run.corner
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(deck)
    return log


def test_read_run_checks_the_tone(tmp_path, monkeypatch):
    monkeypatch.setattr(tone_window, "ROOT", tmp_path)
    run = tone_window.Run("cal", "low", "tt", -26.0)
    log = "cal tt: code=7, centre_err_pct=0.234, held_max_v=0.41, offset_margin_mv=18.2\nrow " + ROWS[0]
    write_run(run, ".param tone_emf=31.70m\n.param tone_emf=35.57m\n", log)
    with pytest.raises(tone_window.WindowError, match="-26.0 dBm"):
        tone_window.read_run(run, log)
    (run.folder / "spec" / "cal" / "tt" / "run.sp").write_text(".param tone_emf=35.57m\n.param tone_emf=31.699m\n")
    figures, rows = tone_window.read_run(run, log)
    assert figures["offset_margin_mv"] == 18.2 and rows == ROWS[:1]


def test_read_run_fails_on_a_missing_figure(tmp_path, monkeypatch):
    monkeypatch.setattr(tone_window, "ROOT", tmp_path)
    run = tone_window.Run("cal", "reference", "tt", -25.0)
    log = "cal tt: code=7, centre_err_pct=0.234, offset_margin_mv=21.87\n"
    write_run(run, ".param tone_emf=35.57m\n", log)
    with pytest.raises(tone_window.WindowError, match="held_max_v"):
        tone_window.read_run(run, log)


def test_the_top_end_reference_keeps_its_own_code(sigma):
    run = tone_window.Run("cal", "reference_top", "ss_cold", -25.0)
    reasons = tone_window.judge(run, outcome(code=3, held=0.81), outcome(code=2), STAGES, BOUND, set(), 10.8)
    assert reasons == ["held 0.810 V, at or over the holds (0.700 V)"]
