# Waveform measures for the persist8t benches

import contextlib
import io
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

WORDS = 16
WORD_BITS = 16
ADDRESS_BITS = 4
NS = 1e-9

# Sample read data this long before the next clock edge
READ_SAMPLE_LEAD = 0.5 * NS

# A read in the last cycle is sampled at the table end, which must leave the data this long to settle
LAST_READ_MINIMUM = 15 * NS

# Word line level that counts as a fault on a line that must stay off
WORDLINE_FAULT_LEVEL = 0.1

# A word line still falling at the entry edge is given this long before the sleep check
WORDLINE_FALL = 1e-9

# Rises this small on a transfer curve are simulator noise, not a fold in the curve
CURVE_NOISE = 1e-4

CASES = ("0after1", "1after0", "1after1")

# The quiet transient after the release of the held cell states must run this long, and no cell node
# may move by QUIET_SETTLE in its second half. Once nothing moves, ngspice's truncation error caps the
# step near 2.6 s, so the run costs about one step per 2.6 s of simulated time. A cell supplied at
# 50 mV took about 0.2 s to lose its state at ss, 0 C, and the whole sleeping macro wanders by up to
# 1.7 mV within the solver's tolerance once it is released.
QUIET_STOP = 100.0
QUIET_SETTLE = 10e-3


class MeasureError(Exception):
    pass


# Table loading

def normalise(name):
    name = name.strip().lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    return name.rsplit(".", 1)[-1]


def load_table(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror or error}") from None

    lines = text.splitlines()
    numbered = [(number, line) for number, line in enumerate(lines, start=1) if line.strip()]
    if not numbered:
        raise MeasureError(f"{path} is empty")

    # check names
    header, rows = numbered[0], numbered[1:]
    raw_names = header[1].split()
    names = [normalise(name) for name in raw_names]
    if len(names) < 2:
        raise MeasureError(f"{path}: the first line must name the scale and at least one vector")
    seen = {}
    for raw, name in zip(raw_names, names):
        if name in seen:
            raise MeasureError(f"{path}: columns {seen[name]} and {raw} both read as {name}")
        seen[name] = raw
    if len(rows) < 2:
        raise MeasureError(f"{path} holds {len(rows)} data rows, too few to measure")

    # Parse with numpy first and walk the rows only when it fails, because a walk takes seconds on a long run.
    try:
        data = np.loadtxt(io.StringIO(text), skiprows=header[0], comments=None, ndmin=2)
    except ValueError:
        data = None
    if data is None or data.shape[1] != len(names):
        for number, line in rows:
            fields = line.split()
            if len(fields) != len(names):
                raise MeasureError(f"{path}:{number}: {len(fields)} values where the header names {len(names)}")
            try:
                [float(field) for field in fields]
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number in '{line.strip()}'") from None
        raise MeasureError(f"{path}: rows cannot be read as numbers")

    # check values and scale
    bad = np.flatnonzero(~np.isfinite(data).all(axis=1))
    if bad.size:
        raise MeasureError(f"{path}:{rows[bad[0]][0]}: value is not finite")
    stalled = np.flatnonzero(np.diff(data[:, 0]) <= 0)
    if stalled.size:
        raise MeasureError(f"{path}:{rows[stalled[0] + 1][0]}: {names[0]} does not increase")

    return Table(path, names, data)


