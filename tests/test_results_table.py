"""Datasheet results table"""

import pytest

from scripts import results_table

VALUES = """row,where,value,unit,netlist
power,tt,13.95,uW,schematic
settling,slow_cold,0.669,us,schematic
settling,tt,0.491,us,schematic
offset,tt sample 3,0.0673,mV,schematic
offset,tt sample 1,0.0371,mV,schematic
"""

LIMITS = """kind = "models"

[[spec]]
name = "power"
figure = "modulator.power_uw"
max = 25

[[spec]]
name = "settling"
figure = "settling.time_us"
max = 0.8
"""


def write_case(folder, values=VALUES):
    (folder / "values.csv").write_text(values)
    (folder / "limits.toml").write_text(LIMITS)
    (folder / "sheet.md").write_text(f"# Sheet\n\n{results_table.BEGIN}\nprevious table\n{results_table.END}\n\nAfter.\n")


def run(folder):
    return results_table.main([str(folder / "values.csv"), str(folder / "limits.toml"), "--document", str(folder / "sheet.md"), "--run", "a test"])


def test_table_puts_each_figure_under_its_corner(tmp_path):
    write_case(tmp_path)
    assert run(tmp_path) == 0
    text = (tmp_path / "sheet.md").read_text()
    assert "| power | at most 25 | uW | schematic | 13.95 | not run | not run | not run |" in text
    assert "| settling | at most 0.8 | us | schematic | 0.491 | 0.669 | not run | not run |" in text
    assert "| offset |  | mV | schematic | 0.0371 to 0.0673 |" in text
    assert "previous table" not in text and text.endswith("After.\n")


def test_garbled_figure_fails(tmp_path):
    write_case(tmp_path, VALUES.replace("13.95", "n/a"))
    assert run(tmp_path) == 1


def test_missing_markers_fail(tmp_path):
    write_case(tmp_path)
    (tmp_path / "sheet.md").write_text("# Sheet\n")
    assert run(tmp_path) == 1


def test_unknown_corner_fails():
    with pytest.raises(ValueError):
        results_table.corner_of("nokit_corner")


def test_extracted_blocks_name_themselves_in_the_source(tmp_path):
    write_case(tmp_path)
    values = results_table.read_values(tmp_path / "values.csv")
    text = results_table.table(values, {}, "integrator 1")
    assert "| power |  | uW | schematic, integrator 1 extracted |" in text
