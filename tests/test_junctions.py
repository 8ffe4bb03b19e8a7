"""Junctions of merged extracted devices"""

from pathlib import Path

import pytest

from scripts import junctions

CASES = Path(__file__).parent / "cases"
MERGED = (CASES / "junctions_merged.spice").read_text()
UNMERGED = (CASES / "junctions_unmerged.spice").read_text()
NMOS, PMOS = "sg13_lv_nmos", "sg13_lv_pmos"


def fitted_keys(text, name):
    return next(keys for _, found, _, _, keys in junctions.devices(text) if found == name)


def test_totals_of_the_fingers():
    totals = junctions.junction_totals(UNMERGED)

    # the swapped switch finger puts its source side on a
    assert totals["a", NMOS]["area"] == pytest.approx(0.5e-12)
    assert totals["a", NMOS]["perimeter"] == pytest.approx(4.0e-6)
    assert totals["b", NMOS]["area"] == pytest.approx(0.3e-12)
    assert totals["a", PMOS]["area"] == pytest.approx(1.2e-12)
    assert totals["vdd", PMOS]["area"] == pytest.approx(1.657e-12)
    assert totals["vdd", PMOS]["perimeter"] == pytest.approx(9.88e-6)


def test_merged_netlist_differs_from_its_fingers():
    found = junctions.differences(MERGED, UNMERGED)
    nets = {line.split()[0] for line in found}
    assert nets == {"a", "b", "vdd"}
    assert any(line.startswith("a sg13_lv_nmos area 6e-13") for line in found)


def test_fit_takes_the_mean_of_the_fingers_with_their_orientation():
    text = junctions.fit(MERGED, UNMERGED)
    switch = fitted_keys(text, "X0")
    assert switch["ad"] == pytest.approx(0.25e-12)
    assert switch["pd"] == pytest.approx(2.0e-6)
    assert switch["as"] == pytest.approx(0.15e-12)
    assert switch["ps"] == pytest.approx(1.0e-6)
    mirror = fitted_keys(text, "X1")
    assert mirror["ad"] == pytest.approx(0.4e-12)
    assert mirror["as"] == pytest.approx(0.3e-12)
    assert mirror["m"] == 4
    assert junctions.differences(text, UNMERGED) == []

    # an unmerged device and the capacitors keep their lines
    assert "X2 b bias vdd vdd sg13_lv_pmos ad=0.204p pd=1.88u as=57f ps=0.68u w=0.6u l=0.13u" in text
    assert "C1 a b 0.2f" in text


def test_refuses_fingers_that_do_not_add_up():
    with pytest.raises(ValueError, match="M=4 but 3 fingers"):
        junctions.fit(MERGED, UNMERGED.replace("X5 a bias", "* X5 a bias"))
    with pytest.raises(ValueError, match="fingers without a merged device: X6"):
        junctions.fit(MERGED.replace("X2 b bias", "* X2 b bias"), UNMERGED)
    with pytest.raises(ValueError, match="matches no device"):
        junctions.fit(MERGED.replace("l=0.5u M=4", "l=0.4u M=4"), UNMERGED)


def test_refuses_a_garbled_netlist():
    with pytest.raises(ValueError, match="X3 has no pd"):
        junctions.junction_totals(UNMERGED.replace("ad=0.2p pd=1.2u", "ad=0.2p"))
    with pytest.raises(ValueError, match="not a SPICE number"):
        junctions.junction_totals(UNMERGED.replace("as=0.2p ps=1.4u w=1u l=0.13u\n", "as=0.2q ps=1.4u w=1u l=0.13u\n"))
    with pytest.raises(ValueError, match="no MOS device"):
        junctions.junction_totals("* empty\n.subckt cell a\nC0 a 0 1f\n.ends\n")


def test_command_writes_and_checks(tmp_path, capsys):
    out = tmp_path / "cell_extracted.spice"
    merged, unmerged = str(CASES / "junctions_merged.spice"), str(CASES / "junctions_unmerged.spice")
    assert junctions.main(["fit", merged, unmerged, str(out)]) == 0
    assert junctions.main(["check", str(out), unmerged]) == 0
    assert "match the unmerged extraction" in capsys.readouterr().out

    # the merged netlist as Magic writes it, and a missing file
    assert junctions.main(["check", merged, unmerged]) == 1
    assert "totals differ" in capsys.readouterr().err
    assert junctions.main(["check", str(tmp_path / "missing.spice"), unmerged]) == 1
    assert "missing.spice" in capsys.readouterr().err