def load_raw(path):
    """An ngspice raw file written with filetype=ascii, as a Table of its real vectors."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror or error}") from None
    fields = {}
    for number, line in enumerate(lines):
        key, colon, value = line.partition(":")
        if key == "Variables":
            variables_at = number + 1
            break
        if colon:
            fields[key] = value.strip()
    else:
        raise MeasureError(f"{path}: no 'Variables:' line")
    if fields.get("Flags") != "real":
        raise MeasureError(f"{path}: flags are '{fields.get('Flags')}', not real")
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: no readable variable and point counts") from None
    raw_names = []
    for line in lines[variables_at:variables_at + count]:
        words = line.split()
        if len(words) < 3 or words[0] != str(len(raw_names)):
            raise MeasureError(f"{path}: variable line '{line.strip()}' is garbled")
        raw_names.append(words[1])
    if variables_at + count >= len(lines) or lines[variables_at + count].strip() != "Values:":
        raise MeasureError(f"{path}: no 'Values:' line after {count} variables")
    values = " ".join(lines[variables_at + count + 1:]).split()
    if len(values) != points * (count + 1):
        raise MeasureError(f"{path}: {len(values)} numbers where {points} points of {count} variables need {points * (count + 1)}")
    try:
        data = np.array(values, dtype=float).reshape(points, count + 1)
    except ValueError:
        raise MeasureError(f"{path}: a value is not a number") from None
    if not np.array_equal(data[:, 0], np.arange(points)):
        raise MeasureError(f"{path}: the point numbers do not run from 0 to {points - 1}")
    names = [normalise(name) for name in raw_names]
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: two vectors read as one name")
    data = data[:, 1:]
    if points < 2 or not np.isfinite(data).all() or (np.diff(data[:, 0]) <= 0).any():
        raise MeasureError(f"{path}: too few points, a value that is not finite, or a scale that does not increase")
    return Table(path, names, data)


def closed_cells(table, at, words=WORDS, bits=WORD_BITS, supply="vvdd"):
    """Cells whose two nodes are less than half of the array supply apart at a time, the supply, and missing names.

    A cell whose nodes are not in the table counts as closed, and so does every cell when the
    supply is not: a check that cannot see the cell does not pass it.
    """
    cells = [(word, bit) for word in range(words) for bit in range(bits)]
    if supply not in table.columns:
        return set(cells), None, [supply]
    level = float(table.value(supply, at))
    closed, missing = set(), []
    for word, bit in cells:
        nodes = cell_nodes(word, bit)
        absent = [node for node in nodes if node not in table.columns]
        if absent:
            missing += absent
            closed.add((word, bit))
        elif abs(table.value(nodes[0], at) - table.value(nodes[1], at)) < level / 2:
            closed.add((word, bit))
    return closed, level, missing


def cell_nodes(word, bit):
    return [f"xr{word}_xc{bit}_{node}" for node in ("q", "qb")]


def cell_state_failures(table, at, words=WORDS, bits=WORD_BITS, supply="vvdd"):
    """Cells whose two nodes are less than half of the array supply apart at a time, and the supply."""
    closed, level, missing = closed_cells(table, at, words, bits, supply)
    return len(closed), level, missing


@dataclass
class Release:
    failures: int
    level: float | None
    gap_min: float | None
    drift: float | None
    missing: list


def settle_time(table, name, start, level):
    """Time from start until a node first falls to a level; 0 when it is already there at start."""
    if table.value(name, start) <= level:
        return 0.0
    times, directions = table.crossings(name, level, start)
    falls = times[directions < 0]
    if not falls.size:
        raise MeasureError(f"{table.path}: {name} never falls to {level:.4g} V after {start:.4g} s")
    return float(falls[0] - start)


def released_states(table, words=WORDS, bits=WORD_BITS, supply="vvdd"):
    """Cell states at the held operating point and at the end of the quiet transient after the release.

    The table must start at the held point and reach QUIET_STOP. A cell fails when it is closed
    at either end or when one of its nodes moves by QUIET_SETTLE or more in the second half, and
    every cell fails when the supply moves that much. Gives the count, VVDD at the held point, the
    smallest node gap at the end, the largest move in the second half and the missing names.
    """
    if table.time[0] != 0 or table.time[-1] < QUIET_STOP * (1 - 1e-9):
        raise MeasureError(f"{table.path}: the transient runs from {table.time[0]:.3g} s to {table.time[-1]:.3g} s, "
                           f"not from 0 to {QUIET_STOP:.3g} s")
    held, level, missing = closed_cells(table, 0.0, words, bits, supply)
    released, _, _ = closed_cells(table, table.time[-1], words, bits, supply)
    failed = held | released
    if level is None:
        return Release(len(failed), None, None, None, missing)

    # count cells that still move in the second half
    late = table.time >= table.time[-1] / 2
    drift = float(np.ptp(table.columns[supply][late]))
    if drift >= QUIET_SETTLE:
        failed = {(word, bit) for word in range(words) for bit in range(bits)}
    gaps = []
    for word in range(words):
        for bit in range(bits):
            nodes = cell_nodes(word, bit)
            if any(node not in table.columns for node in nodes):
                continue
            moves = max(float(np.ptp(table.columns[node][late])) for node in nodes)
            drift = max(drift, moves)
            if moves >= QUIET_SETTLE:
                failed.add((word, bit))
            gaps.append(float(abs(table.columns[nodes[0]][-1] - table.columns[nodes[1]][-1])))
    return Release(len(failed), level, min(gaps, default=None), drift, missing)


class Table:
    def __init__(self, path, names, data):
        self.path = path
        self.names = names
        self.columns = {name: np.ascontiguousarray(data[:, index]) for index, name in enumerate(names)}
        self.time = self.columns[names[0]]
        self._crossings = {}

    def require(self, names):
        missing = [name for name in names if name not in self.columns]
        if missing:
            raise MeasureError(f"{self.path} has no column {', '.join(missing)}")

    def column(self, name):
        self.require([name])
        return self.columns[name]

    def value(self, name, at):
        return np.interp(at, self.time, self.column(name))

    def crossings(self, name, threshold, start=-math.inf, stop=math.inf):
        """Interpolated crossing times in [start, stop), with +1 for upward and -1 for downward."""
        key = (name, threshold)
        if key not in self._crossings:
            values = self.column(name)
            above = values >= threshold
            index = np.flatnonzero(above[1:] != above[:-1])
            fraction = (threshold - values[index]) / (values[index + 1] - values[index])
            times = self.time[index] + fraction * (self.time[index + 1] - self.time[index])
            self._crossings[key] = (times, np.where(above[index + 1], 1, -1))
        times, directions = self._crossings[key]
        first, last = np.searchsorted(times, [start, stop], side="left")
        return times[first:last], directions[first:last]

    def peak(self, name, start, stop):
        values = self.column(name)
        first, last = np.searchsorted(self.time, [start, stop], side="right")
        inside = values[first:last]
        ends = self.value(name, np.array([start, stop]))
        return max(inside.max(initial=-math.inf), ends.max())

    def first_reach(self, name, threshold, rising, start, stop):
        """Time in [start, stop) at which the signal is first at or above (rising) or below the threshold."""
        level = self.value(name, start)
        if (level >= threshold) == rising:
            return start
        times, directions = self.crossings(name, threshold, start, stop)
        match = times[directions == (1 if rising else -1)]
        return match[0] if match.size else None


# Clock cycles

@dataclass
class Cycle:
    edge: float
    end: float
    last: bool
    ready: bool
    enable: bool
    write_enable: bool
    address: int
    data: int

    @property
    def is_write(self):
        return self.ready and self.enable and self.write_enable

    @property
    def is_read(self):
        return self.ready and self.enable and not self.write_enable


def bus_names(stem, width):
    return [f"{stem}{bit}" for bit in range(width)]


def word_lines():
    return bus_names("rwl", WORDS) + bus_names("wwl", WORDS)


def sample_word(table, stem, width, at, vdd):
    word = 0
    for bit, name in enumerate(bus_names(stem, width)):
        if table.value(name, at) >= vdd / 2:
            word |= 1 << bit
    return word


def find_cycles(table, vdd):
    table.require(["clk", "ready", "ce", "we"] + bus_names("a", ADDRESS_BITS) + bus_names("d", WORD_BITS))
    times, directions = table.crossings("clk", vdd / 2)
    edges = times[directions > 0]
    if not edges.size:
        raise MeasureError(f"{table.path}: clk never rises through {vdd / 2:.3g} V")
    ends = np.append(edges[1:], table.time[-1])

    cycles = []
    for index, (edge, end) in enumerate(zip(edges, ends)):
        cycles.append(Cycle(
            edge=edge,
            end=end,
            last=index == len(edges) - 1,
            ready=table.value("ready", edge) >= vdd / 2,
            enable=table.value("ce", edge) >= vdd / 2,
            write_enable=table.value("we", edge) >= vdd / 2,
            address=sample_word(table, "a", ADDRESS_BITS, edge, vdd),
            data=sample_word(table, "d", WORD_BITS, edge, vdd),
        ))
    return cycles


def falling_edge(table, vdd, cycle):
    times, directions = table.crossings("clk", vdd / 2, cycle.edge, cycle.end)
    falls = times[directions < 0]
    return falls[0] if falls.size else None


# Read checking

@dataclass
class Read:
    cycle: Cycle
    expected: int | None
    observed: int

    @property
    def errors(self):
        if self.expected is None:
            return WORD_BITS
        return (self.expected ^ self.observed).bit_count()


def check_reads(table, vdd, cycles, preload=None):
    """Each read against the last word written there, or against the preload for a word not yet written."""
    table.require(bus_names("q", WORD_BITS))
    memory = dict(preload or {})
    reads = []
    for cycle in cycles:
        if cycle.is_write:
            memory[cycle.address] = cycle.data
        elif cycle.is_read:
            if not cycle.last:
                sample = cycle.end - READ_SAMPLE_LEAD
            elif cycle.end - cycle.edge >= LAST_READ_MINIMUM:
                sample = cycle.end
            else:
                raise MeasureError(
                    f"{table.path}: the table ends {(cycle.end - cycle.edge) / NS:.3g} ns after the last read edge, "
                    f"under the {LAST_READ_MINIMUM / NS:.3g} ns that read needs")
            observed = sample_word(table, "q", WORD_BITS, sample, vdd)
            reads.append(Read(cycle, memory.get(cycle.address), observed))
    if not reads:
        raise MeasureError(f"{table.path}: no read cycle")
    return reads


def bit_settle(table, bit, expected, vdd, cycle):
    """Whether Q bit ends the cycle at the expected level, and when it last crossed towards it."""
    name = f"q{bit}"
    times, directions = table.crossings(name, vdd / 2, cycle.edge, cycle.end)
    if times.size:
        final = directions[-1] > 0
    else:
        final = table.value(name, cycle.edge) >= vdd / 2
    toward = times[directions == (1 if expected else -1)]
    return final == bool(expected), (toward[-1] if toward.size else cycle.edge)


# Word line checks

def wordline_faults(table, cycles):
    table.require(word_lines())
    faults = 0
    for cycle in cycles:
        if cycle.is_read:
            selected = f"rwl{cycle.address}"
        elif cycle.is_write:
            selected = f"wwl{cycle.address}"
        else:
            selected = None

        # count write lines during a read, then any line off its own cycle
        if cycle.is_read and any(
                table.peak(name, cycle.edge, cycle.end) > WORDLINE_FAULT_LEVEL for name in bus_names("wwl", WORDS)):
            faults += 1
        if any(table.peak(name, cycle.edge, cycle.end) > WORDLINE_FAULT_LEVEL
               for name in word_lines() if name != selected):
            faults += 1
    return faults


def order_margin(table, vdd, cycles):
    table.require(word_lines() + ["pre_n", "latch_en"])
    low, high = 0.1 * vdd, 0.9 * vdd
    margins = []
    for cycle in cycles:
        start, stop = cycle.edge, cycle.end

        # time the first word line against precharge release
        release = table.first_reach("pre_n", high, True, start, stop)
        opened = [time for name in word_lines()
                  if (time := table.first_reach(name, low, True, start, stop)) is not None]
        if opened:
            margins.append(min(opened) - (stop if release is None else release))

        # time word line and latch closing against precharge restart
        fall = falling_edge(table, vdd, cycle)
        if fall is None or release is None:
            continue
        # Take the first fall after the release itself: at the interpolated release time the level
        # can round to just under the threshold, which would read as an immediate restart.
        times, directions = table.crossings("pre_n", high, release, stop)
        falls = times[(directions < 0) & (times > release)]
        if not falls.size:
            continue
        restart = falls[0]

        # Take a line that closed before the falling edge as closing at the edge, so the margin is never
        # credited with time the clock did not give.
        closed = fall
        for name in word_lines() + ["latch_en"]:
            if table.value(name, stop) >= low:
                closed = max(closed, stop)
                continue
            times, directions = table.crossings(name, low, start, stop)
            falls = times[directions < 0]
            if falls.size:
                closed = max(closed, falls[-1])
        margins.append(restart - closed)

    if not margins:
        raise MeasureError(f"{table.path}: no word line or precharge activity to time")
    return min(margins) / NS


# Bench figures

def function_figures(table, vdd):
    cycles = find_cycles(table, vdd)
    reads = check_reads(table, vdd, cycles)
    yield "bit_errors", sum(read.errors for read in reads)
    yield "reads", len(reads)
    yield "wordline_faults", wordline_faults(table, cycles)


def order_figures(table, vdd):
    cycles = find_cycles(table, vdd)
    yield "order_margin_ns", order_margin(table, vdd, cycles)
    # the bench starts with every cell held at 0
    preload = {word: 0 for word in range(WORDS)}
    yield "bit_errors", sum(read.errors for read in check_reads(table, vdd, cycles, preload))


def wake_figures(table, vdd, preload=None):
    """Errors of every read after the first wake request, and the slowest wake to a correct read."""
    cycles = find_cycles(table, vdd)
    reads = check_reads(table, vdd, cycles, preload)
    yield "bit_errors", sum(read.errors for read in reads)
    yield "reads", len(reads)

    # find the wake requests
    times, directions = table.crossings("sleep", vdd / 2)
    wakes = times[directions < 0]
    if not wakes.size:
        raise MeasureError(f"{table.path}: sleep never falls through {vdd / 2:.3g} V")
    yield "sleep_errors", sum(read.errors for read in reads if read.cycle.edge > wakes[0])

    # time each wake to the first read after it that returns its word, and keep the slowest
    slowest = None
    for wake in wakes:
        wake_reads = [read for read in reads if read.cycle.edge > wake]
        if not wake_reads:
            raise MeasureError(f"{table.path}: no read after sleep falls at {wake / NS:.3f} ns")
        first = next((read for read in wake_reads if read.errors == 0), None)
        if first is None:
            raise MeasureError(f"{table.path}: no read after the wake at {wake / NS:.3f} ns returns its word")
        settled = max(bit_settle(table, bit, (first.expected >> bit) & 1, vdd, first.cycle)[1]
                      for bit in range(WORD_BITS))
        delay = (settled - wake) / NS
        slowest = delay if slowest is None else max(slowest, delay)
    yield "first_read_ns", slowest


def sleep_windows(table, vdd):
    """From each entry edge (READY falling, and the start) to the next READY rise, as (start, stop)."""
    times, directions = table.crossings("ready", vdd / 2)
    rises, falls = times[directions > 0], times[directions < 0]
    starts = [table.time[0]] if table.value("ready", table.time[0]) < vdd / 2 else []
    starts += [fall + WORDLINE_FALL for fall in falls]
    windows = []
    for start in starts:
        after = rises[rises > start]
        windows.append((start, after[0] if after.size else table.time[-1]))
    return windows


def sleep_wordline_peak(table, vdd):
    """Highest word line from each entry edge, VDDP's fall and rise included, until READY rises."""
    table.require(word_lines())
    windows = sleep_windows(table, vdd)
    if not windows:
        raise MeasureError(f"{table.path}: READY never marks a sleep")
    return max(table.peak(name, start, stop) for name in word_lines() for start, stop in windows)


