"""Crossing-corner table tests"""

import pytest

from measure import crossings

MET = """settling tt vincm=0.5: icint_p_max=9.1587e-07, peak_output_ua=26.911, time_us=0.49061
row settling, met on the schematic: 0.490612 us (at most 0.8) at tt vincm=0.5
comparator tt: tdec_max_ns=2.0986, dx=7.7286e-08..1.2, check_failures=0
row comparator_decisions, met on the schematic: 0 (at most 0) at tt
Not a sign-off. Schematic of bias; runs in /tmp/x/spec
signoff sim exit status 0
"""

MISSED = """tgate slow_cold vdd=0.5: ron_max_kohm=810.57, ron_at_0v6_kohm=9.9225
row tgate_resistance, missed on the schematic: 810.573 kOhm (at most 20) at slow_cold vdd=0.5
Not a sign-off. Schematic of tgate; runs in /tmp/x/spec
signoff sim exit status 1
"""

FAILED = """passives tt: ngspice: Error: argument out of range for divide; see /tmp/x/run.log
Not a sign-off. Configured netlists; runs in /tmp/x/spec
signoff sim exit status 1
"""

CORNERS = {"tt": (250.0, 2680.0), "passives_wcs": (275.0, 2920.0), "passives_bcs": (225.0, 2440.0),
           "slow_cold": (275.0, 2930.0), "slow_cold_bcs": (225.0, 2450.0),
           "fast_hot_wcs": (275.0, 2900.0), "fast_hot": (225.0, 2420.0)}


