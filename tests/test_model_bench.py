"""Model bench, model runs and self-test comparison tests"""

import math
import shutil

import pytest

from model.bench import model_sndr, read_parameters, render, write_parameters
from model.simulate import read_bits, selftest
from model.testmode import model_difference

NEEDS_ICARUS = pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus Verilog is not installed")
NOMINAL = {"vrefp": 0.9, "vrefn": 0.3}


def test_render_puts_the_corner_after_the_title(tmp_path):
    (tmp_path / "decks").mkdir()
    deck = tmp_path / "decks" / "block.sp"
    deck.write_text("block title\n.include ../network.inc\n.include /abs/other.inc\nr1 a 0 1k\n.end\n")
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt ota inp inn\n.ends\n")
    lines = render(deck, "/run/header.spice", cells).splitlines()
    assert lines[:3] == ["block title", ".include /run/header.spice", f".include {cells}"]
    assert lines[3] == f".include {tmp_path / 'network.inc'}"
    assert lines[4] == ".include /abs/other.inc"


def test_render_leaves_out_a_block_that_the_cells_give(tmp_path):
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / "integrator1.spice").write_text(".subckt integrator1 a b\n.ends integrator1\n")
    (tmp_path / "spice" / "integrator2.spice").write_text(".subckt integrator2 a b\n.ends integrator2\n")
    deck = tmp_path / "top.sp"
    deck.write_text("top\n.include spice/integrator1.spice\n.include spice/integrator2.spice\n.end\n")
    cells = tmp_path / "cells.spice"
    cells.write_text("* extracted\n.subckt integrator1 a b\nC0 a b 1f\n.ends\n")
    lines = render(deck, "/run/header.spice", cells).splitlines()
    assert lines[3] == "* spice/integrator1.spice: from the cells of the netlist"
    assert lines[4] == f".include {tmp_path / 'spice' / 'integrator2.spice'}"


def test_parameter_file_round_trip(tmp_path):
    path = write_parameters(tmp_path, {"gain1": 783.4, "tau1_ns": 22.25, "noise_rms": 1.841e-4})
    assert read_parameters(path) == {"gain1": 783.4, "tau1_ns": 22.25, "noise_rms": 1.841e-4}


def test_parameter_file_refuses_garbled_lines(tmp_path):
    path = tmp_path / "model_parameters.txt"
    path.write_text("gain1 = 783.4\ntau1_ns 22.25\n")
    with pytest.raises(ValueError, match="cannot read"):
        read_parameters(path)
    path.write_text("gain1 = nan\n")
    with pytest.raises(ValueError, match="not finite"):
        read_parameters(path)
    with pytest.raises(ValueError, match="no such file"):
        read_parameters(tmp_path / "missing.txt")


def test_bits_must_be_complete_and_binary(tmp_path):
    path = tmp_path / "bits.txt"
    path.write_text("1\n0\n1\n1\n")
    assert read_bits(path, 4).tolist() == [1, -1, 1, 1]
    with pytest.raises(ValueError, match="3 are expected"):
        read_bits(path, 3)
    path.write_text("1\nx\n1\n1\n")
    with pytest.raises(ValueError, match="not 0 or 1"):
        read_bits(path, 4)


@pytest.mark.parametrize("transistor, model, expected", [
    ({"count_short": 32, "count_low": 24, "count_high": 40}, {"count_short": 32, "count_low": 25, "count_high": 37}, 3),
    ({"count_short": 32, "count_low": 25, "count_high": 37}, {"count_short": 32, "count_low": 24, "count_high": 40}, 3),
    ({"count_short": 30, "count_low": 24, "count_high": 40}, {"count_short": 32, "count_low": 24, "count_high": 40}, 2),
])
def test_model_difference_is_the_largest(transistor, model, expected):
    assert model_difference(transistor, model) == expected


def test_model_difference_refuses_a_missing_count():
    with pytest.raises(ValueError, match="count_high"):
        model_difference({"count_short": 32, "count_low": 24}, {"count_short": 32, "count_low": 24, "count_high": 40})


@NEEDS_ICARUS
def test_model_self_test_gives_the_nominal_counts(tmp_path):
    counts = selftest(tmp_path, {}, 0.1)
    assert counts == {"count_short": 32, "count_low": 24, "count_high": 40, "pass": 1}


@NEEDS_ICARUS
def test_model_self_test_follows_the_tie_capacitor(tmp_path):
    # unit 0 at two fifths of Cs1 ties the input to 0.4 of full scale, 19.2 and 44.8 ones in 64
    counts = selftest(tmp_path, {"cs1_unit0_ff": 500.2, "noise_rms": 0}, 0.1)
    assert abs(counts["count_low"] - 19.2) <= 1
    assert abs(counts["count_high"] - 44.8) <= 1


@NEEDS_ICARUS
def test_model_sndr_of_white_input_noise(tmp_path):
    # with 2 mV rms a sample the noise sets SNDR: A^2 / 2 against sigma^2 / OSR
    sigma = 2e-3
    amplitude = 0.6 * 10 ** (-6 / 20)
    expected = 10 * math.log10(amplitude ** 2 / 2 / (sigma ** 2 / 128))
    sndr, spread, peaks = model_sndr(tmp_path, {**NOMINAL, "noise_rms": sigma}, seeds=(1, 2))
    print(f"model SNDR {sndr:.2f} dB against {expected:.2f} dB")
    assert sndr == pytest.approx(expected, abs=1.0)
    assert spread[0] <= sndr <= spread[1]
    assert 0.25 < peaks["y1_peak"] < 0.45
