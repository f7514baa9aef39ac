#!/usr/bin/env python3
"""Write the stimulus and cell-state include files of the persist8t decks."""
import math
import os
import sys

import measure

WORDS = 16
BITS = 16
PERIOD_NS = 20.0
SETUP_NS = 2.5
EDGE_NS = 0.1
WAKE_IDLE_CYCLES = 5
# sleep after entry from standby in the leakage bench: VVDD came within 10 mV of its level after
# 2.3 ms at tt and 25 ms at sf, and was still 116 mV above it after 100 ms at ss
SETTLE_NS = 10e9
# time points a decade in that sleep, from 10 ns after the entry to its end
SLEEP_DECADE_POINTS = 20

CHECKERBOARD = [0x5555 if word % 2 == 0 else 0xAAAA for word in range(WORDS)]
INVERSE = [value ^ 0xFFFF for value in CHECKERBOARD]


class Cycle:
    def __init__(self, ce=0, we=0, address=0, data=0, sleep=0, rst_n=1, clock=True, high_ns=None,
                 length_ns=PERIOD_NS):
        self.ce = ce
        self.we = we
        self.address = address
        self.data = data
        self.sleep = sleep
        self.rst_n = rst_n
        self.clock = clock
        self.high_ns = high_ns if high_ns is not None else PERIOD_NS / 2
        self.length_ns = length_ns


def write(address, data, **extra):
    return Cycle(ce=1, we=1, address=address, data=data, **extra)


def read(address, **extra):
    return Cycle(ce=1, we=0, address=address, **extra)


def wake_up():
    """Reset over one falling edge, then idle until READY."""
    return [Cycle(rst_n=0)] + [Cycle() for _ in range(WAKE_IDLE_CYCLES - 1)]


def stopped(duration_ns, **extra):
    return [Cycle(clock=False, **extra) for _ in range(int(round(duration_ns / PERIOD_NS)))]


class Waves:
    """PWL points of every input; cycle k starts at its falling edge."""

    def __init__(self, cycles):
        self.points = {}
        self.cycle_starts = []
        time = 0.0
        previous = None
        for cycle in cycles:
            self.cycle_starts.append(time)
            levels = self.levels(cycle)
            for name, level in levels.items():
                if previous is None:
                    self.points[name] = [(0.0, level)]
                elif previous[name] != level:
                    change = time + SETUP_NS
                    self.points[name] += [(change, previous[name]), (change + EDGE_NS, level)]
            low_ns = PERIOD_NS - PERIOD_NS / 2
            if cycle.clock:
                rise = time + low_ns
                fall = rise + cycle.high_ns
                self.points.setdefault("clk", [(0.0, 0)])
                self.points["clk"] += [(rise, 0), (rise + EDGE_NS, 1), (fall, 1), (fall + EDGE_NS, 0)]
                time = fall
            else:
                time += cycle.length_ns
            previous = levels
        self.points.setdefault("clk", [(0.0, 0)])
        self.stop_ns = time

    @staticmethod
    def levels(cycle):
        levels = {"ce": cycle.ce, "we": cycle.we, "sleep": cycle.sleep, "rst_n": cycle.rst_n}
        for bit in range(4):
            levels[f"a{bit}"] = (cycle.address >> bit) & 1
        for bit in range(BITS):
            levels[f"d{bit}"] = (cycle.data >> bit) & 1
        return levels

    def sources(self):
        lines = ["* input drivers: PWL with 100 ps edges through 100 ohm"]
        for name in sorted(self.points, key=pin_order):
            pairs = " ".join(f"{t:.2f}n {'{vdd}' if level else 0}" for t, level in self.points[name])
            lines.append(f"vin_{name} {name}_src 0 pwl({pairs})")
            lines.append(f"rin_{name} {name}_src {name} 100")
        return lines


def pin_order(name):
    order = ["clk", "rst_n", "sleep", "ce", "we"]
    if name in order:
        return (0, order.index(name))
    return (1 if name[0] == "a" else 2, int(name[1:]))


def bus(name, count):
    return " ".join(f"{name}{i}" for i in range(count))


def held_states(words):
    """Hold the low node of every cell at 0 V in the starting operating point of a transient.

    A .nodeset is dropped once ngspice falls back to gmin stepping, which the whole macro needs
    in sleep, and every cell then settles metastable at half of VVDD. An .ic holds, but ngspice
    searches every circuit node for each .ic node at each Newton iteration, which costs about
    30 s an operating point on this macro. So each low node gets a 1 S conductance to ground
    that is there only at time 0, where the node sits anyway. The high node and VVDD find
    their own levels, and the first time step releases every cell.

    The cell nodes carry the extracted core's flat names (xr0_xc0_q for xr0.xc0.q), because
    signoff does not map the schematic's names onto a core that sits inside the macro. After the
    release each hold keeps 1e-18 S, 1.3 aA at the retention level and far below the array's
    leakage, so that a node which a faulty layout no longer names is not left alone in the
    matrix: the deck then runs, and the cell-state checks count that cell as a failure.
    """
    lines = ["* cell states held for the starting operating point"]
    for word in range(WORDS):
        for bit in range(BITS):
            one = (words[word] >> bit) & 1
            lines.append(hold(f"bhold_{word}_{bit}", f"xdut.xcore.xr{word}_xc{bit}_{'qb' if one else 'q'}"))
    return lines + [""]


