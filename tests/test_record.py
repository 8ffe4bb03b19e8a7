"""Record resumption tests"""

import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import record  # noqa: E402

from test_measure_post import write_wrdata  # noqa: E402

BENCHES = Path(__file__).resolve().parent.parent / "benches"
SAMPLES = record.PARTS * record.PART_CYCLES
TIMES = record.START_S + record.PERIOD_S * np.arange(SAMPLES)


def write_bits(path, levels):
    write_wrdata(path, ("time", TIMES), {"v(dout)": levels})


def test_part_written(tmp_path):
    (tmp_path / "part.txt").write_text("part = 3.0000000000e+00\n")
    assert record.part_written(tmp_path) == 3


@pytest.mark.parametrize("text", ["", "part = 9\n", "nothing here\n"])
def test_part_written_refuses_bad_files(tmp_path, text):
    (tmp_path / "part.txt").write_text(text)
    with pytest.raises(ValueError):
        record.part_written(tmp_path)


def test_resume_commands_run_the_remaining_parts():
    commands = record.resume_commands(5)
    assert commands.startswith("set num_threads=1\nsnload resume.sp record.snap\n")
    assert commands.count("stop when time >") == 2
    assert "bits_from_5.txt" in commands and "bits_from_0.txt" not in commands
    assert commands.rstrip().endswith("quit")


def test_merge_takes_each_sample_from_the_latest_run(tmp_path):
    # the first run reads 1.2 throughout, but only up to part 3 is valid; the resumed run reads 0
    write_bits(tmp_path / "bits_from_0.txt", np.full(SAMPLES, 1.2))
    write_bits(tmp_path / "bits_from_3.txt", np.zeros(SAMPLES))
    record.merge(tmp_path)
    table = record.read_wrdata(tmp_path / "bits.txt")
    levels = record.only_vector(table)
    boundary = 3 * record.PART_CYCLES
    assert levels.size == SAMPLES
    assert np.all(levels[:boundary] == 1.2) and np.all(levels[boundary:] == 0)


def test_merge_needs_bits(tmp_path):
    with pytest.raises(ValueError, match="no bits_from"):
        record.merge(tmp_path)


def test_record_deck_shares_the_sine_and_the_window():
    source = (BENCHES / "modulator_sine.inc").read_text()
    deck = (BENCHES / "modulator_record.sp").read_text()
    print("checking the record deck against modulator_sine.inc and scripts/record.py")
    for name in ("modulator.sp", "modulator_record.sp"):
        assert re.search(r"^\.include modulator_sine\.inc$", (BENCHES / name).read_text(), re.M), name

    # the resumed parts must continue on the grid of the first run
    period = float(re.search(r"period=([0-9.]+)u\b", source).group(1)) * 1e-6
    start = float(re.search(r"start=\{([0-9.]+)\*period\}", source).group(1)) * period
    assert record.PERIOD_S == pytest.approx(period, rel=1e-12)
    assert record.START_S == pytest.approx(start, rel=1e-12)
    assert f"stop={{start+{SAMPLES - 1}*period}}" in deck
    assert f"part_length={{{record.PART_CYCLES}*period}}" in deck