def wake_windows(table, vdd):
    """Each wake, from the fall of SLEEP to the next rise of READY (or the end of the table)."""
    times, directions = table.crossings("sleep", vdd / 2)
    ready, ready_directions = table.crossings("ready", vdd / 2)
    rises = ready[ready_directions > 0]
    windows = []
    for wake in times[directions < 0]:
        after = rises[rises > wake]
        windows.append((table.time >= wake) & (table.time <= (after[0] if after.size else table.time[-1])))
    if not windows:
        raise MeasureError(f"{table.path}: sleep never falls through {vdd / 2:.3g} V")
    return windows


def wake_inrush(table, vdd):
    """Peak VDD plus VDDA current from each wake request to READY, in amperes."""
    table.require(["i(vvdd)", "i(vvdda)"])
    drawn = -(table.column("i(vvdd)") + table.column("i(vvdda)"))
    return max(drawn[inside].max() for inside in wake_windows(table, vdd))


def wake_pin_droop(table, vdd):
    """Largest fall of the VDD or VDDA pin below the supply from each wake request to READY, in volts.

    Each pin is fed from its source through the bench's supply resistance.
    """
    table.require(["vdd", "vdda"])
    lowest = np.minimum(table.column("vdd"), table.column("vdda"))
    return max(vdd - lowest[inside].min() for inside in wake_windows(table, vdd))


