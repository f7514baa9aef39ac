#!/usr/bin/env python3
# Timed model against the transistors

import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

import measure
from decks import environment, run as run_deck, write_deck

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
WORDS = 16
BITS = 16
CHECKERBOARD = [0x5555 if word % 2 == 0 else 0xAAAA for word in range(WORDS)]
NS = 1e-9
FF = 1e-15

# VVDD counts as settled within this distance of VDD, as in the wake budget
SETTLE_BAND_V = 0.01

# Charge step into VVDD: a step of VDD through this capacitor moves VVDD by about 0.1 V
INJECT_FF = 100.0

# Half-cell supplies of the hold sweep
HOLD_LEVELS_MV = range(20, 901, 10)









def table(folder, name):
    return measure.load_table(folder / name)


def column(data, name):
    data.require([name])
    return data.column(name)


def current_column(data, source):
    """The branch current of a voltage source, under either of the names that wrdata gives it."""
    for name in (f"i({source})", f"{source}#branch"):
        if name in data.columns:
            return data.columns[name]
    raise measure.MeasureError(f"{data.path} has no current of {source}")


# Block benches

def cells_parameters(folder, header, netlist, vdd):
    """Sense trip point, read current, RBL and pin capacitance, and the header's current curve."""
    run_deck("model", write_deck(BENCHES / "model_cells.sp", folder / "model_cells.sp", header, netlist), folder)

    # find the trip point of the sense inverter
    idle = table(folder, "model_idle.dat")
    rbl = column(idle, "rbl")
    trip = measure.switching_threshold(rbl, column(idle, "sense"), vdd / 2)
    idle_column = current_column(idle, "vrbl") - current_column(idle, "vcell")

    # average the net read current over the swing from VDD to the trip point, keeper included
    read = table(folder, "model_read_current.dat")
    read_current = measure.effective_current(column(read, "rbl"), current_column(read, "vrbl"), trip, vdd)

    # take the capacitance of the column's own RBL, less its static current, and of the output pin
    ramps = table(folder, "model_ramps.dat")
    column_rbl = measure.ramp_capacitance(
        ramps.time, column(ramps, "rbl"), current_column(ramps, "vrbl") - current_column(ramps, "vcell"),
        0.4 * NS, trip, static=lambda level: np.interp(level, rbl, idle_column))
    pin = measure.ramp_capacitance(ramps.time, column(ramps, "pin"), current_column(ramps, "vpin"),
                                   0.4 * NS, vdd / 2)

    # keep the header current against VVDD
    header_sweep = table(folder, "model_header.dat")
    header_curve = (column(header_sweep, "header_vvdd"), current_column(header_sweep, "vheader_vvdd"))

    return {"trip_v": trip, "read_current_ua": read_current * 1e6, "column_rbl_ff": column_rbl / FF,
            "pin_ff": pin / FF}, header_curve


def hold_level(folder, header, netlist):
    """Lowest half-cell supply that still holds a state, in its own deck of the half cells alone."""
    sweeps = []
    for level in HOLD_LEVELS_MV:
        sweeps += [f"alter vhold dc = {level / 1000:.3f}",
                   f"dc vsweep 0 {level / 1000:.3f} {level / 200:.4f}m",
                   f"wrdata model_hold_{level}.dat v(vin) v(out1) v(out2)"]
    run_deck("model", write_deck(BENCHES / "model_hold.sp", folder / "model_hold.sp", header, netlist,
                   [(r"^\* sweep each supply$", "\n".join(sweeps))]), folder)
    levels, gains = [], []
    for level in HOLD_LEVELS_MV:
        sweep = table(folder, f"model_hold_{level}.dat")
        gains.append(measure.butterfly_loop_gain(column(sweep, "vin"), column(sweep, "out1"), column(sweep, "out2")))
        levels.append(level / 1000)
    return measure.retention_floor(levels, gains)


def core_drivers():
    """Drivers and held states of the core deck, RBL0 on its own driver."""
    lines = ["* word lines and bit lines, each through 100 ohm from its driver"]
    for word in range(WORDS):
        lines += [f"rwwl{word} wl_drive wwl{word} 100", f"rrwl{word} wl_drive rwl{word} 100"]
    for bit in range(BITS):
        for line in ("wbl", "wblb", "rbl"):
            drive = "rbl0_drive" if (line, bit) == ("rbl", 0) else "bl_drive"
            lines.append(f"r{line}{bit} {drive} {line}{bit} 100")

    # Hold each low node through the starting operating point. The extracted core has flat cell
    # names, and a hold keeps 1e-18 S after the release so that a node which a faulty layout no
    # longer names is not left alone in the matrix.
    lines.append("* checkerboard held for the starting operating point")
    for word in range(WORDS):
        for bit in range(BITS):
            node = f"xcore.xr{word}_xc{bit}_{'qb' if (CHECKERBOARD[word] >> bit) & 1 else 'q'}"
            lines.append(f"bhold_{word}_{bit} {node} 0 i=v({node})*(time > 0 ? 1e-18 : 1)")
    return "\n".join(lines) + "\n"


