"""Plot script tests"""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from PIL import Image

ROOT = Path(__file__).resolve().parent.parent
TITLE = "schematic at tt, a test run"


def write_wave(path, names=("v(clk)", "v(dout)", "y1", "y2"), clock=True):
    time = np.linspace(0, 20e-6, 400)
    lines = [" time " + " ".join(names)]
    for value in time:
        # a clock of 2 us, then sines of rising frequency
        levels = [np.sin(index * 1e6 * value) for index, _ in enumerate(names)]
        levels[0] = 1.2 * (value % 2e-6 < 1e-6) if clock else 0.0
        lines.append(f" {value:.8e}" + "".join(f" {level:.8e}" for level in levels))
    path.write_text("\n".join(lines) + "\n")


def write_spectrum(path):
    frequency = np.arange(2049) * 125.0
    level = np.where(np.arange(2049) == 5, -6.0, -120.0)
    np.savetxt(path, np.column_stack([frequency, level]), delimiter=",", header="frequency_hz,level_dbfs", comments="")


def plot(command, tmp_path):
    print("running", " ".join(command))
    return subprocess.run([sys.executable, *command], cwd=ROOT, capture_output=True, text=True)


def test_waveform_plot(tmp_path):
    write_wave(tmp_path / "wave.txt")
    result = plot(["-m", "scripts.plot_waveform", str(tmp_path / "wave.txt"), str(tmp_path / "wave.png"), TITLE], tmp_path)
    assert result.returncode == 0, result.stderr
    assert Image.open(tmp_path / "wave.png").size == (700, 550)


@pytest.mark.parametrize("names, title, message", [
    (("v(clk)", "v(dout)", "y1"), TITLE, "no vector 'y2'"),
    (("v(clk)", "v(dout)", "y1", "y2"), " ", "needs a title"),
])
def test_waveform_plot_refuses(tmp_path, names, title, message):
    write_wave(tmp_path / "wave.txt", names)
    result = plot(["-m", "scripts.plot_waveform", str(tmp_path / "wave.txt"), str(tmp_path / "wave.png"), title], tmp_path)
    assert result.returncode != 0 and message in result.stderr
    assert not (tmp_path / "wave.png").exists()


def test_waveform_plot_needs_clock_edges(tmp_path):
    write_wave(tmp_path / "wave.txt", clock=False)
    result = plot(["-m", "scripts.plot_waveform", str(tmp_path / "wave.txt"), str(tmp_path / "wave.png"), TITLE], tmp_path)
    assert result.returncode != 0 and "no rising clk edge" in result.stderr
    assert not (tmp_path / "wave.png").exists()


def test_spectrum_plot(tmp_path):
    write_spectrum(tmp_path / "spectrum.csv")
    result = plot(["-m", "scripts.plot_spectrum", str(tmp_path / "spectrum.csv"), str(tmp_path / "spectrum.png"), TITLE], tmp_path)
    assert result.returncode == 0, result.stderr
    assert Image.open(tmp_path / "spectrum.png").size == (600, 350)


@pytest.mark.parametrize("missing, title, message", [(True, TITLE, "no spectrum"), (False, "", "needs a title")])
def test_spectrum_plot_refuses(tmp_path, missing, title, message):
    if not missing:
        write_spectrum(tmp_path / "spectrum.csv")
    result = plot(["-m", "scripts.plot_spectrum", str(tmp_path / "spectrum.csv"), str(tmp_path / "spectrum.png"), title], tmp_path)
    assert result.returncode != 0 and message in result.stderr
    assert not (tmp_path / "spectrum.png").exists()