def hold(name, node):
    return f"{name} {node} 0 i=v({node})*(time > 0 ? 1e-18 : 1)"


def quiet_release():
    return ["* length of the quiet transient after the release of the held states"] + settings(quiet_stop_s=measure.QUIET_STOP)


def settings(**values):
    """Times that the deck needs, as parameters for its netlist and variables for its control block."""
    lines = [f".param {name}={value:.10g}" for name, value in values.items()]
    lines += [".control"] + [f"set {name} = {value:.10g}" for name, value in values.items()] + [".endc"]
    return lines


def stimulus(cycles, **values):
    waves = Waves(cycles)
    return waves.sources() + [""] + settings(stop_ns=waves.stop_ns, **values)


def function_inputs():
    cycles = wake_up()
    for pattern in (CHECKERBOARD, INVERSE):
        cycles += [write(word, pattern[word]) for word in range(WORDS)]
        cycles += [read(word) for word in range(WORDS)]
    cycles.append(Cycle())
    return stimulus(cycles)


def order_inputs():
    """The cycles in which the function bench's precharge order margin was least, at every corner.

    In the function runs of the CI run of the commit "State the switch and release timing that the
    wake bench at ss gave, in place of estimates", the least margin at each corner came from a read
    of word 15 after a read of word 14 with a write of word 0 next, then from a read of word 0 straight
    after a write of word 15; the least write margin was 3 % to 5 % larger.
    """
    cycles = wake_up()
    cycles += [write(WORDS - 1, CHECKERBOARD[WORDS - 1]), read(0), read(WORDS - 2), read(WORDS - 1),
               write(0, INVERSE[0]), Cycle()]
    return stimulus(cycles)


def read_access_inputs():
    ones, zeros = 0xFFFF, 0x0000
    cycles = wake_up() + [write(0, ones), write(WORDS - 1, zeros)]
    # 0 then 1-after-0, 1-after-1, 0-after-1, on the nearest and the farthest row
    cycles += [read(WORDS - 1), read(0), read(0), read(WORDS - 1)]
    cycles += [write(WORDS - 1, ones), write(0, zeros)]
    cycles += [read(0), read(WORDS - 1), read(WORDS - 1), read(0), Cycle()]
    return stimulus(cycles)


def model_read_inputs():
    # READY rises at the falling edge that ends the fourth cycle, so the writes start in the fifth.
    # Both words are written because a faulty core can lose the held states' names.
    cycles = [Cycle(rst_n=0)] + [Cycle() for _ in range(3)]
    cycles += [write(1, 0x0000), write(0, 0xFFFF), read(1), read(0), read(1)]
    # let the last read settle with the clock stopped low, which costs no clock edges
    cycles.append(Cycle(clock=False))
    return stimulus(cycles)


def power_inputs():
    cycles = wake_up()
    for step in range(10):
        data = 0x5555 if step % 2 == 0 else 0xAAAA
        cycles += [write(step % WORDS, data), read(step % WORDS)]
    cycles.append(Cycle())
    starts = Waves(cycles).cycle_starts
    # average over whole cycles once the first writes have settled
    return stimulus(cycles, from_ns=starts[WAKE_IDLE_CYCLES + 4], to_ns=starts[WAKE_IDLE_CYCLES + 20])


def wake_inputs():
    # sleep from the retention operating point, then wake with a read held on word 0
    # reset over the first falling edge after the clock restarts, since the sequencer starts unknown
    cycles = stopped(1000.0, sleep=1, rst_n=0)
    cycles += [Cycle(sleep=1, rst_n=0, ce=1, address=0), Cycle(sleep=1, ce=1, address=0)]
    cycles += [read(0) for _ in range(5)]
    cycles += [read(word) for word in range(WORDS)]
    # a write straight before sleep entry must survive the parking of the bit lines, and so must
    # the word written before it and a word left alone
    cycles += [write(WORDS - 2, INVERSE[WORDS - 2])]
    cycles += [write(WORDS - 1, INVERSE[WORDS - 1], sleep=1)]
    cycles += stopped(100.0, sleep=1) + [Cycle(sleep=1)]
    cycles += [Cycle() for _ in range(3)] + [read(word) for word in range(WORDS - 3, WORDS)] + [Cycle()]
    return stimulus(cycles)


