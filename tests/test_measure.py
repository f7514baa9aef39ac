# Bench measure tests

import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

VDD = 1.8
PERIOD = 20.0
FIRST_EDGE = 5.0
RAMP = 0.1

# Default event times in ns, from the rising edge or, for the closing events, from the falling edge
TIMING = {
    "release": 0.3,
    "line_on": 0.8,
    "latch_on": 2.0,
    "access": 2.0,
    "line_off": 0.2,
    "latch_off": 0.3,
    "restart": 0.6,
}

# Margins of the default timing, from the 10 % and 90 % points of the ramps
RISING_MARGIN = (0.8 - 0.04) - (0.3 + 0.04)
FALLING_MARGIN = (0.6 - 0.04) - (0.3 + 0.04)


# Waveform building

class Waves:
    def __init__(self):
        self.base = {}
        self.extra = []

    def ramp(self, name, middle, value):
        points = self.base.setdefault(name, [(0.0, 0.0)])
        old = points[-1][1]
        if value != old:
            points += [(middle - RAMP / 2, old), (middle + RAMP / 2, value)]

    def pulse(self, name, rise, fall, height):
        self.extra.append((name, [(rise - RAMP / 2, 0.0), (rise + RAMP / 2, height),
                                  (fall - RAMP / 2, height), (fall + RAMP / 2, 0.0)]))

    def write(self, path, end, names=None):
        names = names or sorted(self.base)
        points = [point for name in names for point in self.base.get(name, [])]
        points += [point for _, pulse in self.extra for point in pulse]

        # Round the breakpoints, so two that print alike do not stall the time column.
        grid = np.unique(np.round([0.0, end] + [time for time, _ in points if time <= end], 6))
        columns = [grid * 1e-9]
        for name in names:
            times, values = zip(*self.base.get(name, [(0.0, 0.0)]))
            column = np.interp(grid, times, values)
            for pulse_name, pulse in self.extra:
                if pulse_name == name:
                    column += np.interp(grid, *zip(*pulse), left=0.0, right=0.0)
            columns.append(column)
        header = ["time"] + [f"v({name})" if name in ("clk", "sleep", "vin") else f"v(xdut.{name})" for name in names]
        np.savetxt(path, np.column_stack(columns), fmt="%.12e", header=" ".join(header), comments="")
        return path


@dataclass
class Op:
    kind: str
    address: int = 0
    data: int = 0
    ready: int = 1
    shown: int | None = None
    access: dict = field(default_factory=dict)
    timing: dict = field(default_factory=dict)


def write(address, data):
    return Op("write", address, data)


def read(address, **options):
    return Op("read", address, **options)


def idle():
    return Op("idle")


def edge_of(index):
    return FIRST_EDGE + index * PERIOD


def build(ops):
    waves = Waves()
    for name in ["clk", "ready", "ce", "we", "pre_n", "latch_en"] + measure.word_lines() + \
            measure.bus_names("a", 4) + measure.bus_names("d", 16) + measure.bus_names("q", 16):
        waves.base[name] = [(0.0, 0.0)]
    stored, shown = {}, 0

    for index, op in enumerate(ops):
        edge = edge_of(index)
        fall = edge + PERIOD / 2
        timing = TIMING | op.timing
        active = op.ready and op.kind != "idle"

        # drive clock and inputs
        waves.ramp("clk", edge, VDD)
        waves.ramp("clk", fall, 0.0)
        waves.ramp("ready", edge - 3, VDD * op.ready)
        waves.ramp("ce", edge - 3, VDD * (op.kind != "idle"))
        waves.ramp("we", edge - 3, VDD * (op.kind == "write"))
        for bit in range(4):
            waves.ramp(f"a{bit}", edge - 3, VDD * ((op.address >> bit) & 1))
        for bit in range(16):
            waves.ramp(f"d{bit}", edge - 3, VDD * ((op.data >> bit) & 1))

        # drive precharge and word line
        waves.ramp("pre_n", edge + timing["release"], VDD)
        waves.ramp("pre_n", fall + timing["restart"], 0.0)
        if active:
            line = f"{'rwl' if op.kind == 'read' else 'wwl'}{op.address}"
            waves.ramp(line, edge + timing["line_on"], VDD)
            waves.ramp(line, fall + timing["line_off"], 0.0)

        # drive read data
        if active and op.kind == "read":
            waves.ramp("latch_en", edge + timing["latch_on"], VDD)
            waves.ramp("latch_en", fall + timing["latch_off"], 0.0)
            word = stored.get(op.address, 0) if op.shown is None else op.shown
            for bit in range(16):
                if (word ^ shown) >> bit & 1:
                    waves.ramp(f"q{bit}", edge + op.access.get(bit, timing["access"]), VDD * ((word >> bit) & 1))
            shown = word
        if active and op.kind == "write":
            stored[op.address] = op.data

    return waves, edge_of(len(ops))


def table_of(path, waves, end):
    return measure.load_table(waves.write(path, end))


def figures(generator):
    return dict(generator)


def run_post(script, folder, vdd=VDD):
    env = os.environ | {"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": str(vdd)}
    result = subprocess.run([sys.executable, f"benches/{script}"], cwd=ROOT, env=env,
                            capture_output=True, text=True)
    values = dict(line.split(" = ") for line in result.stdout.splitlines())
    return result, {name: float(value) for name, value in values.items()}


CHECKERBOARD = [write(0, 0x5555), write(3, 0xAAAA), idle(), read(0), read(3)]


# Loader

