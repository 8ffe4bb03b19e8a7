"""Datasheet results table"""

import json
import shutil
from pathlib import Path

import pytest

from scripts import results_table

CASE = Path(__file__).resolve().parent / "cases" / "results_report"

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


def write_case(folder):
    shutil.copytree(CASE, folder / "run")
    (folder / "limits.toml").write_text(LIMITS)
    (folder / "sheet.md").write_text(
        f"# Sheet\n\n{results_table.RESULTS[0]}\nprevious table\n{results_table.RESULTS[1]}\n\nBetween.\n\n"
        f"{results_table.MODULATOR[0]}\nprevious modulator table\n{results_table.MODULATOR[1]}\n\nAfter.\n"
    )
    return folder / "run"


def run(folder):
    print(f"writing the tables from {folder / 'run' / 'report.json'}")
    return results_table.main([str(folder / "run" / "report.json"), str(folder / "limits.toml"),
                               "--document", str(folder / "sheet.md"), "--run", "a test"])


def rows(text):
    return {line.split(" | ")[0].lstrip("| "): line for line in text.splitlines() if line.startswith("| ")}


def test_tables_put_each_figure_under_its_corner(tmp_path):
    write_case(tmp_path)
    assert run(tmp_path) == 0
    text = (tmp_path / "sheet.md").read_text()
    assert "Figures from a test, which ended SIGNOFF OPEN." in text
    assert "| power | at most 25 | uW | schematic | 20.28 | not run | not run | not run | met |" in text
    assert "| settling | at most 0.8 | us | schematic | 0.525 | 0.711 | not run | not run | met |" in text
    assert "| offset |  | mV | schematic | 0.037 to 0.612 | not run | not run | not run | missed |" in text
    assert "previous" not in text and "Between." in text and text.endswith("After.\n")


def test_status_of_every_row(tmp_path):
    write_case(tmp_path)
    assert run(tmp_path) == 0
    table = rows((tmp_path / "sheet.md").read_text())
    statuses = {row: line.rstrip(" |").rsplit(" | ", 1)[1] for row, line in table.items() if row in
                {"power", "settling", "startup", "offset", "sndr_stretch", "sndr_transistor"}}
    assert statuses == {"power": "met", "settling": "met", "startup": "pending", "offset": "missed",
                        "sndr_stretch": "stretch", "sndr_transistor": "pending"}
    assert table["sndr_transistor"].startswith("| sndr_transistor |  |  | schematic | not run | not run | not run | not run |")


@pytest.mark.parametrize("swap", [False, True])
def test_modulator_table_picks_the_worst_corner(tmp_path, swap):
    # the worst must not depend on which corner holds it
    bench = write_case(tmp_path) / "spec" / "modulator"
    if swap:
        (bench / "tt").rename(bench / "swap")
        (bench / "fast_hot").rename(bench / "tt")
        (bench / "swap").rename(bench / "fast_hot")
    assert run(tmp_path) == 0
    table = rows((tmp_path / "sheet.md").read_text())
    tt, fast = ("20.28", "24.66") if not swap else ("24.66", "20.28")
    assert table["supply power, vdd and vddd"].endswith(f" | {tt} | not run | not run | {fast} | 24.66 |")
    assert table["current drawn from vrefn at +0.5 FS"].endswith(" | -131 |")
    assert table["clk to dout, least delay"].endswith(" | 24.75 |")
    assert table["clk to dout, largest delay"].endswith(" | 48.25 |")


def test_modulator_table_names_the_level_and_the_integrator_peaks(tmp_path):
    write_case(tmp_path)
    assert run(tmp_path) == 0
    text = (tmp_path / "sheet.md").read_text()
    assert "centred on the positive peak of the -6 dBFS sine, where the input is +0.5 FS" in text
    assert "vrefp and vrefn swap their figures" in text
    table = rows(text)
    assert table["differential input over the record, least"].endswith(" | 0.485 | not run | not run | 0.485 | 0.485 |")
    assert table["integrator 1 output at the end of p2, largest differential"].endswith(
        " | 0.31 | not run | not run | 0.325 | 0.325 |")
    assert table["integrator 2 output at the end of p2, largest differential"].endswith(" | 0.245 | not run | not run | 0.26 | 0.26 |")
    assert table["integrator 1 output at the end of p2, highest single side"].endswith(" | 0.76 |")


def test_modulator_table_refuses_a_run_without_the_input_level(tmp_path):
    # a run of the deck that recorded the rising slope of the sine printed no input level
    log = write_case(tmp_path) / "spec" / "modulator" / "fast_hot" / "run.log"
    log.write_text("\n".join(line for line in log.read_text().splitlines() if not line.startswith("input_")) + "\n")
    assert run(tmp_path) == 1


def test_modulator_table_marks_missing_corners_and_figures(tmp_path):
    # a run whose post script did not run has the deck's figures alone
    bench = write_case(tmp_path) / "spec" / "modulator"
    log = bench / "fast_hot" / "run.log"
    log.write_text("\n".join(line for line in log.read_text().splitlines() if not line.startswith("vcm_")) + "\n")
    (bench / "tt" / "post.log").unlink()
    assert run(tmp_path) == 0
    table = rows((tmp_path / "sheet.md").read_text())
    assert table["current drawn from vcm at +0.5 FS"].endswith(" | -4 | not run | not run | no figure | -4 |")
    assert table["clk to dout, largest delay"].endswith(" | no figure | not run | not run | 40.5 | 40.5 |")


