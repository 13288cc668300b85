import json

import pytest

from benches import logic_power


def write_report(path, total, clock, flops, logic):
    groups = {"Sequential": flops, "Combinational": logic, "Clock": clock, "Macro": 0.0, "Pad": 0.0, "Total": total}
    path.write_text(json.dumps({name: {"internal": 0.0, "switching": 0.0, "leakage": 0.0, "total": value}
                                for name, value in groups.items()}))


def test_groups_from_the_json_report(tmp_path):
    report = tmp_path / "done.json"
    write_report(report, 2.714e-4, 1.336e-4, 1.377e-4, 3.5e-10)
    assert logic_power.groups(report) == {"total": 2.714e-4, "clock tree": 1.336e-4, "flops": 1.377e-4,
                                          "logic": 3.5e-10}


def test_report_without_a_total_fails(tmp_path):
    report = tmp_path / "search.json"
    report.write_text(json.dumps({"Sequential": {"total": 1e-4}}))
    with pytest.raises(logic_power.PowerError):
        logic_power.groups(report)


def test_current_is_power_over_the_liberty_supply():
    powers = {"search": {"total": 3.6e-4, "clock tree": 1e-4, "flops": 2e-4, "logic": 6e-5},
              "done": {"total": 1.8e-4, "clock tree": 1e-4, "flops": 8e-5, "logic": 0.0}}
    text = logic_power.summary({"typical": ("tt_025C_1v80", 1.8, powers)})
    rows = [line for line in text.splitlines() if line.startswith("| typical")]
    assert rows == ["| typical | tt_025C_1v80 | 1.80 | search | 0.2000 | 360.0 | 100.0 | 200.0 | 60.0 |",
                    "| typical | tt_025C_1v80 | 1.80 | done | 0.1000 | 180.0 | 100.0 | 80.0 | 0.0 |"]
    assert "| count | 1, 0.5, 0.25, 0.125, 0.0625, 0.03125, 0.015625 |" in text


def test_activity_file_lists_every_register():
    text = logic_power.activity_tcl()
    assert "  state {0 0 0 0}" in text
    assert "set cmp_activity 0.125" in text
    assert text.count("\n  ") == len(logic_power.SEARCH_ACTIVITY)


def test_liberty_voltage(tmp_path):
    liberty = tmp_path / "cells.lib"
    liberty.write_text('library ("cells") {\n    nom_voltage : 1.6000000000;\n}\n')
    assert logic_power.liberty_voltage(liberty) == 1.6