def test_loader_normalises_names(tmp_path):
    path = tmp_path / "names.dat"
    path.write_text(" time  v(CLK)  v(xdut.xrow.RWL3)  out1\n 0 0 1 2\n 1e-9 1 1 2\n")
    table = measure.load_table(path)
    assert table.names == ["time", "clk", "rwl3", "out1"]
    assert table.value("rwl3", 0.5e-9) == 1.0


@pytest.mark.parametrize("text, reason", [
    ("", "empty"),
    ("time v(clk)\n", "too few"),
    ("time v(clk)\n0 0\n1e-9 0.5x\n2e-9 1\n", "not a number"),
    ("time v(clk) v(ce)\n0 0 0\n1e-9 1\n2e-9 1 1\n", "2 values"),
    ("time v(clk)\n0 0\n1e-9 nan\n2e-9 1\n", "not finite"),
    ("time v(clk)\n0 0\n1e-9 1\n1e-9 1\n", "does not increase"),
    ("time v(clk) v(xdut.clk)\n0 0 0\n1e-9 1 1\n", "both read as clk"),
])
def test_loader_rejects_bad_tables(tmp_path, text, reason):
    path = tmp_path / "bad.dat"
    path.write_text(text)
    with pytest.raises(MeasureError, match=reason):
        measure.load_table(path)


def test_loader_rejects_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        measure.load_table(tmp_path / "absent.dat")


# Bit-error checker and word lines

def test_function_clean_pattern(tmp_path):
    table = table_of(tmp_path / "function.dat", *build(CHECKERBOARD))
    result = figures(measure.function_figures(table, VDD))
    assert result["bit_errors"] == 0
    assert result["reads"] == 2
    assert result["wordline_faults"] == 0
    assert "order_margin_ns" not in result


def test_order_clean_pattern(tmp_path):
    table = table_of(tmp_path / "order.dat", *build(CHECKERBOARD))
    result = figures(measure.order_figures(table, VDD))
    assert result["order_margin_ns"] == pytest.approx(min(RISING_MARGIN, FALLING_MARGIN), abs=1e-6)
    assert result["bit_errors"] == 0


def test_order_reads_an_unwritten_word_as_its_held_zero(tmp_path):
    ops = CHECKERBOARD + [read(5, shown=0x0000), read(6, shown=0x0100)]
    table = table_of(tmp_path / "order.dat", *build(ops))
    assert figures(measure.order_figures(table, VDD))["bit_errors"] == 1


def test_function_counts_one_flipped_bit(tmp_path):
    ops = CHECKERBOARD[:3] + [read(0, shown=0x5555 ^ 0x0080), read(3)]
    table = table_of(tmp_path / "function.dat", *build(ops))
    assert figures(measure.function_figures(table, VDD))["bit_errors"] == 1


def test_function_counts_unwritten_word_as_sixteen_errors(tmp_path):
    ops = CHECKERBOARD + [read(7, shown=0)]
    table = table_of(tmp_path / "function.dat", *build(ops))
    assert figures(measure.function_figures(table, VDD))["bit_errors"] == 16


def test_function_needs_a_read(tmp_path):
    table = table_of(tmp_path / "function.dat", *build(CHECKERBOARD[:3]))
    with pytest.raises(MeasureError, match="no read cycle"):
        figures(measure.function_figures(table, VDD))


def test_last_read_needs_time_to_settle(tmp_path):
    waves, end = build(CHECKERBOARD)
    table = table_of(tmp_path / "function.dat", waves, end - 10)
    with pytest.raises(MeasureError, match="after the last read edge"):
        figures(measure.function_figures(table, VDD))


@pytest.mark.parametrize("line, cycle, height, faults", [
    ("rwl5", 3, 0.15, 1),
    ("rwl5", 3, 0.09, 0),
    ("rwl0", 3, 0.15, 0),
    ("wwl3", 0, 0.15, 1),
    ("rwl0", 2, 0.15, 1),
    ("wwl9", 4, 0.15, 2),
])
def test_wordline_bumps(tmp_path, line, cycle, height, faults):
    waves, end = build(CHECKERBOARD)
    waves.pulse(line, edge_of(cycle) + 4, edge_of(cycle) + 5, height)
    table = table_of(tmp_path / "function.dat", waves, end)
    assert measure.wordline_faults(table, measure.find_cycles(table, VDD)) == faults


@pytest.mark.parametrize("cycle", [0, 4])
def test_order_margin_takes_worst_falling_edge(tmp_path, cycle):
    ops = [write(0, 0x5555), write(3, 0xAAAA), idle(), read(0), read(3)]
    ops[cycle].timing = {"latch_off": 0.5, "line_off": 0.5}
    table = table_of(tmp_path / "function.dat", *build(ops))
    expected = (0.6 - 0.04) - (0.5 + 0.04)
    assert measure.order_margin(table, VDD, measure.find_cycles(table, VDD)) == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("cycle", [0, 4])
def test_order_margin_takes_worst_rising_edge(tmp_path, cycle):
    ops = [write(0, 0x5555), write(3, 0xAAAA), idle(), read(0), read(3)]
    ops[cycle].timing = {"release": 0.6}
    table = table_of(tmp_path / "function.dat", *build(ops))
    expected = (0.8 - 0.04) - (0.6 + 0.04)
    assert measure.order_margin(table, VDD, measure.find_cycles(table, VDD)) == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("release", [0.21, 0.23, 0.27, 0.29, 0.31, 0.33])
