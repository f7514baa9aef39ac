# Model bench measure tests

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))

import measure  # noqa: E402
from measure import MeasureError  # noqa: E402
from test_measure import VDD, build, edge_of, read, table_of, write  # noqa: E402

NS = 1e-9
FF = 1e-15


# Short read access

def short_ops(slow=None):
    ops = [write(0, 0x0000), write(1, 0xFFFF), read(0), read(1), read(0)]
    if slow is not None:
        ops[slow].access = {7: 2.6}
    return ops


@pytest.mark.parametrize("slow, case", [(3, "1after0"), (4, "0after1")])
def test_short_read_takes_worst_case(tmp_path, slow, case):
    table = table_of(tmp_path / "model_read.dat", *build(short_ops(slow)))
    result = dict(measure.short_read_access_figures(table, VDD))
    other = {"1after0": "0after1", "0after1": "1after0"}[case]
    assert result["access_ns"] == pytest.approx(2.6, abs=1e-6)
    assert result[f"access_{case}_ns"] == pytest.approx(2.6, abs=1e-6)
    assert result[f"access_{other}_ns"] == pytest.approx(2.0, abs=1e-6)


def test_short_read_times_the_last_crossing(tmp_path):
    waves, end = build(short_ops())
    edge = edge_of(3)
    waves.pulse("q2", edge + 0.1, edge + 0.6, -VDD)
    waves.pulse("q2", edge + 2.2, edge + 3.1, -VDD)
    table = table_of(tmp_path / "model_read.dat", waves, end)
    assert dict(measure.short_read_access_figures(table, VDD))["access_1after0_ns"] == pytest.approx(3.1, abs=1e-6)


def test_short_read_needs_both_cases(tmp_path):
    table = table_of(tmp_path / "model_read.dat", *build(short_ops()[:-1]))
    with pytest.raises(MeasureError, match="0after1 on q0"):
        dict(measure.short_read_access_figures(table, VDD))


def test_short_read_rejects_wrong_data(tmp_path):
    ops = short_ops()
    ops[3].shown = 0x7FFF
    table = table_of(tmp_path / "model_read.dat", *build(ops))
    with pytest.raises(MeasureError, match="q15 ends the read"):
        dict(measure.short_read_access_figures(table, VDD))


# Transfer curves and currents

def inverter(vin):
    return np.clip(1.8 - 2 * (vin - 0.5), 0.0, 1.8)


def test_switching_threshold_of_a_ramp_inverter():
    vin = np.linspace(0.0, 1.8, 181)
    assert measure.switching_threshold(vin, inverter(vin), 0.9) == pytest.approx(0.95, abs=1e-9)
    assert measure.switching_threshold(vin, inverter(vin), 1.35) == pytest.approx(0.725, abs=1e-9)


@pytest.mark.parametrize("vout, vin, reason", [
    (lambda vin: inverter(vin) + 1.2 * ((vin > 1.2) & (vin < 1.4)), np.linspace(0.0, 1.8, 181), "3 times"),
    (lambda vin: np.full_like(vin, 1.8), np.linspace(0.0, 1.8, 181), "0 times"),
    (inverter, np.linspace(1.8, 0.0, 181), "does not increase"),
    (lambda vin: inverter(vin) * np.nan, np.linspace(0.0, 1.8, 181), "finite"),
])
def test_switching_threshold_rejects_bad_curves(vout, vin, reason):
    with pytest.raises(MeasureError, match=reason):
        measure.switching_threshold(vin, vout(vin), 0.9)


def test_effective_current_of_a_constant_source():
    voltage = np.linspace(0.0, 1.8, 91)
    assert measure.effective_current(voltage, np.full_like(voltage, 25e-6), 0.8, 1.8) == pytest.approx(25e-6)


@pytest.mark.parametrize("sign", [1, -1])
def test_effective_current_is_the_harmonic_mean(sign):
    # I = k V gives (b - a) k / ln(b / a), not the arithmetic mean k (a + b) / 2
    voltage = np.linspace(0.0, 1.8, 1801)
    result = measure.effective_current(voltage, sign * 2e-5 * voltage, 0.5, 1.5)
    assert result == pytest.approx(2e-5 / math.log(3), rel=1e-5)


@pytest.mark.parametrize("current, low, high, reason", [
    (lambda voltage: 1e-5 * (voltage - 1.0), 0.5, 1.5, "changes sign"),
    (lambda voltage: 1e-5 * voltage, 1.2, 1.2, "empty"),
    (lambda voltage: 1e-5 * voltage, 0.5, 2.0, "leaves the sweep"),
    (lambda voltage: np.where(voltage > 1.0, 0.0, 1e-5), 0.5, 1.5, "zero"),
])
def test_effective_current_rejects_bad_ranges(current, low, high, reason):
    voltage = np.linspace(0.0, 1.8, 181)
    with pytest.raises(MeasureError, match=reason):
        measure.effective_current(voltage, current(voltage), low, high)


