#!/usr/bin/env python3
"""Write the macro-level ngspice decks of persist8t into benches/."""
import os
import sys

WORDS = 16
BITS = 16
PERIOD_NS = 20.0
SETUP_NS = 2.5
EDGE_NS = 0.1
WAKE_IDLE_CYCLES = 5

CHECKERBOARD = [0x5555 if word % 2 == 0 else 0xAAAA for word in range(WORDS)]
INVERSE = [value ^ 0xFFFF for value in CHECKERBOARD]


class Cycle:
    def __init__(self, ce=0, we=0, address=0, data=0, sleep=0, rst_n=1, clock=True, high_ns=None):
        self.ce = ce
        self.we = we
        self.address = address
        self.data = data
        self.sleep = sleep
        self.rst_n = rst_n
        self.clock = clock
        self.high_ns = high_ns if high_ns is not None else PERIOD_NS / 2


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
                time += PERIOD_NS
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


def preamble(title, sequencer=True):
    if sequencer:
        logic = [
            ".include $ROOT/cells/power_sequencer_xspice.sp",
            ".model power_sequencer_cosim d_cosim simulation=\"ivlng\" "
            "sim_args=[\"$ROOT/build/rtl/power_sequencer.vvp\"] delay=300p",
        ]
    else:
        logic = [".include $ROOT/benches/sequencer_asleep.sp"]
    return [
        title,
        "",
        "* macro",
        ".include $ROOT/cells/bitcell8t.sp",
        ".include $ROOT/cells/persist8t_core.sp",
        ".include $ROOT/cells/persist8t.sp",
    ] + logic + [
        "",
        "* supplies; VDDA and VSSA apart so the array current can be read",
        "vvdd vdd 0 {vdd}",
        "vvss vss 0 0",
        "vvdda vdda 0 {vdd}",
        "vvssa vssa 0 0",
        "vvload vload 0 {vdd}",
        "",
        f"xdut vdd vss vdda vssa clk ce we {bus('a', 4)} {bus('d', BITS)} {bus('q', BITS)} "
        "sleep rst_n ready persist8t",
        "",
        "* output loads: a kit inverter and 10 fF of wire on every Q",
    ] + [f"xload{bit} q{bit} vss vss vload vload qload{bit} sky130_fd_sc_hd__inv_2\ncw_q{bit} q{bit} 0 10f"
         for bit in range(BITS)] + ["cw_ready ready 0 10f", ""]


def nodesets(words):
    lines = ["* cell states for the operating point"]
    for word in range(WORDS):
        for bit in range(BITS):
            one = (words[word] >> bit) & 1
            cell = f"xdut.xcore.xr{word}.xc{bit}"
            lines.append(f".nodeset v({cell}.q)={'{vdd}' if one else 0} v({cell}.qb)={0 if one else '{vdd}'}")
    return lines + [""]


def held_states(words):
    """Hold the low node of every cell during the starting operating point of a transient.

    A .nodeset is dropped once ngspice falls back to gmin stepping, which the whole macro needs
    in sleep, and every cell then settles metastable at half of VVDD. An .ic holds its node
    through the stepping and is released at the first time step. Only the low node is held, at
    the 0 V that it has anyway, so the high node and VVDD find their own levels.
    """
    lines = ["* cell states for the starting operating point"]
    for word in range(WORDS):
        for bit in range(BITS):
            one = (words[word] >> bit) & 1
            lines.append(f".ic v(xdut.xcore.xr{word}.xc{bit}.{'qb' if one else 'q'})=0")
    return lines + [""]


def pins():
    names = ["clk", "ce", "we", "ready", "sleep"] + [f"a{i}" for i in range(4)]
    names += [f"d{i}" for i in range(BITS)] + [f"q{i}" for i in range(BITS)]
    return " ".join(f"v({name})" for name in names)


def inner(names):
    return " ".join(f"v(xdut.{name})" for name in names)


