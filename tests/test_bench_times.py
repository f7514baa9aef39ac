# Bench time and memory report tests

import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import bench_times  # noqa: E402
from bench_times import MemoryLineError  # noqa: E402

MB = 2**20

# Tail of a deck's log after `rusage space`, as ngspice 45 prints it
RUSAGE_TAIL = """ratio_pct = 4.32349
Total DRAM available = 24101.316 MB.
DRAM currently available = 21847.523 MB.
Maximum ngspice program size = {size} MB.
Current ngspice program size = 1614.230 MB.

Shared ngspice pages =    9.730 MB.
Text (code) pages =    6.340 MB.
Stack = 0 bytes.
Library pages = 1605.125 MB.
Note: Simulation executed from .control section
"""


def make_run(folder, log, seconds=60.0, command=False):
    """A run folder whose log was written the given seconds after its deck or command line."""
    folder.mkdir(parents=True)
    start, end = ("command.log.cmd", "command.log") if command else ("run.sp", "run.log")
    (folder / start).write_text("* deck\n")
    (folder / end).write_text(log)
    os.utime(folder / start, (1000.0, 1000.0))
    os.utime(folder / end, (1000.0 + seconds, 1000.0 + seconds))
    return folder


def bench_line(bench):
    lines, _ = bench_times.bench_lines([bench])
    print(lines[0])
    return lines[0]


# Reading one log

def test_deck_log_gives_its_peak():
    assert bench_times.peak_memory(RUSAGE_TAIL.format(size="1620.066")) == pytest.approx(1620.066 * MB)


def test_command_log_gives_its_peak():
    log = "retention: running butterfly.sp\nretention: ngspice used 95.2 s of CPU and peaked at 812.4 MB resident\n"
    assert bench_times.peak_memory(log) == pytest.approx(812.4 * MB)


def test_small_units_are_read():
    assert bench_times.peak_memory("Maximum ngspice program size =  512.000 kB.\n") == pytest.approx(512 * 1024)


def test_log_without_memory_line_gives_none():
    assert bench_times.peak_memory("ratio_pct = 4.32349\nNote: Simulation executed from .control section\n") is None


@pytest.mark.parametrize("line", [
    "Maximum ngspice program size = lots MB.",
    "Maximum ngspice program size = 1620.066 XB.",
    "Maximum ngspice program size = 0.000 MB.",
    "Maximum ngspice program size = 16.20.066 MB.",
    "Maximum ngspice program size = ",
    "retention: ngspice used 95.2 s of CPU and peaked at nan MB resident",
])
def test_garbled_line_is_an_error(line):
    with pytest.raises(MemoryLineError):
        bench_times.peak_memory(f"ratio_pct = 4.3\n{line}\n")


# Report line of one bench

def test_run_folder_gives_known_figure(tmp_path):
    bench = tmp_path / "core_leakage"
    make_run(bench / "tt", RUSAGE_TAIL.format(size="1620.066"), seconds=78.0)
    line = bench_line(bench)
    assert "1 runs, 1.3 min in all" in line
    assert "largest peak resident size 1.6 GB" in line


@pytest.mark.parametrize("order", [("2560.000", "1024.000"), ("1024.000", "2560.000")])
def test_larger_of_two_runs(tmp_path, order):
    bench = tmp_path / "function"
    for corner, size in zip(("ff", "tt"), order):
        make_run(bench / corner, RUSAGE_TAIL.format(size=size))
    assert "largest peak resident size 2.5 GB" in bench_line(bench)


def test_command_bench_run(tmp_path):
    bench = tmp_path / "retention"
    make_run(bench / "ss", "retention: ngspice used 95.2 s of CPU and peaked at 1945.6 MB resident\n", command=True)
    line = bench_line(bench)
    assert "1 runs report 1.6 CPU min of ngspice" in line
    assert "largest peak resident size 1.9 GB" in line


def test_bench_without_memory_line(tmp_path):
    bench = tmp_path / "power"
    make_run(bench / "tt", "power_mw = 0.161\n")
    line = bench_line(bench)
    assert line.endswith("memory not reported")
    assert "GB" not in line


def test_run_killed_before_its_memory_line(tmp_path):
    bench = tmp_path / "function"
    make_run(bench / "ff", "ngspice: exit code -9\n")
    make_run(bench / "tt", RUSAGE_TAIL.format(size="2560.000"))
    line = bench_line(bench)
    assert "largest peak resident size 2.5 GB" in line
    assert "memory not reported by 1 of 2 runs" in line


def test_garbled_run_is_named_never_zero(tmp_path):
    bench = tmp_path / "wake"
    make_run(bench / "ss", "Maximum ngspice program size = lots MB.\n")
    line = bench_line(bench)
    assert "memory unreadable in 1 of 1 runs" in line
    assert str(bench / "ss" / "run.log") in line
    assert "0.0 GB" not in line
    assert "not reported" not in line


def test_whole_report_runs_on_a_signoff_folder(tmp_path, capsys):
    folder = tmp_path / "persist8t"
    make_run(folder / "spec" / "leakage" / "ff", RUSAGE_TAIL.format(size="2457.600"), seconds=120.0)
    make_run(folder / "spec" / "power" / "tt", "power_mw = 0.161\n", seconds=60.0)
    make_run(folder / "faults" / "clamp_wire" / "run" / "spec" / "leakage" / "ff",
             "Maximum ngspice program size = garbled\n", seconds=30.0)
    assert bench_times.main([str(folder)]) == 0
    report = capsys.readouterr().out
    print(report)
    assert "  leakage: 1 runs, 2.0 min in all, longest 2.0 min; largest peak resident size 2.4 GB" in report
    assert "  power: 1 runs, 1.0 min in all, longest 1.0 min; memory not reported" in report
    assert "memory unreadable in 1 of 1 runs" in report
    assert "persist8t: 3.0 run-minutes of benches and 0.5 of 1 faults, 3.5 in all" in report
