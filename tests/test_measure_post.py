"""Bench post script tests"""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from ideal_modulator import modulate, modulate_with_states

from measure import post, sndr_db

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 1 / 512e3
VDD = 1.08


def write_wrdata(path, scale, columns):
    """Write a file as ngspice wrdata does with wr_vecnames and wr_singlescale."""
    names = [scale[0]]
    data = [scale[1]]
    for name, values in columns.items():
        if np.iscomplexobj(values):
            names += [name, name]
            data += [values.real, values.imag]
        else:
            names.append(name)
            data.append(values)
    lines = [" " + "".join(f"{name:<17}" if len(name) < 17 else f"{name} " for name in names)]
    for row in np.column_stack(data):
        lines.append("".join(f"{value: .8e} " for value in row))
    path.write_text("\n".join(lines) + "\n")


def write_bits(path, inputs, start=256):
    bits = modulate(inputs)[start:]
    time = (np.arange(bits.size) + 1000) * PERIOD
    write_wrdata(path, ("time", time), {"v(dout)": VDD / 2 + VDD / 2 * bits})


def run_post(folder, bench, monkeypatch, capsys, vdd=VDD):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", str(vdd))
    code = post.main([bench])
    output = capsys.readouterr()
    figures = {}
    for line in output.out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return code, figures, output.err


def test_modulator_record_bench(tmp_path, monkeypatch, capsys):
    inputs = 0.5 * np.sin(2 * np.pi * 5 * np.arange(-256, 4096) / 4096)
    write_bits(tmp_path / "bits.txt", inputs)
    code, figures, _ = run_post(tmp_path, "modulator_record", monkeypatch, capsys)
    assert code == 0

    # compare with a direct measurement of the same bits
    expected = sndr_db(modulate(inputs)[256:], 5, 128)
    assert figures["sndr_db"] == pytest.approx(expected, abs=1e-4)
    assert 75 < figures["sndr_db"] < 88

    spectrum = np.loadtxt(tmp_path / "spectrum.csv", delimiter=",", skiprows=1)
    assert spectrum.shape == (2049, 2)
    assert spectrum[5, 0] == pytest.approx(625.0)
    assert spectrum[5, 1] == pytest.approx(-6.0, abs=0.3)


def test_modulator_record_bench_checks_the_record(tmp_path, monkeypatch, capsys):
    inputs = 0.5 * np.sin(2 * np.pi * 5 * np.arange(-256, 4000) / 4096)
    write_bits(tmp_path / "bits.txt", inputs)
    code, _, error = run_post(tmp_path, "modulator_record", monkeypatch, capsys)
    assert code == 1 and "4000 samples" in error

    # sample twice per clock cycle
    bits = modulate(np.zeros(4096))
    time = np.arange(4096) * PERIOD / 2
    write_wrdata(tmp_path / "bits.txt", ("time", time), {"v(dout)": VDD / 2 + VDD / 2 * bits})
    code, _, error = run_post(tmp_path, "modulator_record", monkeypatch, capsys)
    assert code == 1 and "clock period" in error


DC_CELLS = """* integrator 1 as an extraction gives it, with one dummy unit
.subckt integrator1 vinp vinn y1p y1n vss
X0 vss vss cap_cmim l=12.86u w=12.86u
""" + "".join(f"X{index} tp b{0 if index == 1 else 1}p cap_cmim l=12.86u w=12.86u\n" for index in range(1, 5)) + \
    "".join(f"X{index} tn b{0 if index == 5 else 1}n cap_cmim w=12.86u l=12.86u\n" for index in range(5, 9)) + \
    "".join(f"X{index} vgp y1p cap_cmim l=12.86u w=12.86u\nX{index + 20} vgn y1n cap_cmim l=12.86u w=12.86u\n"
            for index in range(10, 30)) + ".ends\n"