def test_order_margin_restart_follows_release(tmp_path, release):
    # At some release times the interpolated level at the crossing rounds to just under 90 %.
    ops = [write(0, 0x5555), read(0)]
    for op in ops:
        op.timing = {"release": release}
    table = table_of(tmp_path / "function.dat", *build(ops))
    rising = (TIMING["line_on"] - 0.04) - (release + 0.04)
    assert measure.order_margin(table, VDD, measure.find_cycles(table, VDD)) == pytest.approx(
        min(rising, FALLING_MARGIN), abs=1e-6)


def test_order_margin_counts_a_latch_that_reopens(tmp_path):
    waves, end = build(CHECKERBOARD)
    fall = edge_of(4) + PERIOD / 2
    waves.pulse("latch_en", fall + 0.45, fall + 0.5, VDD)
    table = table_of(tmp_path / "function.dat", waves, end)
    expected = (0.6 - 0.04) - (0.5 + 0.04)
    assert measure.order_margin(table, VDD, measure.find_cycles(table, VDD)) == pytest.approx(expected, abs=1e-6)


def test_order_margin_goes_negative_on_early_word_line(tmp_path):
    ops = [write(0, 0x5555), read(0, timing={"line_on": 0.1})]
    table = table_of(tmp_path / "function.dat", *build(ops))
    expected = (0.1 - 0.04) - (0.3 + 0.04)
    assert measure.order_margin(table, VDD, measure.find_cycles(table, VDD)) == pytest.approx(expected, abs=1e-6)


def test_function_needs_every_word_line(tmp_path):
    waves, end = build(CHECKERBOARD)
    names = [name for name in waves.base if name != "wwl12"]
    table = measure.load_table(waves.write(tmp_path / "function.dat", end, names))
    with pytest.raises(MeasureError, match="no column wwl12"):
        measure.wordline_faults(table, measure.find_cycles(table, VDD))


# Wake

def wake_bench(tmp_path, wake_reads, wordline_bump=None):
    ops = [write(0, 0x1234), write(1, 0xBEEF), read(1), idle(), read(0, ready=0)] + wake_reads
    waves, end = build(ops)
    waves.ramp("sleep", edge_of(3) - 5, VDD)
    waves.ramp("sleep", edge_of(3) + 5, 0.0)

    # drive the switch, the release and the supply currents: 1 mA drawn, 4 mA at the wake
    waves.base["bl_on"] = [(0.0, VDD)]
    waves.ramp("bl_on", edge_of(4) - 3, 0.0)
    waves.ramp("bl_on", edge_of(4) + 7, VDD)
    waves.base["release"] = [(0.0, VDD)]
    waves.ramp("release", edge_of(4) - 1, 0.0)
    waves.ramp("release", edge_of(4) + 15, VDD)
    waves.base["vddp"] = [(0.0, VDD)]
    waves.base["i(vvdd)"] = [(0.0, -0.9e-3)]
    waves.base["i(vvdda)"] = [(0.0, -0.1e-3)]
    waves.pulse("i(vvdd)", edge_of(4) + 7, edge_of(4) + 9, -3e-3)
    # the pins behind 1 ohm each: VDD falls by 0.9 mV, and by 3.9 mV with the inrush, VDDA by 0.1 mV,
    # and a deeper dip of VDDA before the wake does not count
    waves.base["vdd"] = [(0.0, VDD - 0.9e-3)]
    waves.pulse("vdd", edge_of(4) + 7, edge_of(4) + 9, -3e-3)
    waves.base["vdda"] = [(0.0, VDD - 0.1e-3)]
    waves.pulse("vdda", edge_of(1) + 2, edge_of(1) + 4, -20e-3)
    if wordline_bump is not None:
        waves.pulse("wwl2", *wordline_bump)
    return table_of(tmp_path / "wake.dat", waves, end), edge_of(3) + 5


@pytest.mark.parametrize("wake_reads, sleep_errors, settled", [
    ([read(0), read(1)], 0, (5, 2.0)),
    ([read(0, access={4: 2.6}), read(1)], 0, (5, 2.6)),
    ([read(0, shown=0x1234 ^ 0x8000), read(1)], 1, (6, 2.0)),
])
def test_wake_first_correct_read(tmp_path, wake_reads, sleep_errors, settled):
    table, wake = wake_bench(tmp_path, wake_reads)
    result = figures(measure.wake_figures(table, VDD))
    assert result["reads"] == 3
    assert result["sleep_errors"] == sleep_errors
    assert result["first_read_ns"] == pytest.approx(edge_of(settled[0]) + settled[1] - wake, abs=1e-6)