def leakage_inputs():
    retention_end = 200.0
    window = 20.0
    cycles = stopped(retention_end, sleep=1, rst_n=0) + wake_up() + [Cycle()] + stopped(600.0)
    standby_end = Waves(cycles).stop_ns
    # enter sleep from standby and stop the clock, so VVDD falls to its level on the array's own
    # leakage; at the cold corners that takes milliseconds
    cycles += [Cycle(sleep=1)]
    entry = Waves(cycles).stop_ns
    cycles += [Cycle(sleep=1, clock=False, length_ns=SETTLE_NS)]
    # Time steps: the clocked and stopped phases before the entry need steps of about 1 ns, as a 1 ns
    # largest step gave, and the sleep after it steps of up to 100 ms. A 100 MHz sine on 1 pF that
    # ends 10 ns after the entry holds the steps before it near 1 ns through its truncation error,
    # and a source that drives nothing adds a time point every nanosecond in the two current
    # windows and 20 points a decade from 10 ns after the entry to the end of the sleep. Those bound
    # each step to about 12 % of the time since the entry: with steps of up to 1 ms a single step of
    # 117 us at tt left cells between their levels.
    windows = [(retention_end - window - 10, retention_end), (standby_end - window - 10, standby_end)]
    times = sorted({int(entry)} | {time for start, stop in windows for time in range(int(start), int(stop) + 1)})
    points = [f"{time}n" for time in times]
    decades = math.log10(SETTLE_NS / 10)
    steps = round(decades * SLEEP_DECADE_POINTS)
    points += [f"{entry + 10 ** (1 + decades * step / steps):.10g}n" for step in range(steps + 1)]
    grid = " ".join(f"{point} 0" for point in points)
    # currents are averaged over the last 20 ns of retention and of standby
    return stimulus(cycles, retention_from_ns=retention_end - window, retention_end_ns=retention_end,
                    standby_from_ns=standby_end - window, standby_end_ns=standby_end,
                    entry_ns=entry) + ["", "* time grid", f"vgrid grid 0 pwl({grid})", "rgrid grid 0 1",
                                         f"venvelope envelope 0 pwl(0 1 {entry}n 1 {entry + 10}n 0)",
                                         "btick tick 0 v=sin(6.2832e8*time)*v(envelope)", "ctick tick 0 1p"]


# word 0 holds 0, so its read leaves RBL to the keeper; every other word holds 1, so each
# unselected cell's read stack has its lower device on and leaks into RBL
RBL_MARGIN_WORDS = [0x0000] + [0xFFFF] * (WORDS - 1)


def rbl_margin_inputs():
    # the words come from held cell states, so the bench reads straight after the wake
    hold_ns = 1e6
    cycles = wake_up() + [read(0, high_ns=hold_ns), Cycle()]
    # d_cosim runs once a session, so the trip point comes from a slow ramp on a spare column
    # during the long read
    ramp_start = Waves(cycles).cycle_starts[-2] + PERIOD_NS
    return stimulus(cycles, ramp_start_ns=ramp_start, ramp_stop_ns=ramp_start + 0.9 * hold_ns)


def cell_nodes():
    nodes = [f"v(xdut.xcore.xr{word}_xc{bit}_{node})"
             for word in range(WORDS) for bit in range(BITS) for node in ("q", "qb")]
    return [("* both nodes of every cell\n.save " if first == 0 else "+ ") + " ".join(nodes[first:first + 8])
            for first in range(0, len(nodes), 8)]


def main(folder):
    includes = {
        "function_inputs.sp": function_inputs(),
        "order_inputs.sp": order_inputs(),
        "read_access_inputs.sp": read_access_inputs(),
        "model_read_inputs.sp": model_read_inputs(),
        "power_inputs.sp": power_inputs(),
        "wake_inputs.sp": wake_inputs(),
        "leakage_inputs.sp": leakage_inputs(),
        "rbl_margin_inputs.sp": rbl_margin_inputs(),
        "asleep_inputs.sp": Waves([Cycle(sleep=1, rst_n=0, clock=False)]).sources(),
        "states_checkerboard.sp": held_states(CHECKERBOARD),
        "states_zero.sp": held_states([0] * WORDS),
        "states_rbl_margin.sp": held_states(RBL_MARGIN_WORDS),
        "quiet_release.sp": quiet_release(),
        "cell_nodes.sp": cell_nodes(),
    }
    os.makedirs(folder, exist_ok=True)
    for name, lines in includes.items():
        text = "\n".join(["* Generated by benches/gen_decks.py"] + lines) + "\n"
        with open(os.path.join(folder, name), "w") as handle:
            handle.write(text)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/benches")
