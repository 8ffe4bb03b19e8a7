"""wrdata reader tests"""

import math
from pathlib import Path

import numpy as np
import pytest

from measure import read_wrdata

CASES = Path(__file__).parent / "cases"


def test_reads_transient_columns():
    table = read_wrdata(CASES / "measure_wrdata_tran.txt")
    assert list(table) == ["time", "y1", "v(a)"]
    assert table["time"][-1] == pytest.approx(4e-6)

    # compare with the RC charge of 1 us from the 1 V step at 1 us
    assert table["v(a)"][-1] == pytest.approx(1.0)
    assert table["y1"][-1] == pytest.approx(-math.exp(-3.0), abs=1e-3)


def test_reads_complex_pairs():
    table = read_wrdata(CASES / "measure_wrdata_ac.txt")
    assert list(table) == ["frequency", "t", "v(b)"]
    assert np.iscomplexobj(table["t"])

    # compare with the 1 us RC low-pass
    frequency = table["frequency"]
    expected = 1 / (1 + 2j * np.pi * frequency * 1e-6)
    assert np.allclose(table["t"], expected, rtol=1e-6)


def test_rejects_file_without_single_scale():
    with pytest.raises(ValueError, match="wr_singlescale"):
        read_wrdata(CASES / "measure_wrdata_pairs.txt")


@pytest.mark.parametrize(
    "text, message",
    [
        ("", "empty"),
        ("   \n\n", "empty"),
        (" 0.0 1.0\n 1.0 2.0\n", "wr_vecnames"),
        (" time v(a)\n", "no data"),
        (" time v(a)\n 0.0 1.0\n 1.0 2.0 3.0\n", "columns"),
        (" time v(a)\n 0.0 1.0\n 1.0 x2.0\n", "cannot parse"),
        (" time v(a)\n 0.0 1.0\n\n 1.0 2.0\n", "columns"),
        (" time v(a)\n 0.0 nan\n", "not finite"),
        (" time v(b) - v(a)\n 0.0 1.0\n", "columns"),
    ],
)
def test_rejects_bad_file(tmp_path, text, message):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(ValueError, match=message):
        read_wrdata(path)


def test_rejects_missing_file(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        read_wrdata(tmp_path / "absent.txt")