def transient(lines, stop_ns, table, saved, measures=()):
    return lines + [
        f".save {saved}",
        ".control",
        # cap the step at 100 ps; the 20 ps print step alone would force every step to 20 ps
        f"tran 20p {stop_ns:.1f}n 0 100p",
        *measures,
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {table} {saved}",
        ".endc",
        ".end",
    ]


def function_deck():
    cycles = wake_up()
    for pattern in (CHECKERBOARD, INVERSE):
        cycles += [write(word, pattern[word]) for word in range(WORDS)]
        cycles += [read(word) for word in range(WORDS)]
    cycles.append(Cycle())
    waves = Waves(cycles)
    wordlines = [f"rwl{i}" for i in range(WORDS)] + [f"wwl{i}" for i in range(WORDS)]
    saved = f"{pins()} {inner(wordlines + ['pre_n', 'latch_en'])}"
    lines = preamble("persist8t function: checkerboard and inverse on 16 words at 50 MHz")
    lines += waves.sources() + [""] + nodesets([0] * WORDS)
    return transient(lines, waves.stop_ns, "function.dat", saved)


def read_access_deck():
    ones, zeros = 0xFFFF, 0x0000
    cycles = wake_up() + [write(0, ones), write(WORDS - 1, zeros)]
    # 0 then 1-after-0, 1-after-1, 0-after-1, on the nearest and the farthest row
    cycles += [read(WORDS - 1), read(0), read(0), read(WORDS - 1)]
    cycles += [write(WORDS - 1, ones), write(0, zeros)]
    cycles += [read(0), read(WORDS - 1), read(WORDS - 1), read(0), Cycle()]
    waves = Waves(cycles)
    lines = preamble("persist8t read access: every bit in 0-after-1, 1-after-0 and 1-after-1")
    lines += waves.sources() + [""] + nodesets([0] * WORDS)
    return transient(lines, waves.stop_ns, "read_access.dat", pins())


def power_deck():
    cycles = wake_up()
    for step in range(12):
        data = 0x5555 if step % 2 == 0 else 0xAAAA
        cycles += [write(step % WORDS, data), read(step % WORDS)]
    cycles.append(Cycle())
    waves = Waves(cycles)
    first = waves.cycle_starts[WAKE_IDLE_CYCLES + 4]
    last = waves.cycle_starts[WAKE_IDLE_CYCLES + 20]
    lines = preamble("persist8t power: alternating reads and writes of alternating data at 50 MHz")
    lines += waves.sources() + [""] + nodesets([0] * WORDS)
    lines += [
        ".save i(vvdd) i(vvdda) v(vdd) v(q0) v(ready)",
        ".control",
        f"tran 20p {waves.stop_ns:.1f}n 0 100p",
        f"meas tran idd avg i(vvdd) from={first:.1f}n to={last:.1f}n",
        f"meas tran idda avg i(vvdda) from={first:.1f}n to={last:.1f}n",
        f"meas tran supply find v(vdd) at={first:.1f}n",
        "let power = -(idd + idda) * supply * 1000",
        "echo \"power_mw = $&power\"",
        ".endc",
        ".end",
    ]
    return lines