def write_dc_record(folder, low, high, settle_low=36, cycles=36, columns=None, cells=DC_CELLS):
    """The dc deck's states.txt: 36 cycles at each level, one sample at the end of every cycle."""
    inputs = np.r_[np.full(200, low), np.full(settle_low, low), np.full(cycles, high)]
    bits, states = modulate_with_states(inputs)
    keep = slice(200, None)
    time = (np.arange(inputs.size - 200) + 14) * PERIOD - 20e-9
    table = {
        "v(dout)": VDD / 2 + VDD / 2 * bits[keep],
        "y1": states[keep, 0],
        "y2": states[keep, 1],
        "vin": 0.6 * inputs[keep],
    }
    table.update(columns or {})
    write_wrdata(folder / "states.txt", ("time", time), {name: value for name, value in table.items() if value is not None})
    if cells is not None:
        (folder / "cells.spice").write_text(cells)


def run_dc(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_VREFP", "0.9")
    monkeypatch.setenv("SIGNOFF_VREFN", "0.3")
    return run_post(folder, "dc", monkeypatch, capsys)


@pytest.mark.parametrize("low, high", [(-0.497, 0.5), (-0.5, 0.492)])
def test_dc_bench_reports_the_worse(tmp_path, monkeypatch, capsys, low, high):
    write_dc_record(tmp_path, low, high)
    code, figures, _ = run_dc(tmp_path, monkeypatch, capsys)
    assert code == 0
    assert figures["cycles_low"] == figures["cycles_high"] == 32

    # the states take the quantisation residual out of a 32-cycle count
    expected_low = 100 * abs(low + 0.5)
    expected_high = 100 * abs(high - 0.5)
    assert figures["error_low_pct"] == pytest.approx(expected_low, abs=0.01)
    assert figures["error_high_pct"] == pytest.approx(expected_high, abs=0.01)
    assert figures["error_pct"] == max(figures["error_low_pct"], figures["error_high_pct"])


def test_dc_bench_counts_the_cycles_after_settling(tmp_path, monkeypatch, capsys):
    # 0.492 FS leaves the state of the 40-cycle record far from where it began
    write_dc_record(tmp_path, -0.5, 0.492, cycles=44)
    code, figures, _ = run_dc(tmp_path, monkeypatch, capsys)
    assert code == 0
    assert figures["cycles_low"] == 32 and figures["cycles_high"] == 40
    assert figures["count_error_high_pct"] > 3
    assert figures["error_high_pct"] == pytest.approx(0.8, abs=0.01)


@pytest.mark.parametrize("columns, cells, message", [
    ({"y1": None}, DC_CELLS, "y1"),
    ({"y1": np.full(72, np.nan)}, DC_CELLS, "not finite"),
    ({"vin": np.full(72, 0.1)}, DC_CELLS, "no level"),
    ({}, None, "cells.spice"),
    ({}, DC_CELLS.replace("vgp y1p", "vgp y1x"), "no cap_cmim"),
])
def test_dc_bench_refuses_a_bad_record(tmp_path, monkeypatch, capsys, columns, cells, message):
    write_dc_record(tmp_path, -0.5, 0.5, columns=columns, cells=cells)
    code, _, error = run_dc(tmp_path, monkeypatch, capsys)
    assert code == 1 and message in error


def test_first_integrator_gain_takes_the_wire_couplings(tmp_path):
    # a MIM unit of 12.86 um by 12.86 um at 1.5 fF/um2 and 40 aF/um of edge
    unit = 1.5e-3 * 12.86e-6**2 + 40e-12 * 4 * 12.86e-6
    cells = tmp_path / "cells.spice"
    cells.write_text(DC_CELLS)
    assert post.first_integrator_gain(cells) == pytest.approx(0.2, rel=1e-12)

    # same-side couplings add, cross couplings subtract
    couplings = "C1 b0p tp 10f\nC2 b1n tp 4f\nC3 y1p vgp 50f\nC4 vgn y1p 20f\n"
    cells.write_text(DC_CELLS.replace(".ends", couplings + ".ends"))
    expected = (4 * unit + 3e-15) / (20 * unit + 15e-15)
    assert post.first_integrator_gain(cells) == pytest.approx(expected, rel=1e-9)
    assert expected < 0.2


def test_dc_bench_needs_32_cycles_a_level(tmp_path, monkeypatch, capsys):
    write_dc_record(tmp_path, -0.5, 0.5, settle_low=20)
    code, _, error = run_dc(tmp_path, monkeypatch, capsys)
    assert code == 1 and "fewer than 32" in error


def test_settling_bench(tmp_path, monkeypatch, capsys):
    # p2d high from 100 ns to 905 ns and p2 falling at 900 ns, first-order step of 50 ns from the p2d rise
    tau, rise, fall = 50e-9, 100e-9, 900e-9
    time = np.linspace(0, 1e-6, 20001)
    phase = np.where((time > rise - 5.5e-9) & (time < fall + 0.5e-9), VDD, 0.0)
    delayed = np.where((time > rise - 0.5e-9) & (time < fall + 5.5e-9), VDD, 0.0)
    output = -0.2 + 0.3 * (1 - np.exp(-np.clip(time - rise, 0, None) / tau))

    # the top plates let go when p2 falls, which the window must leave out
    output += np.where(time > fall, 0.01, 0.0)
    write_wrdata(tmp_path / "settle.txt", ("time", time), {"y1": output, "v(p2)": phase, "v(p2d)": delayed})
    code, figures, _ = run_post(tmp_path, "settling", monkeypatch, capsys)
    assert code == 0

    tail = math.exp(-(fall - 5e-9 - rise) / tau)
    expected = -tau * math.log(tail + 5e-4 * (1 - tail))
    assert figures["time_us"] == pytest.approx(expected * 1e6, rel=5e-3)


STARTUP_CELLS = """* two subcircuits as the deck's netlist holds them
.subckt integrator1 vinp vinn y1p y1n vbn vss
X83 xota_fn oinp xota_tail vss sg13_lv_nmos ad=1.36p w=4u l=1u M=2
X84 vss vbn xota_tail vss sg13_lv_nmos ad=0.38p w=2u l=2u M=4
.ends
.subckt ota inp inn outp outn vbn vss
X4 vss vbn tail vss sg13_lv_nmos ad=0.38p pd=2.38u
+ w=2u l=2u m=4
X11 fn inp tail vss sg13_lv_nmos w=4u l=1u m=2
.ends
"""
TAIL1 = "@n.xdut.xint1.x84.nsg13_lv_nmos[ids]"
TAIL2 = "@n.xdut.xint2.xota.x4.nsg13_lv_nmos[ids]"


def startup_record(slow_tail="ota1", offset_on="cm2", started=True):
    """rst_n rises at 10 us and the clock toggles every whole microsecond up to 34 us.

    The phase ends fall 30 ns before each edge. One output common mode decays from
    50 mV above vcm with 2 us, the other sits 12 mV below vcm with a spike between
    phase ends. One tail current rises with 2.5 us from the release, the other holds.
    """
    time = np.linspace(0, 34e-6, 34001)
    reset = np.where(time < 10e-6, 0.0, VDD)
    clock = np.where(np.floor(time / 1e-6 + 1e-9) % 2 == 0, VDD, 0.0)
    after = np.clip(time - 10e-6, 0, None)
    decay = 0.6 + 0.05 * np.exp(-after / 2e-6)
    offset = 0.588 + np.where(np.abs(time - 20.3e-6) < 0.1e-6, 0.2, 0.0)
    common = {"cm1": decay, "cm2": offset} if offset_on == "cm2" else {"cm1": offset, "cm2": decay}
    rising = 1 - np.exp(-after / 2.5e-6)
    scale = 1.0 if started else 1e-6
    held = np.ones_like(time)
    tails = {TAIL1: 5e-6 * scale * (rising if slow_tail == "ota1" else held),
             TAIL2: 1.25e-6 * scale * (rising if slow_tail == "ota2" else held)}
    return time, {**common, "v(rst_n)": reset, "v(clk)": clock, **tails}


def write_startup(folder, columns, cells=STARTUP_CELLS):
    time = columns.pop("time")
    write_wrdata(folder / "startup.txt", ("time", time), columns)
    if cells is not None:
        (folder / "cells.spice").write_text(cells)


def band_entry(error, band):
    """Entry into the band, interpolated between the phase ends 1 us apart, in us after the release."""
    ends = np.arange(1, 25) - 0.03
    values = error(ends)
    last = np.flatnonzero(values > band)[-1]
    return ends[last] + (values[last] - band) / (values[last] - values[last + 1])


@pytest.mark.parametrize("slow_tail, offset_on", [("ota1", "cm2"), ("ota2", "cm1")])
def test_startup_bench(tmp_path, monkeypatch, capsys, slow_tail, offset_on):
    time, columns = startup_record(slow_tail, offset_on)
    write_startup(tmp_path, {"time": time, **columns})
    monkeypatch.setenv("SIGNOFF_VCM", "0.6")
    code, figures, error = run_post(tmp_path, "startup", monkeypatch, capsys)
    assert code == 0, error

    # the decaying common mode enters 20 mV near 1.9 us, the rising tail 5% of its final value near 7.6 us
    common = band_entry(lambda x: 0.05 * np.exp(-x / 2), 0.02)
    final = 1 - np.mean(np.exp(-np.array([22.97, 23.97]) / 2.5))
    tail = band_entry(lambda x: final - (1 - np.exp(-x / 2.5)), 0.05 * final)
    print(f"common mode {common:.4f} us, tail {tail:.4f} us")
    assert 1.5 < common < 2.5 and 7.0 < tail < 8.0
    assert figures["time_us"] == pytest.approx(tail, abs=1e-3)

    # the offset common mode sets the static error, and the spike between phase ends is left out
    assert figures["cm_error_mv"] == pytest.approx(12.0, abs=1e-3)
    assert figures["ota1_tail_ua"] == pytest.approx(5.0 * (final if slow_tail == "ota1" else 1), rel=1e-5)
    assert figures["ota2_tail_ua"] == pytest.approx(1.25 * (final if slow_tail == "ota2" else 1), rel=1e-5)


def test_startup_without_bias(tmp_path, monkeypatch, capsys):
    # tails of a few pA never start, so the figure is the whole record after the release
    time, columns = startup_record(started=False)
    write_startup(tmp_path, {"time": time, **columns})
    monkeypatch.setenv("SIGNOFF_VCM", "0.6")
    code, figures, error = run_post(tmp_path, "startup", monkeypatch, capsys)
    assert code == 0, error
    assert figures["time_us"] == pytest.approx(24.0, abs=1e-3)
    assert "has not started" in error and "lower bound" in error


def test_startup_common_mode_outside_at_the_end(tmp_path, monkeypatch, capsys):
    time, columns = startup_record()
    columns["cm2"] = columns["cm2"] + 0.04 * (time > 30e-6)
    write_startup(tmp_path, {"time": time, **columns})
    monkeypatch.setenv("SIGNOFF_VCM", "0.6")
    code, figures, error = run_post(tmp_path, "startup", monkeypatch, capsys)
    assert code == 0, error
    assert figures["time_us"] == pytest.approx(24.0, abs=1e-3)
    assert figures["cm_error_mv"] == pytest.approx(28.0, abs=1e-3)


def test_startup_rejects_a_wrong_device(tmp_path, monkeypatch, capsys):
    # the deck saved an input device, as after a renumbering of the layout
    time, columns = startup_record()
    columns["@n.xdut.xint1.x83.nsg13_lv_nmos[ids]"] = columns.pop(TAIL1)
    write_startup(tmp_path, {"time": time, **columns})
    monkeypatch.setenv("SIGNOFF_VCM", "0.6")
    code, figures, error = run_post(tmp_path, "startup", monkeypatch, capsys)
    assert code == 1 and not figures
    assert "x83 of integrator1 is not its tail device, which is x84" in error


@pytest.mark.parametrize("damage", ["no tail", "no cells", "no vcm", "no tail subcircuit"])
def test_startup_rejects_missing_inputs(tmp_path, monkeypatch, capsys, damage):
    time, columns = startup_record()
    cells = STARTUP_CELLS
    if damage == "no tail":
        del columns[TAIL2]
    if damage == "no cells":
        cells = None
    if damage == "no tail subcircuit":
        cells = STARTUP_CELLS.replace(".subckt ota ", ".subckt ota_copy ")
    write_startup(tmp_path, {"time": time, **columns}, cells)
    if damage != "no vcm":
        monkeypatch.setenv("SIGNOFF_VCM", "0.6")
    code, figures, error = run_post(tmp_path, "startup", monkeypatch, capsys)
    assert code == 1 and not figures
    expected = {"no tail": "one saved drain current", "no cells": "cells.spice: no such file",
                "no vcm": "SIGNOFF_VCM", "no tail subcircuit": "no subcircuit ota"}[damage]
    assert expected in error


def test_loops_bench(tmp_path, monkeypatch, capsys):
    frequency = np.logspace(0, 10, 1001)
    second_poles = {"ota1_dm": 10e6, "ota1_cm": 20e6, "ota2_dm": 50e6, "ota2_cm": 100e6}
    for name, second in second_poles.items():
        loop = 1e4 / ((1 + 1j * frequency / 1e3) * (1 + 1j * frequency / second))
        write_wrdata(tmp_path / f"{name}.txt", ("frequency", frequency), {"t": loop})
    code, figures, _ = run_post(tmp_path, "loops", monkeypatch, capsys)
    assert code == 0

    assert figures["ota1_pm_deg"] == pytest.approx(51.8, abs=0.2)
    assert figures["ota1_cm_pm_deg"] == pytest.approx(65.5, abs=0.2)
    assert figures["ota2_pm_deg"] == pytest.approx(78.9, abs=0.2)
    assert figures["ota2_cm_pm_deg"] > figures["ota2_pm_deg"]
    assert figures["ota1_ugf_mhz"] == pytest.approx(7.86, abs=0.02)
    assert set(figures) == {
        f"{loop}_{figure}"
        for loop in ("ota1", "ota1_cm", "ota2", "ota2_cm")
        for figure in ("pm_deg", "ugf_mhz")
    }


def test_loops_bench_needs_complex_data(tmp_path, monkeypatch, capsys):
    frequency = np.logspace(0, 10, 101)
    for name in ("ota1_dm", "ota1_cm", "ota2_dm", "ota2_cm"):
        write_wrdata(tmp_path / f"{name}.txt", ("frequency", frequency), {"t": 1e4 / frequency})
    code, _, error = run_post(tmp_path, "loops", monkeypatch, capsys)
    assert code == 1 and "not complex" in error


@pytest.mark.parametrize(
    "text, message",
    [(None, "no such file"), ("", "empty"), (" time v(dout)\n 0.0 1.2\n 1.9e-6 1.2 0\n", "columns")],
)
def test_bad_input_file_fails(tmp_path, monkeypatch, capsys, text, message):
    if text is not None:
        (tmp_path / "bits.txt").write_text(text)
    code, figures, error = run_post(tmp_path, "modulator_record", monkeypatch, capsys)
    assert code == 1 and message in error and not figures


def test_command_line(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    command = [sys.executable, "-m", "measure.post", "modulator_record"]

    # fail without SIGNOFF_DIR
    result = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
    assert result.returncode != 0 and "SIGNOFF_DIR" in result.stderr

    # fail without SIGNOFF_VDD
    environment["SIGNOFF_DIR"] = str(tmp_path)
    write_bits(tmp_path / "bits.txt", 0.5 * np.sin(2 * np.pi * 5 * np.arange(-256, 4096) / 4096))
    result = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
    assert result.returncode != 0 and "SIGNOFF_VDD" in result.stderr

    # print the figure on stdout and progress on stderr
    environment["SIGNOFF_VDD"] = str(VDD)
    result = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stdout.startswith("sndr_db = ") and len(result.stdout.splitlines()) == 1
    assert "bits.txt" in result.stderr


def write_chop(path, extra_toggle_at=None, periods=24, lag=30e-9):
    # p1 high in the first half of each period from 2 periods on, 30 ns late, and chop lagging p1
    time = np.arange(0, periods * PERIOD, 1e-9)
    phase = (time - 30e-9) / PERIOD
    p1 = np.where((phase >= 2) & (phase % 1 < 0.5), VDD, 0.0)
    chop = np.where(np.floor((time - 30e-9 - lag) / PERIOD) % 2 == 1, VDD, 0.0)
    if extra_toggle_at is not None:
        pulse = (time > extra_toggle_at) & (time < extra_toggle_at + 20e-9)
        chop[pulse] = VDD - chop[pulse]
    write_wrdata(path, ("time", time), {"v(xdut.p1)": p1, "v(xdut.chop)": chop})


def test_accuracy_bench(tmp_path, monkeypatch, capsys):
    write_chop(tmp_path / "chop.txt")
    code, figures, _ = run_post(tmp_path, "accuracy", monkeypatch, capsys)
    assert code == 0
    assert figures == {"chop_periods": 15, "chop_faults": 0}


def test_accuracy_bench_takes_a_toggle_just_ahead_of_p1(tmp_path, monkeypatch, capsys):
    write_chop(tmp_path / "chop.txt", lag=-1e-9)
    code, figures, _ = run_post(tmp_path, "accuracy", monkeypatch, capsys)
    assert code == 0
    assert figures["chop_faults"] == 0


def test_accuracy_bench_counts_a_second_toggle(tmp_path, monkeypatch, capsys):
    # chop toggling again in p2 of period 12, as a divider clocked on both phases does
    write_chop(tmp_path / "chop.txt", extra_toggle_at=12.6 * PERIOD)
    code, figures, _ = run_post(tmp_path, "accuracy", monkeypatch, capsys)
    assert code == 0
    assert figures["chop_faults"] == 1


def test_accuracy_bench_needs_a_long_record(tmp_path, monkeypatch, capsys):
    write_chop(tmp_path / "chop.txt", periods=16)
    code, _, error = run_post(tmp_path, "accuracy", monkeypatch, capsys)
    assert code == 1
    assert "fewer than 12" in error


def write_wave(path, delays, charge=(40e-15, -25e-15), cycles=40, drop=None, runts=(), integrators=None):
    # clk rises at 20 ns into each period; dout toggles once a cycle after its delay, cycling through delays
    time = np.arange(0, cycles * PERIOD, 1e-9)
    phase = (time - 20e-9) / PERIOD
    clk = np.where((phase >= 0) & (phase % 1 < 0.5), VDD, 0.0)
    cycle = np.floor(phase).astype(int)
    delay = np.asarray(delays)[np.maximum(cycle, 0) % len(delays)]
    dout = np.where((phase >= 0) & (np.floor(phase - delay / PERIOD) % 2 == 1), VDD, 0.0)
    # a runt: dout flips for 2 ns, 300 ns after the rising clk edge of the given cycle
    for runt in runts:
        start = 20e-9 + runt * PERIOD + 300e-9
        inside = (time >= start) & (time < start + 2e-9)
        dout[inside] = VDD - dout[inside]

    # each pin takes its charge in a 100 ns pulse after p1 rises, alternating in sign
    pulse = (phase % 1 > 0.1) & (phase % 1 < 0.1 + 100e-9 / PERIOD)
    sign = np.where(cycle % 2 == 0, 1.0, -1.0)
    y1, y2 = integrators(phase) if integrators else (0.1 * np.sin(phase), 0.2 * np.cos(phase))
    columns = {"v(clk)": clk, "v(dout)": dout, "y1": y1, "y2": y2, "y1high": 0.6 + np.abs(y1) / 2,
               "iinp": pulse * sign * charge[0] / 100e-9, "iinn": pulse * sign * charge[1] / 100e-9}
    if drop:
        del columns[drop]
    write_wrdata(path, ("time", time), columns)


def test_modulator_bench(tmp_path, monkeypatch, capsys):
    write_wave(tmp_path / "wave.txt", [35e-9, 52e-9, 41e-9])
    code, figures, error = run_post(tmp_path, "modulator", monkeypatch, capsys)
    assert code == 0, error
    # edges fall between the 1 ns samples, which blurs each by up to 1 ns
    assert figures["clk_to_dout_least_ns"] == pytest.approx(35, abs=1)
    assert figures["clk_to_dout_largest_ns"] == pytest.approx(52, abs=1)
    assert figures["dout_transitions"] == 40
    assert figures["dout_runts"] == 0
    # charges of 40 fC and 25 fC in every cycle, of either sign
    assert figures["input_charge_largest_fc"] == pytest.approx(40, rel=0.01)
    assert figures["input_charge_rms_fc"] == pytest.approx(math.sqrt((40**2 + 25**2) / 2), rel=0.01)


def test_modulator_bench_counts_runts(tmp_path, monkeypatch, capsys):
    # two 2 ns runts on dout, as a latch that is set and reset at once gives
    write_wave(tmp_path / "wave.txt", [35e-9, 52e-9, 41e-9], runts=(7, 23))
    code, figures, error = run_post(tmp_path, "modulator", monkeypatch, capsys)
    assert code == 0, error
    assert figures["dout_runts"] == 2
    assert figures["dout_transitions"] == 44


def test_modulator_bench_measures_from_the_rising_edge(tmp_path, monkeypatch, capsys):
    # a transition 1.2 us after the rising edge lies 0.22 us after the falling one
    write_wave(tmp_path / "wave.txt", [1.2e-6])
    code, figures, _ = run_post(tmp_path, "modulator", monkeypatch, capsys)
    assert code == 0
    assert figures["clk_to_dout_least_ns"] == pytest.approx(1200, abs=1)


def ends_of_p2(phase):
    # integrators that swing far in p1 and mid-p2 and end each p2 on a known state
    cycle = np.floor(phase).astype(int)
    within = phase % 1
    y1_end = np.where(cycle == 17, -0.2, 0.05 + 0.002 * cycle)
    y2_end = np.where(cycle == 30, 0.3, -0.1 - 0.001 * cycle)
    y1 = np.where(within < 0.5, 0.5, np.where(within < 0.9, 0.35, y1_end))
    y2 = np.where(within < 0.5, -0.6, np.where(within < 0.9, -0.45, y2_end))
    return y1, y2


def test_modulator_bench_reads_the_integrators_at_the_end_of_p2(tmp_path, monkeypatch, capsys):
    write_wave(tmp_path / "wave.txt", [40e-9], integrators=ends_of_p2)
    code, figures, error = run_post(tmp_path, "modulator", monkeypatch, capsys)
    assert code == 0, error
    # the largest state of either sign, never the swing in p1 or mid-p2
    assert figures["y1_peak"] == pytest.approx(0.2, abs=1e-6)
    assert figures["y2_peak"] == pytest.approx(0.3, abs=1e-6)
    assert figures["y1_side_high"] == pytest.approx(0.7, abs=1e-6)


@pytest.mark.parametrize("drop, message", [("v(dout)", "no vector 'dout'"), ("iinn", "no vector 'iinn'"),
                                           ("y1high", "no vector 'y1high'")])
def test_modulator_bench_needs_every_vector(tmp_path, monkeypatch, capsys, drop, message):
    write_wave(tmp_path / "wave.txt", [40e-9], drop=drop)
    code, figures, error = run_post(tmp_path, "modulator", monkeypatch, capsys)
    assert code == 1 and message in error and not figures


def test_modulator_bench_needs_transitions(tmp_path, monkeypatch, capsys):
    write_wave(tmp_path / "wave.txt", [40e-9], cycles=6)
    code, figures, error = run_post(tmp_path, "modulator", monkeypatch, capsys)
    assert code == 1 and "fewer than 8" in error and not figures
    (tmp_path / "wave.txt").unlink()
    code, figures, error = run_post(tmp_path, "modulator", monkeypatch, capsys)
    assert code == 1 and "no such file" in error and not figures