# Ramp capacitance

def ramp(start_v, stop_v, capacitance, static):
    time = np.linspace(0.0, 4 * NS, 4001)
    rate = (stop_v - start_v) / (1.8 * NS)
    voltage = np.clip(start_v + rate * (time - 1 * NS), min(start_v, stop_v), max(start_v, stop_v))
    moving = (time > 1 * NS) & (time < 2.8 * NS)
    current = np.where(moving, capacitance * rate, 0.0) + static
    return time, voltage, current


@pytest.mark.parametrize("start_v, stop_v", [(1.8, 0.0), (0.0, 1.8)])
def test_ramp_capacitance_subtracts_static_current(start_v, stop_v):
    time, voltage, current = ramp(start_v, stop_v, 20 * FF, 5e-6)
    result = measure.ramp_capacitance(time, voltage, current, 0.5 * NS, 0.9, static=lambda level: 5e-6)
    assert result == pytest.approx(20 * FF, rel=1e-3)


def test_ramp_capacitance_counts_static_current_when_not_given():
    time, voltage, current = ramp(1.8, 0.0, 20 * FF, 5e-6)
    result = measure.ramp_capacitance(time, voltage, current, 0.5 * NS, 0.9)
    # 5 uA for the 0.9 ns to the level and the 0.5 ns before the ramp moves 7 fC of its own
    assert result == pytest.approx(20 * FF - 5e-6 * 1.4 * NS / 0.9, rel=1e-3)


@pytest.mark.parametrize("start, level, reason", [
    (0.5 * NS, 2.0, "never reaches"),
    (5 * NS, 0.9, "outside"),
    (0.5 * NS, 1.8, "starts at the level"),
])
def test_ramp_capacitance_rejects_bad_windows(start, level, reason):
    time, voltage, current = ramp(1.8, 0.0, 20 * FF, 0.0)
    with pytest.raises(MeasureError, match=reason):
        measure.ramp_capacitance(time, voltage, current, start, level)


def test_ramp_capacitance_rejects_garbled_time():
    time, voltage, current = ramp(1.8, 0.0, 20 * FF, 0.0)
    with pytest.raises(MeasureError, match="does not increase"):
        measure.ramp_capacitance(time[::-1], voltage, current, 0.5 * NS, 0.9)


# Netlist capacitance

NETLIST = """* test netlist
.subckt other a b
C1 rwl0 0 1p
.ends other
.subckt persist8t_core rwl0 rbl0 vdda
Cw0 rwl0 rbl0 2.5e-15
Cw1 vdda RWL0 1.5f
Cw2 rbl0 vdda 7e-15
c3 rwl0 rwl0 9f
X1 rbl0 rwl0 mid 0 sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
.ends persist8t_core
"""


def test_net_capacitance_sums_both_ends():
    assert measure.net_capacitance(NETLIST, "persist8t_core", "rwl0") == pytest.approx(4e-15)
    assert measure.net_capacitance(NETLIST, "persist8t_core", "rbl0") == pytest.approx(9.5e-15)


@pytest.mark.parametrize("text, net, reason", [
    (NETLIST, "wwl0", "no capacitor"),
    (NETLIST.replace("persist8t_core", "core"), "rwl0", "no whole subcircuit"),
    (NETLIST.replace("1.5f", "1.5x5"), "rwl0", "not a SPICE number"),
    (NETLIST.replace(".ends persist8t_core\n", ""), "rwl0", "no whole subcircuit"),
])
def test_net_capacitance_rejects_bad_netlists(text, net, reason):
    with pytest.raises(MeasureError, match=reason):
        measure.net_capacitance(text, "persist8t_core", net)


# Read stage delays

STAGES = {"clk": (1.0, 1), "rd_en": (1.4, 1), "rwl0": (1.6, 1), "rbl0": (2.0, -1), "out_n": (2.4, -1),
          "q0": (2.5, 1)}


def stage_table(path, events=STAGES, dip=False):
    time = np.linspace(0.0, 5.0, 5001)
    columns = []
    for name, (middle, direction) in events.items():
        # rbl0 falls from VDD to 0 over 1 ns, every other signal over 0.1 ns
        width = 1.0 if name == "rbl0" else 0.1
        rise = np.clip((time - middle) / width + 0.5, 0.0, 1.0)
        values = VDD * (rise if direction > 0 else 1 - rise)
        if dip and name == "q0":
            values = values + VDD * np.clip(1 - np.abs(time - 1.8) / 0.1, 0.0, 1.0)
        columns.append(values)
    names = ["time"] + [f"v(xcol.{name})" if name == "out_n" else f"v({name})" for name in events]
    np.savetxt(path, np.column_stack([time * NS] + columns), fmt="%.12e", header=" ".join(names), comments="")
    return measure.load_table(path)