def write_log(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


def passive_line(corner, capacitor, resistor):
    figures = {"r_rsil_ohm": resistor / 30, "r_rppd_ohm": resistor, "r_rhigh_ohm": resistor * 6, "ids_input_a_ua": 4.2,
               "c_unit_a_ff": capacitor, "c_dac_ff": capacitor * 0.8, "c_decouple_ff": capacitor * 0.39, "c_wire_ff": capacitor * 0.08}
    return f"passives {corner}: " + ", ".join(f"{name}={value:.6g}" for name, value in figures.items())


def passive_log(tmp_path, corners):
    lines = [passive_line(corner, *values) for corner, values in corners.items()]
    return write_log(tmp_path, "passives.log", "\n".join(lines) + "\nNot a sign-off. x\nsignoff sim exit status 0\n")


def write_samples(tmp_path, samples):
    for index, (unit_a, unit_b, ids_a, ids_b) in enumerate(samples, 1):
        folder = tmp_path / "mismatch" / "spec" / "passives" / f"tt_sample_{index}"
        folder.mkdir(parents=True)
        figures = {"c_unit_a_ff": unit_a, "c_unit_b_ff": unit_b, "ids_input_a_ua": ids_a, "ids_input_b_ua": ids_b,
                   "ron_switch_a_kohm": 1.2 + index / 100, "ron_switch_b_kohm": 1.21 - index / 100, "c_dac_ff": 200,
                   "c_decouple_ff": 97, "c_wire_ff": 20, "r_rsil_ohm": 85, "r_rppd_ohm": 2680, "r_rhigh_ohm": 16500}
        (folder / "run.log").write_text("Circuit: x\n" + "".join(f"{name} = {value}\n" for name, value in figures.items()))
    return tmp_path / "mismatch"


def test_table_lists_met_rows(tmp_path):
    print("table of met rows")
    log = crossings.read_log(write_log(tmp_path, "met.log", MET))
    text, misses, failures = crossings.table([log])
    assert (misses, failures) == (0, 0)
    assert log.rows[0].value == pytest.approx(0.490612)
    assert log.rows[0].unit == "us" and log.rows[0].where == "tt vincm=0.5"
    assert log.rows[1].unit == "" and log.rows[1].limit == "at most 0"
    assert "| settling | tt vincm=0.5 | 0.4906 us | at most 0.8 | met (schematic) |" in text


def test_missed_row_and_failed_run_fail(tmp_path):
    print("a missed row and a failed run make the table fail")
    paths = [write_log(tmp_path, "met.log", MET), write_log(tmp_path, "missed.log", MISSED), write_log(tmp_path, "failed.log", FAILED)]
    assert crossings.main(["table", *map(str, paths)]) == 1
    logs = [crossings.read_log(path) for path in paths]
    _, misses, failures = crossings.table(logs)
    assert (misses, failures) == (1, 1)
    assert crossings.main(["table", str(paths[0])]) == 0


def test_bad_exit_with_every_row_met_fails(tmp_path):
    print("a non-zero exit with every row met counts as a failure")
    log = crossings.read_log(write_log(tmp_path, "odd.log", MET.replace("exit status 0", "exit status 2")))
    assert log.failures


@pytest.mark.parametrize("text", ["", MET.replace("signoff sim exit status 0\n", ""), MET.replace("Not a sign-off.", "Stopped."),
                                  MET.replace("row settling, met", "row settling met"), MET + "garbage\n"])
def test_garbled_or_short_log_fails(tmp_path, text):
    print("a garbled or unfinished log is refused")
    with pytest.raises(ValueError):
        crossings.read_log(write_log(tmp_path, "bad.log", text))


def test_missing_log_fails(tmp_path):
    print("a missing log is refused")
    assert crossings.main(["table", str(tmp_path / "none.log")]) == 1


def test_passives_follow_corners(tmp_path):
    print("passives in corner order and moving samples pass")
    samples = write_samples(tmp_path, [(249.9, 250.3, 4.20, 4.25), (250.1, 250.0, 4.22, 4.18)])
    assert crossings.main(["passives", str(passive_log(tmp_path, CORNERS)), str(samples)]) == 0


@pytest.mark.parametrize("swap", [("passives_wcs", "passives_bcs"), ("slow_cold", "slow_cold_bcs"), ("fast_hot", "fast_hot_wcs")])
def test_swapped_passive_corner_fails(tmp_path, swap):
    print(f"capacitors of {swap[0]} and {swap[1]} swapped")
    corners = dict(CORNERS)
    corners[swap[0]], corners[swap[1]] = CORNERS[swap[1]], CORNERS[swap[0]]
    samples = write_samples(tmp_path, [(249.9, 250.3, 4.20, 4.25), (250.1, 250.0, 4.22, 4.18)])
    log = crossings.read_log(passive_log(tmp_path, corners))
    _, faults = crossings.passives(log, samples, "tt", "passives_wcs", "passives_bcs",
                                   [("slow_cold", "slow_cold_bcs"), ("fast_hot_wcs", "fast_hot")])
    assert any("c_unit_a_ff" in fault for fault in faults)


def test_resistor_without_corner_fails(tmp_path):
    print("a resistor that keeps its value at every corner")
    corners = {corner: (capacitor, 2680.0) for corner, (capacitor, _) in CORNERS.items()}
    samples = write_samples(tmp_path, [(249.9, 250.3, 4.20, 4.25), (250.1, 250.0, 4.22, 4.18)])
    log = crossings.read_log(passive_log(tmp_path, corners))
    _, faults = crossings.passives(log, samples, "tt", "passives_wcs", "passives_bcs", [("slow_cold", "slow_cold_bcs")])
    assert any("r_rppd_ohm" in fault for fault in faults)


def test_samples_without_mismatch_fail(tmp_path):
    print("identical mismatch samples")
    samples = write_samples(tmp_path, [(250.0, 250.0, 4.2, 4.2), (250.0, 250.0, 4.2, 4.2)])
    assert crossings.main(["passives", str(passive_log(tmp_path, CORNERS)), str(samples)]) == 1


def test_missing_sample_figure_fails(tmp_path):
    print("a sample without its capacitor figure")
    samples = write_samples(tmp_path, [(249.9, 250.3, 4.20, 4.25), (250.1, 250.0, 4.22, 4.18)])
    run = samples / "spec" / "passives" / "tt_sample_2" / "run.log"
    run.write_text(run.read_text().replace("c_unit_a_ff", "c_unit_x"))
    assert crossings.main(["passives", str(passive_log(tmp_path, CORNERS)), str(samples)]) == 1


def test_missing_corner_fails(tmp_path):
    print("the passives log lacks a corner")
    corners = {corner: values for corner, values in CORNERS.items() if corner != "passives_bcs"}
    samples = write_samples(tmp_path, [(249.9, 250.3, 4.20, 4.25), (250.1, 250.0, 4.22, 4.18)])
    assert crossings.main(["passives", str(passive_log(tmp_path, corners)), str(samples)]) == 1