@pytest.mark.parametrize("part, change", [
    ("spec/values.csv", lambda text: text.replace("20.28", "n/a")),
    ("spec/modulator/tt/run.log", lambda text: text.replace("power_uw = 2.028000e+01", "power_uw = nan")),
    ("spec/modulator/tt/post.log", lambda text: text.replace("clk_to_dout_largest_ns = 48.25", "clk_to_dout_largest_ns = ")),
    ("report.json", lambda text: text.replace('"status": "pass"', '"status": "passed"', 1)),
    ("report.json", lambda text: text[:200]),
    ("report.json", lambda text: text.replace('{"name": "power", "status": "pass", "text": "20.28 uW (at most 25) at tt"},', "")),
])
def test_garbled_input_fails(tmp_path, part, change):
    folder = write_case(tmp_path)
    path = folder / part
    path.write_text(change(path.read_text()))
    assert run(tmp_path) == 1


@pytest.mark.parametrize("part", ["report.json", "spec/values.csv", "spec/modulator/tt/run.log", "spec/modulator"])
def test_missing_input_fails(tmp_path, part):
    folder = write_case(tmp_path)
    path = folder / part
    if part == "spec/modulator":
        shutil.rmtree(path)
    else:
        path.unlink()
    assert run(tmp_path) == 1


def test_missing_markers_fail(tmp_path):
    write_case(tmp_path)
    (tmp_path / "sheet.md").write_text(f"# Sheet\n\n{results_table.RESULTS[0]}\n{results_table.RESULTS[1]}\n")
    assert run(tmp_path) == 1


def test_unknown_corner_fails():
    with pytest.raises(ValueError):
        results_table.corner_of("nokit_corner")


def test_extracted_blocks_name_themselves_in_the_source(tmp_path):
    folder = write_case(tmp_path)
    values = results_table.read_values(folder / "spec" / "values.csv")
    statuses, verdict = results_table.read_statuses(folder / "report.json")
    assert verdict == "OPEN"
    text = results_table.table(values, {}, statuses, "integrator 1")
    assert "| power |  | uW | schematic, integrator 1 extracted |" in text


def test_case_report_is_json():
    assert json.loads((CASE / "report.json").read_text())["checks"]["spec"]["items"]


def write_other_report(folder, rows):
    other = folder / "other"
    (other / "spec").mkdir(parents=True)
    items = [{"name": name, "status": "pass", "text": "met"} for name in rows]
    (other / "report.json").write_text(json.dumps(
        {"verdict": "PASS", "checks": {"spec": {"items": items, "notes": []}}}))
    (other / "spec" / "values.csv").write_text(
        "row,where,value,unit,netlist\n" + "".join(f"{name},slow_cold vincm=0.5,0.15,%FS,schematic\n" for name in rows))
    return other / "report.json"


def test_other_configuration_joins_the_table(tmp_path):
    write_case(tmp_path)
    other = write_other_report(tmp_path, ["dc_input_cm"])
    arguments = [str(tmp_path / "run" / "report.json"), str(tmp_path / "limits.toml"), "--document",
                 str(tmp_path / "sheet.md"), "--run", "a test", "--also", str(other)]
    assert results_table.main(arguments) == 0
    text = (tmp_path / "sheet.md").read_text()
    line = rows(text)["dc_input_cm"]
    assert "| 0.15 |" in line and line.endswith("| met |")
    assert "and other ended SIGNOFF PASS" in text


def test_other_configuration_may_not_repeat_a_row(tmp_path):
    write_case(tmp_path)
    other = write_other_report(tmp_path, ["power"])
    arguments = [str(tmp_path / "run" / "report.json"), str(tmp_path / "limits.toml"), "--document",
                 str(tmp_path / "sheet.md"), "--run", "a test", "--also", str(other)]
    assert results_table.main(arguments) != 0


def test_row_without_value_is_marked(tmp_path):
    write_case(tmp_path)
    other = tmp_path / "other"
    (other / "spec").mkdir(parents=True)
    (other / "report.json").write_text(json.dumps({"verdict": "FAIL", "checks": {"spec": {"items": [
        {"name": "ota1_phase_margin", "status": "error", "text": "1 of 4 runs gave no value"}], "notes": []}}}))
    (other / "spec" / "values.csv").write_text("row,where,value,unit,netlist\nota1_phase_margin,tt,98.2,deg,schematic\n")
    arguments = [str(tmp_path / "run" / "report.json"), str(tmp_path / "limits.toml"), "--document",
                 str(tmp_path / "sheet.md"), "--run", "a test", "--also", str(other / "report.json")]
    assert results_table.main(arguments) == 0
    assert rows((tmp_path / "sheet.md").read_text())["ota1_phase_margin"].endswith("| no value |")
