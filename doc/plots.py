#!/usr/bin/env python3
"""Datasheet plots from the run folders of a signoff run."""
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402

CORNERS = ["tt", "ss", "ff", "sf", "fs"]
FIGURE = re.compile(r"^(\w+) = (-?[0-9.eE+-]+)$", re.MULTILINE)


def printed(path, name):
    """A figure that a run printed as name = number."""
    if not path.is_file():
        raise measure.MeasureError(f"no {path}")
    figures = {key: float(value) for key, value in FIGURE.findall(path.read_text())}
    if name not in figures:
        raise measure.MeasureError(f"{path} prints no {name}")
    return figures[name]


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)
    print(f"plots: wrote {path}")


def butterfly(spec, corner, target):
    table = measure.load_table(spec / "retention" / corner / "butterfly.dat")
    log = spec / "retention" / corner / "command.log"
    figure, axes = plt.subplots(figsize=(4, 4))
    axes.plot(table.column("vin"), table.column("out1"), label="half cell 1")
    axes.plot(table.column("out2"), table.column("vin"), label="half cell 2, mirrored")
    axes.set_xlabel("q (V)")
    axes.set_ylabel("qb (V)")
    axes.set_title(f"Butterfly at {corner}, VVDD = {printed(log, 'vret_v'):.3f} V, SNM {printed(log, 'snm_mv'):.0f} mV", fontsize=9)
    axes.set_aspect("equal")
    axes.legend(fontsize=8)
    save(figure, target)


def snm_histogram(spec, target):
    figure, axes = plt.subplots(figsize=(5, 3.2))
    for corner in CORNERS:
        values = [printed(run / "command.log", "snm_mv")
                  for run in sorted((spec / "retention").glob(f"{corner}_sample_*"))]
        if len(values) != 30:
            raise measure.MeasureError(f"{len(values)} retention samples at {corner}, not 30")
        axes.hist(values, bins=12, histtype="step", label=corner)
    axes.axvline(60, color="black", linestyle="--", linewidth=1, label="60 mV")
    axes.set_xlabel("hold SNM (mV)")
    axes.set_ylabel("samples")
    axes.legend(fontsize=8)
    save(figure, target)


def access_temperature(spec, target):
    runs = sorted((spec / "read_access").glob("ss_temp_*"), key=lambda run: float(run.name.split("_")[-1]))
    if not runs:
        raise measure.MeasureError("no read access runs at ss")
    temperatures = [float(run.name.split("_")[-1]) for run in runs]
    access = [printed(run / "post.log", "access_ns") for run in runs]
    figure, axes = plt.subplots(figsize=(4, 3))
    axes.plot(temperatures, access, marker="o")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("read access (ns)")
    axes.set_title("ss, 1.62 V, extracted core", fontsize=9)
    axes.set_ylim(0, max(access) * 1.3)
    save(figure, target)


def wake_waveform(spec, target):
    table = measure.load_table(spec / "wake" / "ss" / "wake.dat")
    time_ns = table.time * 1e9
    window = (time_ns > 950) & (time_ns < 1200)
    traces = [("clk", "CLK"), ("sleep", "SLEEP"), ("vvdd", "VVDD"), ("ready", "READY"), ("q0", "Q[0]")]
    figure, rows = plt.subplots(len(traces), 1, figsize=(6, 5), sharex=True)
    for axes, (name, label) in zip(rows, traces):
        axes.plot(time_ns[window], table.column(name)[window])
        axes.set_ylabel(label, fontsize=8)
        axes.tick_params(labelsize=7)
    rows[-1].set_xlabel("time (ns)")
    rows[0].set_title("Wake at ss, 1.62 V, 0 C", fontsize=9)
    save(figure, target)


def main(folder, out):
    spec = Path(folder) / "spec"
    out = Path(out)
    butterfly(spec, "sf", out / "butterfly_sf.png")
    snm_histogram(spec, out / "snm_histogram.png")
    access_temperature(spec, out / "access_temperature.png")
    wake_waveform(spec, out / "wake_ss.png")


if __name__ == "__main__":
    with measure.reported_failures("plots"):
        main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/persist8t", sys.argv[2] if len(sys.argv) > 2 else "doc")