def release_timing(table, vdd):
    """Slowest release after the switch closes on wake, and the least time left before READY, in ns."""
    table.require(["bl_on", "release", "ready"])
    on, on_directions = table.crossings("bl_on", vdd / 2)
    released, released_directions = table.crossings("release", vdd / 2)
    ready, ready_directions = table.crossings("ready", vdd / 2)
    delays, spares = [], []
    for start in on[on_directions > 0]:
        after = released[(released_directions > 0) & (released > start)]
        if not after.size:
            raise MeasureError(f"{table.path}: release never rises after bl_on at {start / NS:.3f} ns")
        delays.append(after[0] - start)
        rise = ready[(ready_directions > 0) & (ready > start)]
        if rise.size:
            spares.append(rise[0] - after[0])
    if not delays or not spares:
        raise MeasureError(f"{table.path}: no wake with bl_on, release and READY rising")
    return max(delays) / NS, min(spares) / NS


def wake_supply_figures(table, vdd):
    """Word lines in sleep, wake inrush and the release delay of the wake bench."""
    yield "sleep_wordline_mv", sleep_wordline_peak(table, vdd) * 1000
    yield "inrush_ma", wake_inrush(table, vdd) * 1000
    # the pins' droop through the wake bench's 1 ohm in each supply
    yield "inrush_droop_mv", wake_pin_droop(table, vdd) * 1000
    delay, spare = release_timing(table, vdd)
    yield "release_delay_ns", delay
    yield "release_to_ready_ns", spare