def wake_deck():
    # sleep from the retention operating point, then wake with a read held on word 0
    # reset over the first falling edge after the clock restarts, since the sequencer starts unknown
    cycles = stopped(1000.0, sleep=1, rst_n=0)
    cycles += [Cycle(sleep=1, rst_n=0, ce=1, address=0), Cycle(sleep=1, ce=1, address=0)]
    cycles += [read(0) for _ in range(5)]
    cycles += [read(word) for word in range(WORDS)]
    # a write straight before sleep entry must survive the parking of the bit lines
    cycles += [write(word, INVERSE[word]) for word in range(WORDS - 1)]
    cycles += [write(WORDS - 1, INVERSE[WORDS - 1], sleep=1)]
    cycles += stopped(100.0, sleep=1) + [Cycle(sleep=1)]
    cycles += [Cycle() for _ in range(3)] + [read(word) for word in range(WORDS)] + [Cycle()]
    waves = Waves(cycles)
    saved = f"{pins()} v(vdd) v(xdut.hdr_gate) v(xdut.xcore.vvdd)"
    lines = preamble("persist8t wake: 1 us sleep from the retention operating point, then reads")
    lines += waves.sources() + ["", ".option gmin=1e-15"] + held_states(CHECKERBOARD)
    # the starting point is the operating point with the co-simulated sequencer
    measures = [
        "meas tran start_vvdd find v(xdut.xcore.vvdd) at=0",
        "meas tran start_gate find v(xdut.hdr_gate) at=0",
        "meas tran start_vdd find v(vdd) at=0",
        "let gate_drop = (start_vdd - start_gate) * 1000",
        "echo \"vret_v = $&start_vvdd\"",
        "echo \"hdr_gate_drop_mv = $&gate_drop\"",
    ]
    return transient(lines, waves.stop_ns, "wake.dat", saved, measures)


def leakage_deck():
    retention_end = 200.0
    cycles = stopped(retention_end, sleep=1, rst_n=0) + wake_up() + [Cycle()]
    cycles += stopped(600.0)
    waves = Waves(cycles)
    standby_end = waves.stop_ns
    window = 20.0
    lines = preamble("persist8t leakage: array current in retention and in standby")
    lines += waves.sources() + ["", ".option gmin=1e-15"] + held_states(CHECKERBOARD)
    lines += [
        ".save i(vvdda) i(vvssa) v(ready) v(xdut.xcore.vvdd)",
        ".control",
        f"tran 100p {standby_end:.1f}n 0 1n",
        f"meas tran ret_vdda avg i(vvdda) from={retention_end - window:.1f}n to={retention_end:.1f}n",
        f"meas tran ret_vssa avg i(vvssa) from={retention_end - window:.1f}n to={retention_end:.1f}n",
        f"meas tran sb_vdda avg i(vvdda) from={standby_end - window:.1f}n to={standby_end:.1f}n",
        f"meas tran sb_vssa avg i(vvssa) from={standby_end - window:.1f}n to={standby_end:.1f}n",
        f"meas tran vret find v(xdut.xcore.vvdd) at={retention_end:.1f}n",
        f"meas tran ready_sb find v(ready) at={standby_end:.1f}n",
        "let retention = max(abs(ret_vdda), abs(ret_vssa))",
        "let standby = max(abs(sb_vdda), abs(sb_vssa))",
        "let ratio = 100 * retention / standby",
        "let retention_na = retention * 1e9",
        "let standby_na = standby * 1e9",
        "echo \"retention_na = $&retention_na\"",
        "echo \"standby_na = $&standby_na\"",
        "echo \"vret_v = $&vret\"",
        "echo \"ratio_pct = $&ratio\"",
        ".endc",
        ".end",
    ]
    return lines


def retention_deck():
    lines = preamble("persist8t retention: retention level and hold SNM of the bit cell at that level",
                     sequencer=False)
    cycles = [Cycle(sleep=1, rst_n=0, clock=False)]
    lines += Waves(cycles).sources() + ["", ".option gmin=1e-15"] + nodesets(CHECKERBOARD)
    lines += [
        "* butterfly cell: both half cells, access devices off, bit lines parked at 0",
        "vretention vretention 0 1",
        "vsweep vin 0 pwl(0 0 1u 1)",
        "vparked parked 0 0",
        "xhalf1 vin out1 vretention 0 vdd halfcell",
        "xhalf2 vin out2 vretention 0 vdd halfcell",
        "xaccess1 parked 0 out1 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42",
        "xaccess2 parked 0 out2 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42",
        "",
        ".control",
        "op",
        "let vret = v(xdut.xcore.vvdd)",
        "echo \"vret_v = $&vret\"",
        "set vret_level = $&vret",
        "option gmin=1e-16",
        "op",
        "let shift = abs(v(xdut.xcore.vvdd) - $vret_level) * 1000",
        "echo \"gmin_shift_mv = $&shift\"",
        "alter vretention dc = $vret_level",
        "alter @vsweep[pwl] = [ 0 0 1u $vret_level ]",
        "* Sweep the butterfly as a slow ramp at the default gmin. A DC sweep solves the whole",
        "* macro again at every point, and its picoampere nodes take many iterations there.",
        "option gmin=1e-12",
        "tran 1n 1u 0 2n",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata butterfly.dat v(vin) v(out1) v(out2)",
        ".endc",
        ".end",
    ]
    return lines