def core_parameters(folder, header, netlist, vdd, trip):
    """Retention level and currents, standby current, VVDD capacitance and the core's share of RBL0."""
    (folder / "model_core_drivers.sp").write_text(core_drivers())
    deck = write_deck(BENCHES / "model_core.sp", folder / "model_core.sp", header, netlist,
                      [(r"^\.param standby = 0$", f".param standby = 0 inject_ff = {INJECT_FF:g}")])
    printed = measure.printed_figures(run_deck("model", deck, folder), ["vret_v", "retention_na", "standby_na"])

    # take the VVDD capacitance from the charge step, which shares it with the injecting capacitor
    retention = table(folder, "model_retention.dat")
    before, after = 19.9 * NS, 21.9 * NS
    step = retention.value("inject_drive", after) - retention.value("inject_drive", before)
    rise = retention.value("vvdd", after) - retention.value("vvdd", before)
    if not 0 < rise <= step * 1.001:
        raise measure.MeasureError(f"VVDD moves by {rise * 1e3:.4g} mV on a {step:.4g} V charge step")
    # A core whose VVDD is VDDA itself takes the whole step, which reads as no capacitance of its own.
    vvdd_cap = max(INJECT_FF * (step / rise - 1), 0.0)

    # take the core's share of RBL0 from its ramp in standby
    standby = table(folder, "model_standby.dat")
    rbl_current = current_column(standby, "vrbl0")
    quiet = float(np.interp(19.9 * NS, standby.time, rbl_current))
    core_rbl = measure.ramp_capacitance(standby.time, column(standby, "rbl0"), rbl_current, 19.9 * NS, trip,
                                        static=lambda level: quiet)

    return {"retention_v": printed["vret_v"], "retention_ua": printed["retention_na"] / 1000,
            "standby_ua": printed["standby_na"] / 1000, "vvdd_cap_ff": vvdd_cap, "core_rbl_ff": core_rbl / FF}


def header_current(curve, vdd, level):
    """Constant current that settles VVDD from the retention level in the time the header takes.

    The header's current falls to nothing at VDD, so the settle runs to SETTLE_BAND_V below it. A level
    already inside twice that band is taken from twice the band, so the wake still has a current to use.
    """
    start = min(level, vdd - 2 * SETTLE_BAND_V)
    stop = vdd - SETTLE_BAND_V
    average = measure.effective_current(curve[0], curve[1], start, stop)
    return average * (vdd - start) / (stop - start)


def periphery_parameters(folder, header, netlist, vdd, trip, core_rbl_ff):
    """Clock buffer, word line, sense and latch, and output driver delays through one read."""
    rwl_wire = measure.net_capacitance(netlist.read_text(), "persist8t_core", "rwl0") / FF
    deck = write_deck(BENCHES / "model_periphery.sp", folder / "model_periphery.sp", header, netlist,
                      [(r"^\.param rwl_wire_ff = .*$", f".param rwl_wire_ff = {rwl_wire:.6g}"),
                       (r"^\.param rbl_core_ff = .*$", f".param rbl_core_ff = {core_rbl_ff:.6g}")])
    run_deck("model", deck, folder)
    delays = dict(measure.read_stage_delays(table(folder, "model_periphery.dat"), vdd, trip))
    delays["rwl_wire_ff"] = rwl_wire
    return delays


def macro_access(folder, header, netlist, vdd):
    """Read access of the whole macro, transistors with the extracted core."""
    # Link the compiled sequencer into the run folder, because ngspice expands $ROOT in an include
    # path but not in the co-simulator's arguments, and it lowers the case of those.
    sequencer = ROOT / "build" / "rtl" / "persist_power_sequencer.vvp"
    if not sequencer.is_file():
        raise measure.MeasureError(f"{sequencer} is missing; run make")
    link = folder / "persist_power_sequencer.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(sequencer)
    cosim = (BENCHES / "cosim.sp").read_text()
    if cosim.count('sim_args=["$ROOT/build/rtl/persist_power_sequencer.vvp"]') != 1:
        raise measure.MeasureError(f"{BENCHES / 'cosim.sp'} does not name the compiled sequencer once")
    (folder / "cosim.sp").write_text(cosim.replace("$ROOT/build/rtl/persist_power_sequencer.vvp", "persist_power_sequencer.vvp"))
    deck = write_deck(BENCHES / "model_read.sp", folder / "model_read.sp", header, netlist,
                      [(r"^\.include \$ROOT/benches/cosim\.sp$", ".include cosim.sp")])
    run_deck("model", deck, folder)
    figures = dict(measure.short_read_access_figures(table(folder, "model_read.dat"), vdd))
    for name, value in figures.items():
        print(f"model: transistor {name} = {value:.6g}", file=sys.stderr)
    return figures["access_ns"]