def periphery_droop(table, vdd):
    """Largest drop of VDDP below VDD once READY is up, in percent of VDD."""
    table.require(["vddp", "ready"])
    times, directions = table.crossings("ready", vdd / 2)
    rises = times[directions > 0]
    if not rises.size:
        raise MeasureError(f"{table.path}: READY never rises")
    inside = table.time >= rises[0]
    return 100 * (vdd - table.column("vddp")[inside].min()) / vdd


def read_access_figures(table, vdd, cases=CASES):
    cycles = find_cycles(table, vdd)
    reads = check_reads(table, vdd, cycles)
    worst = {case: [None] * WORD_BITS for case in cases}
    previous = None
    for read in reads:
        edge = read.cycle.edge
        if read.expected is None:
            raise MeasureError(f"{table.path}: the read at {edge / NS:.3f} ns is of word {read.cycle.address}, "
                               "never written")
        for bit in range(WORD_BITS):
            new = (read.expected >> bit) & 1
            correct, settled = bit_settle(table, bit, new, vdd, read.cycle)
            if not correct:
                raise MeasureError(f"{table.path}: q{bit} ends the read at {edge / NS:.3f} ns at {1 - new}, not {new}")
            if previous is None:
                continue
            case = {(1, 0): "0after1", (0, 1): "1after0", (1, 1): "1after1"}.get(((previous >> bit) & 1, new))
            if case not in worst:
                continue
            access = settled - edge
            if worst[case][bit] is None or access > worst[case][bit]:
                worst[case][bit] = access
        previous = read.expected

    # check coverage
    gaps = [f"{case} on q{bit}" for case in cases for bit in range(WORD_BITS) if worst[case][bit] is None]
    if gaps:
        raise MeasureError(f"{table.path}: no read covers {', '.join(gaps)}")

    case_worst = {case: max(worst[case]) / NS for case in cases}
    yield "access_ns", max(case_worst.values())
    for case in cases:
        yield f"access_{case}_ns", case_worst[case]