def test_stage_delays_from_half_points(tmp_path):
    result = dict(measure.read_stage_delays(stage_table(tmp_path / "stages.dat"), VDD, 0.6 * VDD))
    assert result["clock_buffer_ns"] == pytest.approx(0.4, abs=1e-6)
    assert result["word_line_ns"] == pytest.approx(0.2, abs=1e-6)
    # RBL crosses 60 % of VDD 0.1 ns before its midpoint
    assert result["sense_latch_ns"] == pytest.approx(0.5, abs=1e-6)
    assert result["drive_ns"] == pytest.approx(0.1, abs=1e-6)


def test_stage_delays_take_q_after_its_dip(tmp_path):
    events = STAGES | {"q0": (2.5, 1)}
    result = dict(measure.read_stage_delays(stage_table(tmp_path / "stages.dat", events, dip=True), VDD, VDD / 2))
    assert result["drive_ns"] == pytest.approx(0.1, abs=1e-6)


def test_stage_delays_reject_a_swapped_edge(tmp_path):
    events = STAGES | {"out_n": (2.4, 1)}
    with pytest.raises(MeasureError, match="out_n never falls"):
        dict(measure.read_stage_delays(stage_table(tmp_path / "stages.dat", events), VDD, VDD / 2))


def test_stage_delays_need_every_signal(tmp_path):
    events = {name: value for name, value in STAGES.items() if name != "rwl0"}
    with pytest.raises(MeasureError, match="no column rwl0"):
        dict(measure.read_stage_delays(stage_table(tmp_path / "stages.dat", events), VDD, VDD / 2))


# Half-cell loop gain and hold level

def linear_inverter(gain, middle=0.5):
    return lambda vin: np.clip(middle - gain * (vin - middle), 0.0, 1.0)


def sweep(first, second):
    vin = np.linspace(0.0, 1.0, 1001)
    return vin, first(vin), second(vin)


@pytest.mark.parametrize("first, second", [(2.0, 3.0), (3.0, 2.0)])
def test_loop_gain_is_the_product_of_slopes(first, second):
    result = measure.butterfly_loop_gain(*sweep(linear_inverter(first), linear_inverter(second)))
    assert result == pytest.approx(6.0, rel=1e-6)


def test_loop_gain_below_one_without_a_state():
    result = measure.butterfly_loop_gain(*sweep(linear_inverter(0.5, 0.4), linear_inverter(0.8, 0.6)))
    assert result == pytest.approx(0.4, rel=1e-6)


def test_loop_gain_of_a_lifted_output_is_zero():
    result = measure.butterfly_loop_gain(*sweep(lambda vin: 1.2 - 0.1 * vin, linear_inverter(3.0)))
    assert result == 0.0


def test_loop_gain_rejects_garbled_sweep():
    vin, out1, out2 = sweep(linear_inverter(2.0), linear_inverter(2.0))
    with pytest.raises(MeasureError, match="does not increase"):
        measure.butterfly_loop_gain(vin[::-1], out1, out2)
    with pytest.raises(MeasureError, match="equal length"):
        measure.butterfly_loop_gain(vin, out1[:-1], out2)
    with pytest.raises(MeasureError, match="not finite"):
        measure.butterfly_loop_gain(vin, out1 * np.nan, out2)


HOLD_LEVELS = [0.10, 0.15, 0.20, 0.25, 0.30, 0.35]


@pytest.mark.parametrize("order", [1, -1])
def test_retention_floor_is_the_lowest_of_the_top_run(order):
    gains = [0.2, 1.5, 0.9, 1.1, 4.0, 9.0]
    assert measure.retention_floor(HOLD_LEVELS[::order], gains[::order]) == pytest.approx(0.25)


def test_retention_floor_needs_a_gain_above_one():
    gains = [0.2, 0.5, 0.8, 1.0, 4.0, 9.0]
    assert measure.retention_floor(HOLD_LEVELS, gains) == pytest.approx(0.30)


@pytest.mark.parametrize("gains, reason", [
    ([0.0, 0.0, 0.0, 0.0, 0.0, 0.9], "not bistable even at the highest"),
    ([2.0] * 6, "still bistable at the lowest"),
    ([2.0] * 5, "one loop gain"),
])
def test_retention_floor_rejects_sweeps_that_miss_the_edge(gains, reason):
    with pytest.raises(MeasureError, match=reason):
        measure.retention_floor(HOLD_LEVELS, gains)