def model_run(folder, parameters):
    """Access and leakage ratio of the timed model in Icarus, with the measured parameters."""
    print("model: running the timed model in Icarus", file=sys.stderr, flush=True)
    overrides = [f"-Pmodel_access_tb.{name}={value:.9e}" for name, value in parameters.items()]
    build = subprocess.run(["iverilog", "-g2012", "-o", str(folder / "model_access_tb.vvp"), *overrides,
                            str(ROOT / "tests" / "model_access_tb.sv"), str(ROOT / "model" / "persist8t.sv"),
                            str(ROOT / "rtl" / "persist_power_sequencer.sv")],
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise measure.MeasureError(f"iverilog exits with {build.returncode}: {build.stderr.strip()}")
    result = subprocess.run(["vvp", "-n", str(folder / "model_access_tb.vvp")], capture_output=True, text=True)
    (folder / "model_access_tb.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise measure.MeasureError(f"the model bench exits with {result.returncode}; see "
                                   f"{folder / 'model_access_tb.log'}")
    return measure.printed_figures(result.stdout, ["model_access_ns", "leakage_ratio_pct"])


def main():
    header, netlist, folder = environment()
    vdd = measure.supply()

    # set one thread a run and the kit's behaviour settings
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue\n")

    # measure the blocks
    cells, header_curve = cells_parameters(folder, header, netlist, vdd)
    cells["hold_v"] = hold_level(folder, header, netlist)
    core = core_parameters(folder, header, netlist, vdd, cells["trip_v"])
    periphery = periphery_parameters(folder, header, netlist, vdd, cells["trip_v"], core["core_rbl_ff"])
    for name, value in {**cells, **core, **periphery}.items():
        print(f"model: {name} = {value:.6g}", file=sys.stderr)

    # derive the model's parameters
    parameters = {
        "CLOCK_BUFFER_NS": periphery["clock_buffer_ns"],
        "WORD_LINE_NS": periphery["word_line_ns"],
        "RBL_CAP_FF": core["core_rbl_ff"] + cells["column_rbl_ff"],
        "SENSE_SWING_V": vdd - cells["trip_v"],
        "READ_CURRENT_UA": cells["read_current_ua"],
        "SENSE_LATCH_NS": periphery["sense_latch_ns"],
        "LOAD_CAP_FF": cells["pin_ff"],
        "DRIVE_CURRENT_UA": cells["pin_ff"] * (vdd / 2) / periphery["drive_ns"],
        "VDD_V": vdd,
        "RETENTION_V": core["retention_v"],
        "HOLD_V": cells["hold_v"],
        "VVDD_CAP_FF": core["vvdd_cap_ff"],
        "HEADER_CURRENT_UA": header_current(header_curve, vdd, core["retention_v"]) * 1e6,
        "STANDBY_CURRENT_UA": core["standby_ua"],
        "RETENTION_CURRENT_UA": core["retention_ua"],
    }
    unusable = [name for name, value in parameters.items() if not (np.isfinite(value) and value >= 0)]
    if unusable:
        raise measure.MeasureError(f"{', '.join(unusable)} measured as no usable value")
    with open(folder / "model_parameters.txt", "w") as handle:
        for name, value in parameters.items():
            handle.write(f"{name} = {value:.9g}\n")
    measure.print_figures(parameters.items())

    # compare the model's access with the transistors'
    access = macro_access(folder, header, netlist, vdd)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    model = model_run(folder, parameters)
    measure.print_figures([
        ("access_ns", access),
        ("model_access_ns", model["model_access_ns"]),
        ("access_error_pct", 100 * abs(model["model_access_ns"] - access) / access),
        ("leakage_ratio_pct", model["leakage_ratio_pct"]),
    ])

    # report the CPU time of the decks, which the CI log sums per bench
    print(f"model: ngspice used {usage.ru_utime + usage.ru_stime:.1f} s of CPU and "
          f"peaked at {usage.ru_maxrss / 1024:.1f} MB resident", file=sys.stderr)


if __name__ == "__main__":
    with measure.reported_failures("model"):
        main()