def transfer_curve(x, y):
    """Rotate a falling curve by 45 degrees, giving v along u with u increasing."""
    u = (x - y) / math.sqrt(2)
    v = (x + y) / math.sqrt(2)
    if u[0] > u[-1]:
        u, v = u[::-1], v[::-1]
    return u, v


def hold_snm_figures(table):
    table.require(["vin", "out1", "out2"])
    vin, outputs = table.column("vin"), {name: table.column(name) for name in ("out1", "out2")}
    if np.any(np.diff(vin) <= 0):
        raise MeasureError(f"{table.path}: vin does not increase along the sweep")
    for name, values in outputs.items():
        rise = np.diff(values).max()
        if rise > CURVE_NOISE:
            raise MeasureError(f"{table.path}: {name} rises by {rise * 1e3:.3g} mV, not a falling transfer curve")

    # Clip the noise-level rises, so each rotated curve has one value per position.
    out1 = np.minimum.accumulate(outputs["out1"])
    out2 = np.minimum.accumulate(outputs["out2"])

    # rotate both curves
    u1, v1 = transfer_curve(vin, out1)
    u2, v2 = transfer_curve(out2, vin)
    low, high = max(u1[0], u2[0]), min(u1[-1], u2[-1])
    if low >= high:
        raise MeasureError(f"{table.path}: the two transfer curves do not overlap")
    grid = np.union1d(u1, u2)
    grid = grid[(grid >= low) & (grid <= high)]

    # The diagonal gap between the curves is the largest square's diagonal.
    gap = (np.interp(grid, u1, v1) - np.interp(grid, u2, v2)) / math.sqrt(2)
    upper_left, lower_right = gap.max(), -gap.min()
    for lobe, side in (("upper-left", upper_left), ("lower-right", lower_right)):
        if side <= 0:
            raise MeasureError(f"{table.path}: the butterfly has no {lobe} lobe")

    yield "snm_mv", upper_left * 1e3
    yield "snm_lower_right_mv", lower_right * 1e3
    yield "snm_min_mv", min(upper_left, lower_right) * 1e3


# Post script support

def supply():
    text = os.environ.get("SIGNOFF_VDD")
    try:
        vdd = float(text)
    except (TypeError, ValueError):
        raise MeasureError(f"SIGNOFF_VDD is '{text}', not a supply in volts") from None
    if not 0 < vdd < 10:
        raise MeasureError(f"SIGNOFF_VDD is {vdd}, not a supply in volts")
    return vdd


def open_table(filename):
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    table = load_table(Path(folder) / filename)
    print(f"{filename}: {len(table.time)} rows, {len(table.names)} columns", file=sys.stderr)
    return table


def printed_figures(text, names):
    """The last value printed as 'name = number' for each name; a missing or garbled one fails."""
    figures = {}
    for name in names:
        values = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
        if not values:
            raise MeasureError(f"no value printed for {name}")
        try:
            value = float(values[-1])
        except ValueError:
            raise MeasureError(f"{name} is printed as '{values[-1]}', not a number") from None
        if not math.isfinite(value):
            raise MeasureError(f"{name} is printed as {values[-1]}")
        figures[name] = value
    return figures


def format_figure(value):
    if isinstance(value, (int, np.integer)):
        return str(int(value))
    return f"{value:.6g}"


def print_figures(figures):
    for name, value in figures:
        print(f"{name} = {format_figure(value)}", flush=True)


@contextlib.contextmanager
def reported_failures(script):
    try:
        yield
    except MeasureError as error:
        print(f"{script}: {error}", file=sys.stderr)
        sys.exit(1)


# Model parameters from block benches

SHORT_READ_CASES = ("0after1", "1after0")


def short_read_access_figures(table, vdd, cases=SHORT_READ_CASES):
    """Worst access over the given cases, each of which every bit must show."""
    return read_access_figures(table, vdd, cases)


def switching_threshold(vin, vout, level):
    """Input at which a monotonic transfer curve crosses the output level; more than one crossing fails."""
    vin, vout = np.asarray(vin, dtype=float), np.asarray(vout, dtype=float)
    if vin.size < 2 or vin.shape != vout.shape or not np.isfinite(vin).all() or not np.isfinite(vout).all():
        raise MeasureError("a transfer curve needs two or more finite points of equal length")
    if (np.diff(vin) <= 0).any():
        raise MeasureError("the input of a transfer curve does not increase")
    above = vout >= level
    index = np.flatnonzero(above[1:] != above[:-1])
    if index.size != 1:
        raise MeasureError(f"the transfer curve crosses {level:.4g} V {index.size} times, not once")
    first = index[0]
    fraction = (level - vout[first]) / (vout[first + 1] - vout[first])
    return vin[first] + fraction * (vin[first + 1] - vin[first])