def rbl_margin_deck():
    # word 0 holds 0, so its read leaves RBL to the keeper; every other word holds 1, so each
    # unselected cell's read stack has its lower device on and leaks into RBL
    hold_ns = 1e6
    cycles = wake_up() + [write(0, 0x0000)] + [write(word, 0xFFFF) for word in range(1, WORDS)]
    cycles += [read(0, high_ns=hold_ns), Cycle()]
    waves = Waves(cycles)
    # d_cosim runs once a session, so the trip point comes from a slow ramp in the same transient
    ramp_start = waves.cycle_starts[-2] + PERIOD_NS
    ramp_stop = ramp_start + 0.9 * hold_ns
    lines = preamble("persist8t RBL margin: a read of 0 with the clock held high for 1 ms at the fast corner")
    lines += waves.sources() + [""] + nodesets([0] * WORDS)
    lines += [
        "* the sense inverter alone: a spare column with RBL ramped slowly and every control off",
        f"vtrip_rbl trip_rbl 0 pwl(0 0 {ramp_start:.1f}n 0 {ramp_stop:.1f}n {{vdd}})",
        "vtrip_off trip_off 0 0",
        "xtrip trip_rbl vdd vdd trip_off trip_q vdd trip_off trip_off vdd trip_off trip_off vdd vss column",
        "",
        f".save v(vdd) v(xdut.latch_en) {' '.join(f'v(xdut.rbl{bit})' for bit in range(BITS))} v(q0) v(ready) "
        "v(trip_rbl) v(xtrip.sense)",
        ".control",
        # the 1 ms high phase has no events, so let the step grow there; the edges are breakpoints
        f"tran 20p {waves.stop_ns:.1f}n 0 1u",
        "meas tran t_close when v(xdut.latch_en)=0.5*v(vdd) fall=last",
    ]
    for bit in range(BITS):
        lines.append(f"meas tran rbl{bit} find v(xdut.rbl{bit}) at=$&t_close")
    lines.append("let rbl_min = rbl0")
    for bit in range(1, BITS):
        lines.append(f"if rbl{bit} < rbl_min\n  let rbl_min = rbl{bit}\nend")
    lines += [
        "set rbl_level = $&rbl_min",
        f"meas tran trip_v find v(trip_rbl) when v(xtrip.sense)=v(trip_rbl) from={ramp_start:.1f}n to={ramp_stop:.1f}n",
        "let margin = ($rbl_level - trip_v) * 1000",
        "echo \"rbl_min_v = $rbl_level\"",
        "echo \"trip_v = $&trip_v\"",
        "echo \"margin_mv = $&margin\"",
        ".endc",
        ".end",
    ]
    return [line for chunk in lines for line in chunk.split("\n")]


def main(folder):
    decks = {
        "function.sp": function_deck(),
        "read_access.sp": read_access_deck(),
        "power.sp": power_deck(),
        "wake.sp": wake_deck(),
        "leakage.sp": leakage_deck(),
        "retention.sp": retention_deck(),
        "rbl_margin.sp": rbl_margin_deck(),
    }
    for name, lines in decks.items():
        lines.insert(1, "* Generated by benches/gen_decks.py; edit the generator, not this file.")
        text = "\n".join(lines) + "\n"
        with open(os.path.join(folder, name), "w") as handle:
            handle.write(text)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "benches")