def test_wake_supply_figures(tmp_path):
    table, _ = wake_bench(tmp_path, [read(0), read(1)])
    result = figures(measure.wake_supply_figures(table, VDD))
    assert result["inrush_ma"] == pytest.approx(4.0, abs=1e-6)
    assert result["inrush_droop_mv"] == pytest.approx(3.9, abs=1e-6)
    assert result["release_delay_ns"] == pytest.approx(8.0, abs=1e-6)
    assert result["release_to_ready_ns"] == pytest.approx(edge_of(5) - 3 - (edge_of(4) + 15), abs=1e-6)
    assert result["sleep_wordline_mv"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("bump, peak_mv", [
    # a word line that rises in sleep, between READY's fall and its rise
    ((edge_of(4) + 2, edge_of(4) + 4, 0.2), 200.0),
    # a word line still falling within 1 ns of the entry edge is given that time
    ((edge_of(4) - 3.5, edge_of(4) - 2.3, 0.5), 0.0),
    # a word line high in an access cycle once READY is up is not a sleep fault
    ((edge_of(6) + 2, edge_of(6) + 4, 0.5), 0.0),
])
def test_sleep_wordline_windows(tmp_path, bump, peak_mv):
    table, _ = wake_bench(tmp_path, [read(0), read(1)], wordline_bump=bump)
    assert measure.sleep_wordline_peak(table, VDD) * 1000 == pytest.approx(peak_mv, abs=1e-3)


def test_sleep_wordline_needs_every_line(tmp_path):
    table, _ = wake_bench(tmp_path, [read(0), read(1)])
    del table.columns["wwl15"]
    with pytest.raises(MeasureError, match="no column wwl15"):
        measure.sleep_wordline_peak(table, VDD)


def test_periphery_droop(tmp_path):
    waves, end = build(access_ops(3))
    waves.base["vddp"] = [(0.0, VDD)]
    # a dip before READY rises does not count
    waves.pulse("vddp", 0.5, 1.2, -0.5)
    waves.pulse("vddp", edge_of(3) + 1, edge_of(3) + 2, -0.09)
    table = table_of(tmp_path / "read_access.dat", waves, end)
    assert measure.periphery_droop(table, VDD) == pytest.approx(5.0, abs=1e-6)


def test_wake_counts_errors_after_the_first_wake_only(tmp_path):
    ops = [write(0, 0x1234), read(0, shown=0x1235), idle(), read(0), idle(), read(0, shown=0x0234)]
    waves, end = build(ops)
    waves.ramp("sleep", edge_of(2) - 5, VDD)
    waves.ramp("sleep", edge_of(2) + 5, 0.0)
    table = table_of(tmp_path / "wake.dat", waves, end)
    result = figures(measure.wake_figures(table, VDD))
    assert result["bit_errors"] == 2
    assert result["sleep_errors"] == 1


@pytest.mark.parametrize("slow_wake", [0, 1])
def test_wake_takes_the_slowest_of_two_wakes(tmp_path, slow_wake):
    # Two sleeps, in cycles 1 and 4. After the slow wake the first read shows bit 3 wrong and the
    # second read returns the word; after the other wake the first read returns it.
    wrong = 0x1234 ^ 0x0008
    first = [read(0, shown=wrong), read(0)] if slow_wake == 0 else [read(0), read(0)]
    second = [read(0, shown=wrong), read(0)] if slow_wake == 1 else [read(0), read(0)]
    ops = [write(0, 0x1234), idle()] + first + [idle()] + second + [idle()]
    waves, end = build(ops)
    for cycle in (1, 4):
        waves.ramp("sleep", edge_of(cycle) + 2, VDD)
        waves.ramp("sleep", edge_of(cycle) + 8, 0.0)
    table = table_of(tmp_path / "wake.dat", waves, end)
    result = figures(measure.wake_figures(table, VDD))
    # the slow wake's correct read comes one cycle later and settles 2 ns after its edge
    assert result["first_read_ns"] == pytest.approx(edge_of(3) + 2.0 - (edge_of(1) + 8), abs=1e-6)
    assert result["sleep_errors"] == 1


@pytest.mark.parametrize("preload, first_shown, errors", [
    (None, 0x00FF, None), ({0: 0x00FF}, 0x00FF, 0), ({0: 0x00FF}, 0x00FE, 1)])
def test_wake_reads_the_preload(tmp_path, preload, first_shown, errors):
    # word 0 is never written; its value comes from the operating point that the bench sets
    ops = [idle(), read(0, shown=first_shown), read(0, shown=0x00FF)]
    waves, end = build(ops)
    waves.ramp("sleep", 1.0, VDD)
    waves.ramp("sleep", edge_of(0) + 5, 0.0)
    table = table_of(tmp_path / "wake.dat", waves, end)
    if errors is None:
        with pytest.raises(MeasureError, match="returns its word"):
            figures(measure.wake_figures(table, VDD, preload))
    else:
        result = figures(measure.wake_figures(table, VDD, preload))
        assert result["sleep_errors"] == errors


def test_wake_needs_a_read_after_sleep(tmp_path):
    table, _ = wake_bench(tmp_path, [idle()])
    with pytest.raises(MeasureError, match="no read after sleep"):
        figures(measure.wake_figures(table, VDD))


def test_wake_needs_sleep_to_fall(tmp_path):
    waves, end = build(CHECKERBOARD)
    waves.ramp("sleep", 1.0, VDD)
    table = table_of(tmp_path / "wake.dat", waves, end)
    with pytest.raises(MeasureError, match="sleep never falls"):
        figures(measure.wake_figures(table, VDD))


# Read access

def access_ops(slow=None):
    ops = [write(0, 0x0000), write(1, 0xFFFF), read(1), read(0), read(1), read(0), read(1), read(1)]
    if slow is not None:
        ops[slow].access = {5: 2.7}
    return ops


@pytest.mark.parametrize("slow, case", [(3, "0after1"), (5, "0after1"), (4, "1after0"), (6, "1after0")])
def test_read_access_worst_case(tmp_path, slow, case):
    table = table_of(tmp_path / "read_access.dat", *build(access_ops(slow)))
    result = figures(measure.read_access_figures(table, VDD))
    expected = {"0after1": 2.0, "1after0": 2.0, "1after1": 0.0} | {case: 2.7}
    assert result["access_ns"] == pytest.approx(2.7, abs=1e-6)
    for name, value in expected.items():
        assert result[f"access_{name}_ns"] == pytest.approx(value, abs=1e-6)


def test_read_access_times_the_last_crossing(tmp_path):
    waves, end = build(access_ops())
    edge = edge_of(7)
    waves.pulse("q9", edge + 0.1, edge + 0.8, -VDD)
    waves.pulse("q9", edge + 1.5, edge + 3.0, -VDD)
    table = table_of(tmp_path / "read_access.dat", waves, end)
    result = figures(measure.read_access_figures(table, VDD))
    assert result["access_1after1_ns"] == pytest.approx(3.0, abs=1e-6)
    assert result["access_ns"] == pytest.approx(3.0, abs=1e-6)


def test_read_access_rejects_wrong_read(tmp_path):
    ops = access_ops()
    ops[6].shown = 0xFFFE
    table = table_of(tmp_path / "read_access.dat", *build(ops))
    with pytest.raises(MeasureError, match="q0 ends the read"):
        figures(measure.read_access_figures(table, VDD))


def test_read_access_needs_every_case(tmp_path):
    table = table_of(tmp_path / "read_access.dat", *build(access_ops()[:-1]))
    with pytest.raises(MeasureError, match="1after1 on q0"):
        figures(measure.read_access_figures(table, VDD))


# Hold SNM

def butterfly(path, out1, out2, steps=(0.5, 0.6)):
    vin = np.union1d(np.linspace(0.0, 1.0, 1001), [threshold - 1e-6 for threshold in steps])
    rows = np.column_stack([vin, vin, out1(vin), out2(vin)])
    np.savetxt(path, rows, fmt="%.12e", header="v-sweep v(vin) v(out1) v(out2)", comments="")
    return path


def step(threshold):
    return lambda vin: np.where(vin < threshold - 1e-7, 1.0, 0.0)


@pytest.mark.parametrize("first, second, upper_left, lower_right", [
    (0.6, 0.5, 500.0, 400.0),
    (0.5, 0.6, 400.0, 500.0),
])
def test_snm_of_step_inverters(tmp_path, first, second, upper_left, lower_right):
    table = measure.load_table(butterfly(tmp_path / "butterfly.dat", step(first), step(second)))
    result = figures(measure.hold_snm_figures(table))
    assert result["snm_mv"] == pytest.approx(upper_left, abs=1e-3)
    assert result["snm_lower_right_mv"] == pytest.approx(lower_right, abs=1e-3)
    assert result["snm_min_mv"] == pytest.approx(400.0, abs=1e-3)


def test_snm_rejects_folded_curve(tmp_path):
    def folded(vin):
        return step(0.5)(vin) + 0.1 * ((vin > 0.7) & (vin < 0.8))

    table = measure.load_table(butterfly(tmp_path / "butterfly.dat", step(0.6), folded))
    with pytest.raises(MeasureError, match="out2 rises"):
        figures(measure.hold_snm_figures(table))


def test_snm_rejects_missing_lobe(tmp_path):
    def weak(vin):
        return 0.3 * (1.0 - vin)

    table = measure.load_table(butterfly(tmp_path / "butterfly.dat", weak, step(0.5)))
    with pytest.raises(MeasureError, match="no upper-left lobe"):
        figures(measure.hold_snm_figures(table))


def test_snm_rejects_pair_without_gain(tmp_path):
    def shallow(gain, middle):
        return lambda vin: np.clip(middle - gain * (vin - middle), 0.0, 1.0)

    table = measure.load_table(butterfly(tmp_path / "butterfly.dat", shallow(0.5, 0.4), shallow(0.8, 0.6)))
    with pytest.raises(MeasureError, match="no upper-left lobe"):
        figures(measure.hold_snm_figures(table))


# Post scripts

def test_post_scripts(tmp_path):
    table_of(tmp_path / "function.dat", *build(CHECKERBOARD))
    table_of(tmp_path / "order.dat", *build(CHECKERBOARD))
    wake_bench(tmp_path, [read(0), read(1)])
    access_waves, access_end = build(access_ops(3))
    access_waves.base["vddp"] = [(0.0, VDD)]
    table_of(tmp_path / "read_access.dat", access_waves, access_end)

    expected = {
        "post_function.py": {"bit_errors": 0, "reads": 2, "wordline_faults": 0},
        "post_order.py": {"order_margin_ns": FALLING_MARGIN, "bit_errors": 0},
        "post_wake.py": {"bit_errors": 0, "reads": 3, "sleep_errors": 0, "first_read_ns": 37.0,
                         "sleep_wordline_mv": 0.0, "inrush_ma": 4.0, "inrush_droop_mv": 3.9,
                         "release_delay_ns": 8.0, "release_to_ready_ns": 2.0},
        "post_read_access.py": {"access_ns": 2.7, "access_0after1_ns": 2.7, "access_1after0_ns": 2.0,
                                "access_1after1_ns": 0.0, "vddp_droop_pct": 0.0},
    }
    for script, wanted in expected.items():
        print(f"running {script}")
        result, values = run_post(script, tmp_path)
        assert result.returncode == 0, result.stderr
        assert values == pytest.approx(wanted, abs=1e-3)


def test_post_script_fails_on_truncated_table(tmp_path):
    (tmp_path / "function.dat").write_text((ROOT / "tests/cases/truncated.dat").read_text())
    result, values = run_post("post_function.py", tmp_path)
    assert result.returncode == 1
    assert values == {}
    assert "values where the header names" in result.stderr


def test_post_script_fails_without_table(tmp_path):
    result, values = run_post("post_read_access.py", tmp_path)
    assert result.returncode == 1
    assert values == {}
    assert "cannot read" in result.stderr


# Retention command bench

def test_printed_figures_takes_last_value():
    text = "vret_v = 1.1\nnoise\nvret_v = 1.25\ngmin_shift_mv = 0.5\ncell_state_failures = 3\n"
    values = measure.printed_figures(text, ["vret_v", "gmin_shift_mv", "cell_state_failures"])
    assert values == {"vret_v": 1.25, "gmin_shift_mv": 0.5, "cell_state_failures": 3.0}


def test_printed_figures_fails_on_missing_value():
    with pytest.raises(MeasureError, match="no value printed for gmin_shift_mv"):
        measure.printed_figures("vret_v = 1.2\n", ["vret_v", "gmin_shift_mv"])


@pytest.mark.parametrize("text", ["vret_v = 1.2e\n", "vret_v = nan\n", "vret_v = \n"])
def test_printed_figures_fails_on_garbled_value(text):
    with pytest.raises(MeasureError):
        measure.printed_figures(text, ["vret_v"])


def test_retention_deck_includes_corner_and_level(tmp_path):
    import retention

    source = tmp_path / "source.sp"
    source.write_text("title line\n.param vret=1\nvx a 0 {vret}\n.end\n")
    target = tmp_path / "deck.sp"
    retention.write_deck(source, target, "corner.spice", "cells.spice", [(r"^\.param vret=.*$", ".param vret=1.2")])
    assert target.read_text().splitlines() == [
        "title line", ".include corner.spice", ".include cells.spice", ".param vret=1.2", "vx a 0 {vret}", ".end"]


def test_retention_deck_fails_when_level_line_is_missing(tmp_path):
    import retention

    source = tmp_path / "source.sp"
    source.write_text("title line\nvx a 0 1\n.end\n")
    with pytest.raises(MeasureError, match="matches 0 lines"):
        retention.write_deck(source, tmp_path / "deck.sp", "h", "n", [(r"^\.param vret=.*$", ".param vret=1.2")])


def test_retention_command_fails_without_signoff_environment(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(ROOT / "benches/retention.py")], cwd=tmp_path,
                            capture_output=True, text=True, env=environment)
    assert result.returncode == 1
    assert "SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR not set" in result.stderr