def effective_current(voltage, current, low, high):
    """Current that moves a fixed capacitance from low to high, or back, in the same time as I(V) does.

    That is the harmonic mean of |I| over [low, high]: (high - low) / integral of dV / |I|.
    The current must keep one sign and stay non-zero over the range.
    """
    voltage, current = np.asarray(voltage, dtype=float), np.asarray(current, dtype=float)
    if voltage.size < 2 or voltage.shape != current.shape:
        raise MeasureError("a current sweep needs two or more points of equal length")
    if not np.isfinite(voltage).all() or not np.isfinite(current).all():
        raise MeasureError("a current sweep holds a value that is not finite")
    if (np.diff(voltage) <= 0).any():
        raise MeasureError("the voltage of a current sweep does not increase")
    if not low < high:
        raise MeasureError(f"the range {low:.4g} V to {high:.4g} V is empty")
    if low < voltage[0] or high > voltage[-1]:
        raise MeasureError(f"the range {low:.4g} V to {high:.4g} V leaves the sweep "
                           f"({voltage[0]:.4g} V to {voltage[-1]:.4g} V)")

    # integrate 1/|I| on the sweep points inside the range and its two ends
    inside = (voltage > low) & (voltage < high)
    points = np.concatenate(([low], voltage[inside], [high]))
    values = np.interp(points, voltage, current)
    if (values > 0).any() and (values < 0).any():
        raise MeasureError(f"the current changes sign between {low:.4g} V and {high:.4g} V")
    if (values == 0).any():
        raise MeasureError(f"the current is zero between {low:.4g} V and {high:.4g} V")
    resistance = np.trapezoid(1 / np.abs(values), points)
    return (high - low) / resistance


def ramp_capacitance(time, voltage, current, start, level, static=None):
    """Capacitance from the charge that a ramp moves from a quiet start time until the node reaches a level.

    C = |integral of (I - static(V)) dt| / |V(start) - level|. The static current is a callable of the node
    voltage (the DC current that the node draws at that level), or None for none.
    """
    time, voltage, current = (np.asarray(values, dtype=float) for values in (time, voltage, current))
    if time.size < 2 or not time.shape == voltage.shape == current.shape:
        raise MeasureError("a ramp needs two or more points of time, voltage and current of equal length")
    if not (np.isfinite(time).all() and np.isfinite(voltage).all() and np.isfinite(current).all()):
        raise MeasureError("a ramp holds a value that is not finite")
    if (np.diff(time) <= 0).any():
        raise MeasureError("the time of a ramp does not increase")
    if not time[0] <= start < time[-1]:
        raise MeasureError(f"the ramp start {start:.4g} s lies outside the table")

    # find the first time after the start that the node reaches the level
    initial = float(np.interp(start, time, voltage))
    if initial == level:
        raise MeasureError(f"the node starts at the level {level:.4g} V")
    falling = level < initial
    after = time > start
    reached = after & ((voltage <= level) if falling else (voltage >= level))
    if not reached.any():
        raise MeasureError(f"the node never reaches {level:.4g} V after {start:.4g} s")
    stop_index = np.flatnonzero(reached)[0]
    before = stop_index - 1
    if time[before] <= start:
        stop = start + (time[stop_index] - start) * (level - initial) / (voltage[stop_index] - initial)
    else:
        stop = time[before] + (time[stop_index] - time[before]) * (level - voltage[before]) / (
            voltage[stop_index] - voltage[before])

    # integrate the charging current over the window
    points = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    flow = np.interp(points, time, current)
    if static is not None:
        flow = flow - np.array([static(value) for value in np.interp(points, time, voltage)])
    charge = np.trapezoid(flow, points)
    return abs(charge) / abs(initial - level)


CAPACITOR_LINE = re.compile(r"^c\S*\s+(\S+)\s+(\S+)\s+(\S+)", re.IGNORECASE)
SPICE_SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
                "f": 1e-15, "a": 1e-18}


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", text.lower())
    if not match:
        raise MeasureError(f"'{text}' is not a SPICE number")
    return float(match.group(1)) * SPICE_SCALES.get(match.group(2), 1.0)


