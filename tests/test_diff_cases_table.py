import pytest

from benches import diff_cases_table

CAL_LOG = "tone_gain_db = 21.950\nidd_done_ma = {current}\ncentre_err_pct = 0.412\n"
RF_LOG = "code  gain_db\n   8    22.31\nimbalance_db = {imbalance}\nphase_error_deg = {phase}\nmu_min = 1.0020\n"


def write_run(spec, bench, sample, seed, log):
    folder = spec / bench / f"tt_sample_{sample}"
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(f"* run at tt\n.option seed={seed} \n.temp 27\n")
    if log is not None:
        (folder / "post.log").write_text(log)


@pytest.fixture
def spec(tmp_path):
    cases = {1: (3.912, 0.368, 4.29), 2: (4.517, 0.386, 4.20), 3: (4.401, 0.301, 3.95)}
    for sample, (current, imbalance, phase) in cases.items():
        write_run(tmp_path, "cal_diff", sample, sample, CAL_LOG.format(current=current))
        write_run(tmp_path, "rf_diff", sample, sample, RF_LOG.format(imbalance=imbalance, phase=phase))
    (tmp_path / "cal_diff" / "tt").mkdir()
    return tmp_path


def test_rows_in_seed_order(spec):
    assert diff_cases_table.collect(spec) == [(1, 3.912, 0.368, 4.29), (2, 4.517, 0.386, 4.20),
                                             (3, 4.401, 0.301, 3.95)]


def test_table_lists_seeds_over_the_bound(spec):
    text = diff_cases_table.table(diff_cases_table.collect(spec))
    lines = text.splitlines()
    assert lines[2] == "| 1 | 3.912 | 0.368 | 4.29 |"
    assert len([line for line in lines if line.startswith("| ")]) == 4
    assert lines[-1].endswith("fail no target: 2, 3")


def test_no_seed_over_the_bound():
    text = diff_cases_table.table([(4, 3.1, 0.2, 3.0)])
    assert text.splitlines()[-1].endswith("fail no target: none")


def test_seeds_that_differ_between_benches_fail(spec):
    (spec / "rf_diff" / "tt_sample_2" / "run.sp").write_text(".option seed=12\n")
    with pytest.raises(diff_cases_table.CaseError, match="sample 2"):
        diff_cases_table.collect(spec)


def test_missing_figure_fails(spec):
    (spec / "cal_diff" / "tt_sample_3" / "post.log").write_text("tone_gain_db = 21.950\n")
    with pytest.raises(diff_cases_table.CaseError, match="idd_done_ma"):
        diff_cases_table.collect(spec)


def test_unfinished_run_fails(tmp_path):
    write_run(tmp_path, "cal_diff", 1, 1, None)
    write_run(tmp_path, "rf_diff", 1, 1, RF_LOG.format(imbalance=0.3, phase=4.0))
    with pytest.raises(diff_cases_table.CaseError, match="missing"):
        diff_cases_table.collect(tmp_path)


def test_samples_that_differ_between_benches_fail(spec):
    write_run(spec, "cal_diff", 4, 4, CAL_LOG.format(current=3.0))
    with pytest.raises(diff_cases_table.CaseError, match="rf_diff ran"):
        diff_cases_table.collect(spec)


def test_main_writes_the_file(spec, tmp_path, monkeypatch, capsys):
    out = tmp_path / "table" / "seeds.md"
    monkeypatch.setattr("sys.argv", ["diff_cases_table", str(spec), "--out", str(out)])
    diff_cases_table.main()
    assert out.read_text() == capsys.readouterr().out
