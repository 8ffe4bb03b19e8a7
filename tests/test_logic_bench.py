"""Test controller bench driver tests"""

import shutil
from pathlib import Path

import pytest

from logic import bench

CASES = Path(__file__).parent / "cases"
BENCH_LOG = (CASES / "logic_bench_high_window_unjudged.log").read_text()
RESET_LOG = (CASES / "logic_reset_pass_unreset.log").read_text()


def test_bench_failures_from_a_controller_that_ignores_the_high_window():
    assert bench.parse_bench(BENCH_LOG) == 3


def test_bench_without_failures():
    lines = [line for line in BENCH_LOG.splitlines() if not line.startswith("fail ")]
    text = "\n".join(lines)
    text = text.replace("1 failures", "0 failures").replace("2 failures", "0 failures")
    text = text.replace("summary failures=3", "summary failures=0")
    assert bench.parse_bench(text) == 0


@pytest.mark.parametrize(
    "old, new",
    [
        ("summary failures=3 checks=133819 cases=9\n", ""),
        ("summary failures=3", "summary failures=2"),
        ("summary failures=3", "summary failures=x"),
        ("cases=9", "cases=10"),
        ("checks=133819", "checks=133818"),
        ("case restart: 1 sequences, 15136 checks, 0 failures\n", ""),
        ("fail high_outside: run 1, sequence cycle 217: pass is 1, expected 0\n", ""),
    ],
)
def test_bench_refuses_garbled_logs(old, new):
    assert old in BENCH_LOG
    with pytest.raises(bench.BenchError):
        bench.parse_bench(BENCH_LOG.replace(old, new))


def test_bench_refuses_two_summaries():
    with pytest.raises(bench.BenchError):
        bench.parse_bench(BENCH_LOG + "summary failures=0 checks=1 cases=0\n")


def test_bench_refuses_an_empty_log():
    with pytest.raises(bench.BenchError):
        bench.parse_bench("")


def test_reset_counts_the_unreset_flag():
    assert bench.parse_reset(RESET_LOG) == 1


@pytest.mark.parametrize(
    "old, new",
    [
        ("summary unknown_outputs=1 samples=545 done=1\n", ""),
        ("unknown_outputs=1", "unknown_outputs=0"),
        ("samples=545", "samples=0"),
        ("unknown pass at 1.000 ns\n", ""),
    ],
)
def test_reset_refuses_garbled_logs(old, new):
    assert old in RESET_LOG
    with pytest.raises(bench.BenchError):
        bench.parse_reset(RESET_LOG.replace(old, new))


def copy_sources(root):
    for name in (bench.CONTROLLER, bench.MODEL, *bench.BENCHES.values()):
        target = root / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(bench.ROOT / name, target)


def test_reset_test_runs_on_the_controller(tmp_path):
    copy_sources(tmp_path / "root")
    log = bench.run_bench(tmp_path / "root", tmp_path, "testctl_reset_tb")
    assert bench.parse_reset(log) == 0


def test_compile_error_stops_the_bench(tmp_path):
    root = tmp_path / "root"
    copy_sources(root)
    controller = root / bench.CONTROLLER
    controller.write_text(controller.read_text().replace("endmodule", ""))
    with pytest.raises(bench.BenchError, match="iverilog failed"):
        bench.run_bench(root, tmp_path, "testctl_tb")


def test_missing_model_stops_the_bench(tmp_path):
    root = tmp_path / "root"
    copy_sources(root)
    (root / bench.MODEL).unlink()
    with pytest.raises(bench.BenchError, match="no such file"):
        bench.run_bench(root, tmp_path, "testctl_reset_tb")


def test_main_exits_non_zero_without_a_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert bench.main(["bench"]) != 0


def test_simulation_error_stops_the_bench(tmp_path):
    root = tmp_path / "root"
    copy_sources(root)
    reset_test = root / bench.BENCHES["testctl_reset_tb"]
    reset_test.write_text(reset_test.read_text().replace("$finish;", "$fatal(1);"))
    with pytest.raises(bench.BenchError, match="vvp stopped"):
        bench.run_bench(root, tmp_path, "testctl_reset_tb")