def net_capacitance(netlist, subckt, net):
    """Sum of the capacitors of one subcircuit that touch a net, each counted as if to ground."""
    lines = []
    inside = False
    for line in netlist.splitlines():
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == subckt.lower():
            if inside or lines:
                raise MeasureError(f"subcircuit {subckt} is defined twice")
            inside = True
        elif keyword == ".ends" and inside:
            inside = False
            lines.append(None)
        elif inside:
            lines.append(line)
    if not lines or lines[-1] is not None:
        raise MeasureError(f"no whole subcircuit {subckt} in the netlist")

    total, count = 0.0, 0
    for line in lines[:-1]:
        match = CAPACITOR_LINE.match(line)
        if match and net.lower() in (match.group(1).lower(), match.group(2).lower()):
            if match.group(1).lower() == match.group(2).lower():
                continue
            total += spice_number(match.group(3))
            count += 1
    if not count:
        raise MeasureError(f"no capacitor of {subckt} touches {net}")
    return total


def crossing_time(table, name, level, rising, start, stop, last=False):
    """First (or last) time in [start, stop) that a signal crosses the level in the given direction."""
    times, directions = table.crossings(name, level, start, stop)
    match = times[directions == (1 if rising else -1)]
    if not match.size:
        direction = "rises" if rising else "falls"
        raise MeasureError(f"{table.path}: {name} never {direction} through {level:.4g} V "
                           f"between {start / NS:.3f} ns and {stop / NS:.3f} ns")
    return match[-1] if last else match[0]


def read_stage_delays(table, vdd, trip):
    """Stage delays of one read of a 1: clock buffer, word line, sense and latch, output driver, in ns.

    Each stage runs from the 50 % point of its input (the sense trip point on RBL) to that of its output.
    The output gate and Q are taken at their last crossings, after any dip at the start of the read.
    """
    table.require(["clk", "rd_en", "rwl0", "rbl0", "out_n", "q0"])
    end = table.time[-1]
    half = vdd / 2
    edge = crossing_time(table, "clk", half, True, table.time[0], end)
    enable = crossing_time(table, "rd_en", half, True, edge, end)
    line = crossing_time(table, "rwl0", half, True, enable, end)
    sensed = crossing_time(table, "rbl0", trip, False, line, end)
    gate = crossing_time(table, "out_n", half, False, sensed, end, last=True)
    output = crossing_time(table, "q0", half, True, gate, end, last=True)
    for name in ("out_n", "q0"):
        if (table.value(name, end) >= half) != (name == "q0"):
            raise MeasureError(f"{table.path}: {name} ends the read on the wrong side of {half:.4g} V")
    yield "clock_buffer_ns", (enable - edge) / NS
    yield "word_line_ns", (line - enable) / NS
    yield "sense_latch_ns", (gate - sensed) / NS
    yield "drive_ns", (output - gate) / NS


def butterfly_loop_gain(vin, out1, out2):
    """Loop gain of two half cells at their metastable point, the product of each curve's slope where out = in.

    The pair holds a state, and its butterfly has two lobes, exactly when this exceeds 1. The largest
    square of the butterfly is no test here: with a gain under 1 the two curves still part on either
    side of their one crossing, which reads as two lobes. Each slope is taken over the two sweep steps
    either side of the crossing. Where the n-well's junction leakage lifts an output above every input
    of a low supply, that curve has no crossing and the pair no gain.
    """
    vin, out1, out2 = (np.asarray(values, dtype=float) for values in (vin, out1, out2))
    if vin.size < 5 or not vin.shape == out1.shape == out2.shape:
        raise MeasureError("a butterfly needs five or more points of equal length")
    if not (np.isfinite(vin).all() and np.isfinite(out1).all() and np.isfinite(out2).all()):
        raise MeasureError("a butterfly holds a value that is not finite")
    if (np.diff(vin) <= 0).any():
        raise MeasureError("vin does not increase along the butterfly sweep")
    gain = 1.0
    for out in (out1, out2):
        above = out > vin
        falls = np.flatnonzero(above[:-1] & ~above[1:])
        if not falls.size:
            return 0.0
        first = max(falls[0] - 1, 0)
        last = min(falls[0] + 2, vin.size - 1)
        gain *= abs((out[last] - out[first]) / (vin[last] - vin[first]))
    return gain


def retention_floor(levels, gains):
    """Lowest supply from which every higher supply of the sweep gives the half cells a loop gain above 1."""
    if len(levels) != len(gains) or not levels:
        raise MeasureError("the hold sweep needs one loop gain for each supply")
    order = np.argsort(levels)
    levels = [float(levels[index]) for index in order]
    gains = [float(gains[index]) for index in order]
    if len(set(levels)) != len(levels):
        raise MeasureError("the hold sweep repeats a supply")
    if gains[-1] <= 1:
        raise MeasureError(f"the cell is not bistable even at the highest supply of the sweep, {levels[-1]:.4g} V")
    lowest = levels[-1]
    for level, gain in zip(reversed(levels), reversed(gains)):
        if gain <= 1:
            break
        lowest = level
    if lowest == levels[0]:
        raise MeasureError(f"the cell is still bistable at the lowest supply of the sweep, {levels[0]:.4g} V")
    return lowest