# Leakage bench: raw file and cell states

def raw_file(path, columns, flags="real"):
    """An ngspice ascii raw file with these named columns, the first being time."""
    names = list(columns)
    points = len(columns[names[0]])
    lines = ["Title: test", "Plotname: Transient Analysis", f"Flags: {flags}",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(points):
        lines.append(f" {point}\t{columns[names[0]][point]:.15e}")
        lines += [f"\t{columns[name][point]:.15e}" for name in names[1:]]
        lines.append("")
    path.write_text("\n".join(lines) + "\n")
    return path


def array_columns(level, flipped=(), closed=(), missing=()):
    """VVDD at a level and every cell holding checkerboard data, at 0 and 10 ns.

    A flipped cell holds the inverse; a closed cell has both nodes 0.1 V apart; a missing
    cell has no nodes.
    """
    columns = {"time": [0.0, 10e-9], "v(xdut.xcore.vvdd)": [level, level]}
    for word in range(measure.WORDS):
        for bit in range(measure.WORD_BITS):
            if (word, bit) in missing:
                continue
            one = (word + bit) % 2 ^ ((word, bit) in flipped)
            high, low = (level, 0.0) if (word, bit) not in closed else (0.55 * level, 0.45 * level)
            columns[f"v(xdut.xcore.xr{word}_xc{bit}_q)"] = [high if one else low] * 2
            columns[f"v(xdut.xcore.xr{word}_xc{bit}_qb)"] = [low if one else high] * 2
    return columns


def test_raw_file_reads_named_columns(tmp_path):
    path = raw_file(tmp_path / "a.raw", {"time": [0.0, 1e-9, 2e-9], "v(x.vvdd)": [1.0, 1.2, 1.4], "i(vvdda)": [-1e-9, -2e-9, -3e-9]})
    table = measure.load_raw(path)
    assert table.names == ["time", "vvdd", "i(vvdda)"]
    assert table.value("vvdd", 1.5e-9) == pytest.approx(1.3)
    assert table.value("i(vvdda)", 2e-9) == pytest.approx(-3e-9)


@pytest.mark.parametrize("damage, reason", [
    (lambda text: text.replace("No. Points: 3", "No. Points: 4"), "numbers where"),
    (lambda text: text.replace("Flags: real", "Flags: complex"), "not real"),
    (lambda text: text.replace("Values:", "Numbers:"), "no 'Values:' line"),
    (lambda text: text.replace("1.200000000000000e+00", "1.2x"), "not a number"),
    (lambda text: text.replace("\t1\tv(x.vvdd)", "\t5\tv(x.vvdd)"), "garbled"),
    (lambda text: text[:text.index("Variables:")], "no 'Variables:' line"),
])
def test_raw_file_rejects_damage(tmp_path, damage, reason):
    path = raw_file(tmp_path / "a.raw", {"time": [0.0, 1e-9, 2e-9], "v(x.vvdd)": [1.0, 1.2, 1.4]})
    path.write_text(damage(path.read_text()))
    with pytest.raises(MeasureError, match=reason):
        measure.load_raw(path)


def test_raw_file_missing(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        measure.load_raw(tmp_path / "none.raw")


@pytest.mark.parametrize("flipped, closed, failures", [
    ((), (), 0),
    (((3, 4),), (), 0),                       # a cell that holds the other value still holds a state
    ((), ((0, 0),), 1),
    ((), ((0, 0), (15, 15), (7, 9)), 3),
])
def test_cell_states_count_closed_cells(tmp_path, flipped, closed, failures):
    table = measure.load_raw(raw_file(tmp_path / "a.raw", array_columns(1.3, flipped, closed)))
    found, level, missing = measure.cell_state_failures(table, 5e-9)
    assert (found, missing) == (failures, [])
    assert level == pytest.approx(1.3)


def test_cell_states_threshold_is_half_the_supply(tmp_path):
    # nodes 0.6 x level apart hold a state, 0.48 x level apart do not
    columns = array_columns(1.3, closed=((2, 2),))
    columns["v(xdut.xcore.xr2_xc2_q)"] = [0.8 * 1.3] * 2
    columns["v(xdut.xcore.xr2_xc2_qb)"] = [0.2 * 1.3] * 2
    table = measure.load_raw(raw_file(tmp_path / "a.raw", columns))
    assert measure.cell_state_failures(table, 5e-9)[0] == 0
    columns["v(xdut.xcore.xr2_xc2_q)"] = [0.74 * 1.3] * 2
    columns["v(xdut.xcore.xr2_xc2_qb)"] = [0.26 * 1.3] * 2
    table = measure.load_raw(raw_file(tmp_path / "b.raw", columns))
    assert measure.cell_state_failures(table, 5e-9)[0] == 1


def test_cell_states_count_missing_nodes_as_failures(tmp_path):
    table = measure.load_raw(raw_file(tmp_path / "a.raw", array_columns(1.3, missing=((1, 1), (2, 3)))))
    found, _, missing = measure.cell_state_failures(table, 5e-9)
    assert found == 2
    assert sorted(missing) == ["xr1_xc1_q", "xr1_xc1_qb", "xr2_xc3_q", "xr2_xc3_qb"]


def test_cell_states_without_supply_fail_every_cell(tmp_path):
    columns = array_columns(1.3)
    del columns["v(xdut.xcore.vvdd)"]
    table = measure.load_raw(raw_file(tmp_path / "a.raw", columns))
    assert measure.cell_state_failures(table, 5e-9) == (256, None, ["vvdd"])


def quiet_columns(level, closed=(), missing=()):
    """The array columns of array_columns over a quiet transient to QUIET_STOP, every node still."""
    columns = array_columns(level, closed=closed, missing=missing)
    times = [0.0, 1e-9, 0.5 * measure.QUIET_STOP, 0.75 * measure.QUIET_STOP, measure.QUIET_STOP]
    return {"time": times} | {name: [values[0]] * len(times) for name, values in columns.items() if name != "time"}


def test_release_passes_cells_that_stay(tmp_path):
    table = measure.load_raw(raw_file(tmp_path / "a.raw", quiet_columns(1.2)))
    release = measure.released_states(table)
    assert (release.failures, release.missing) == (0, [])
    assert release.level == pytest.approx(1.2)
    assert release.gap_min == pytest.approx(1.2)
    assert release.drift == pytest.approx(0.0)


def test_release_counts_cells_that_fall_after_the_held_point(tmp_path):
    # both nodes of the cell meet at the end, and another closes already at 1 ns
    columns = quiet_columns(1.2)
    columns["v(xdut.xcore.xr5_xc6_q)"][-1] = 0.6
    columns["v(xdut.xcore.xr5_xc6_qb)"][-1] = 0.6
    columns["v(xdut.xcore.xr1_xc2_q)"][1:] = [0.6] * 4
    columns["v(xdut.xcore.xr1_xc2_qb)"][1:] = [0.6] * 4
    release = measure.released_states(measure.load_raw(raw_file(tmp_path / "a.raw", columns)))
    assert release.failures == 2
    assert release.gap_min == pytest.approx(0.0)


def test_release_counts_cells_that_still_move(tmp_path):
    # a low node that rises by QUIET_SETTLE in the second half fails the cell despite its wide gap
    columns = quiet_columns(1.2)
    columns["v(xdut.xcore.xr3_xc3_q)"][-1] = measure.QUIET_SETTLE
    columns["v(xdut.xcore.xr4_xc4_q)"][-1] = 0.9 * measure.QUIET_SETTLE
    release = measure.released_states(measure.load_raw(raw_file(tmp_path / "a.raw", columns)))
    assert release.failures == 1
    assert release.drift == pytest.approx(measure.QUIET_SETTLE)


def test_release_fails_every_cell_when_the_supply_moves(tmp_path):
    columns = quiet_columns(1.2)
    columns["v(xdut.xcore.vvdd)"][2] = 1.2 - measure.QUIET_SETTLE
    release = measure.released_states(measure.load_raw(raw_file(tmp_path / "a.raw", columns)))
    assert release.failures == 256


def test_release_counts_missing_cells_and_supply(tmp_path):
    columns = quiet_columns(1.2, missing=((2, 2),))
    release = measure.released_states(measure.load_raw(raw_file(tmp_path / "a.raw", columns)))
    assert (release.failures, release.missing) == (1, ["xr2_xc2_q", "xr2_xc2_qb"])
    del columns["v(xdut.xcore.vvdd)"]
    release = measure.released_states(measure.load_raw(raw_file(tmp_path / "b.raw", columns)))
    assert (release.failures, release.level, release.missing) == (256, None, ["vvdd"])


@pytest.mark.parametrize("stop", [10e-9, 1e-3, 0.99 * measure.QUIET_STOP])
def test_release_rejects_a_short_transient(tmp_path, stop):
    columns = quiet_columns(1.2)
    columns["time"] = [0.0, stop / 4, stop / 2, 0.75 * stop, stop]
    with pytest.raises(MeasureError, match="not from 0 to"):
        measure.released_states(measure.load_raw(raw_file(tmp_path / "a.raw", columns)))


def leakage_entry():
    """The sleep entry of the leakage bench's generated stimulus, in seconds."""
    text = (ROOT / "build/benches/leakage_inputs.sp").read_text()
    return float(re.search(r"^\.param entry_ns=(\S+)$", text, re.MULTILINE).group(1)) * measure.NS


def leakage_columns(level, entry_level, settled_after):
    """array_columns with VVDD at entry_level at the entry, falling linearly to the level."""
    columns = array_columns(level)
    entry = leakage_entry()
    # VVDD holds its level past the end of the retention window, at 200 ns
    times = [0.0, 10e-9, 250e-9, entry, entry + settled_after, entry + 2 * settled_after]
    columns = {name: [values[0]] * len(times) for name, values in columns.items()}
    columns["time"] = times
    columns["v(xdut.xcore.vvdd)"] = [level, level, level, entry_level, level, level]
    return columns


def test_leakage_post_script(tmp_path):
    raw_file(tmp_path / "leakage.raw", leakage_columns(1.25, 1.8, 100e-6))
    result, values = run_post("post_leakage.py", tmp_path)
    assert result.returncode == 0, result.stderr
    # VVDD falls from 1.8 V to 1.25 V in 100 us, so it reaches 1.26 V after 98.18 us
    assert values == pytest.approx({"vret_v": 1.25, "cell_state_failures": 0, "settle_us": 100 * 0.54 / 0.55})


def test_leakage_post_script_counts_closed_cells(tmp_path):
    raw_file(tmp_path / "leakage.raw", array_columns(1.25, closed=((4, 5),)))
    result, values = run_post("post_leakage.py", tmp_path)
    assert result.returncode == 0, result.stderr
    assert values["cell_state_failures"] == 1


def test_leakage_post_script_counts_cells_closed_at_the_end_of_the_sleep(tmp_path):
    # one cell meets in the middle at the end of the sleep, as a cell with no second state would
    columns = leakage_columns(1.25, 1.8, 100e-6)
    columns["v(xdut.xcore.xr7_xc8_q)"][-1] = 0.6
    columns["v(xdut.xcore.xr7_xc8_qb)"][-1] = 0.6
    raw_file(tmp_path / "leakage.raw", columns)
    result, values = run_post("post_leakage.py", tmp_path)
    assert result.returncode == 0, result.stderr
    assert values["cell_state_failures"] == 1


def test_leakage_settle_is_zero_when_vvdd_starts_at_its_level(tmp_path):
    # a clamp shorted to VDDA holds VVDD at the supply in retention and in standby alike
    raw_file(tmp_path / "leakage.raw", leakage_columns(1.98, 1.98, 100e-6))
    result, values = run_post("post_leakage.py", tmp_path)
    assert result.returncode == 0, result.stderr
    assert values["settle_us"] == 0


def test_leakage_settle_fails_when_vvdd_never_settles(tmp_path):
    columns = leakage_columns(1.25, 1.8, 100e-6)
    columns["v(xdut.xcore.vvdd)"][-2:] = [1.5, 1.4]
    raw_file(tmp_path / "leakage.raw", columns)
    result, values = run_post("post_leakage.py", tmp_path)
    assert result.returncode == 1
    assert "never falls" in result.stderr


def test_leakage_post_script_without_vvdd(tmp_path):
    columns = leakage_columns(1.25, 1.8, 100e-6)
    del columns["v(xdut.xcore.vvdd)"]
    raw_file(tmp_path / "leakage.raw", columns)
    result, values = run_post("post_leakage.py", tmp_path)
    assert result.returncode == 0, result.stderr
    assert values == {"cell_state_failures": 256}
    assert "settle time is not measured" in result.stderr


def test_leakage_post_script_fails_without_raw_file(tmp_path):
    result, values = run_post("post_leakage.py", tmp_path)
    assert result.returncode == 1
    assert values == {}
    assert "cannot read" in result.stderr


def test_retention_sample_deck_leaves_out_the_gmin_shift_and_the_release(tmp_path):
    import retention

    source = ROOT / "benches/retention_level.sp"
    sample = tmp_path / "sample.sp"
    retention.write_deck(source, sample, "h", "n",
                         [(retention.GMIN_SHIFT_BLOCK, ""), (retention.QUIET_RELEASE, "tran 1n 1n 0 1n")])
    text = sample.read_text()
    assert "gmin=1e-17" not in text and "gmin_shift_mv" not in text
    assert "$quiet_stop_s" not in text and "\ntran 1n 1n 0 1n\nwrite retention_level.raw\n" in text
    assert 'echo "vret_v = $&vret"' in text and text.rstrip().endswith(".endc\n.end")
    assert "gmin=1e-17" in source.read_text() and "$quiet_stop_s" in source.read_text()


def test_retention_sample_deck_fails_without_the_gmin_block(tmp_path):
    import retention

    source = tmp_path / "source.sp"
    source.write_text("title line\n.control\nop\n.endc\n.end\n")
    with pytest.raises(MeasureError, match="matches 0 lines"):
        retention.write_deck(source, tmp_path / "deck.sp", "h", "n", [(retention.GMIN_SHIFT_BLOCK, "")])
