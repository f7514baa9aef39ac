#!/usr/bin/env python3
"""Compare candidate periphery switch devices: off leakage and on resistance per um at each corner."""
import os
import re
import subprocess
import sys
import tempfile

CORNERS = {"tt": (1.8, 27), "ss": (1.62, 0), "ff": (1.98, 70), "sf": (1.62, 0), "fs": (1.62, 70)}
WIDTH = 10.0
ON_DROP = 0.05

# candidates: name, channel lengths in series
CANDIDATES = [("single 0.15 um", [0.15]), ("two 0.15 um in series", [0.15, 0.15]),
              ("single 0.25 um", [0.25]), ("single 0.3 um", [0.3]), ("single 0.5 um", [0.5])]


def deck(process, vdd, temp):
    # gmin far below the leakage, which reaches 0.02 pA/um at the cold corners
    lines = ["switch candidates", f".lib {os.environ['PDK_ROOT']}/sky130A/libs.tech/ngspice/sky130.lib.spice {process}",
             f".temp {temp}", ".option gmin=1e-18", f"vdd vdd 0 {vdd}"]
    for index, (_, lengths) in enumerate(CANDIDATES):
        for mode, gate, drain in (("off", "vdd", "0"), ("on", "0", f"{vdd - ON_DROP}")):
            top = f"d{mode}{index}"
            lines.append(f"v{top} {top} 0 {drain}")
            node = "vdd"
            for stage, length in enumerate(lengths):
                lower = top if stage == len(lengths) - 1 else f"{top}_{stage}"
                lines.append(f"x{top}_{stage} {lower} {gate} {node} vdd sky130_fd_pr__pfet_01v8 w={WIDTH} l={length}")
                node = lower
    lines += [".control", "op"]
    for index in range(len(CANDIDATES)):
        lines.append(f"print i(vdoff{index}) i(vdon{index})")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(process, vdd, temp):
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "switch.sp")
        with open(path, "w") as handle:
            handle.write(deck(process, vdd, temp))
        result = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True, cwd=folder, timeout=600)
    values = dict(re.findall(r"^i\((vd\w+)\)\s*=\s*(\S+)", result.stdout, re.MULTILINE))
    if result.returncode != 0 or len(values) != 2 * len(CANDIDATES):
        sys.exit(f"ngspice failed at {process}: {result.stderr[-2000:]}")
    return values


def main():
    print("| Device | Corner | Off leakage, pA/um | On resistance, ohm um |")
    print("|---|---|---|---|")
    for corner, (vdd, temp) in CORNERS.items():
        print(f"running {corner}", file=sys.stderr)
        values = run(corner, vdd, temp)
        for index, (name, _) in enumerate(CANDIDATES):
            leakage = abs(float(values[f"vdoff{index}"])) / WIDTH * 1e12
            resistance = ON_DROP / abs(float(values[f"vdon{index}"])) * WIDTH
            print(f"| {name} | {corner} | {leakage:.3g} | {resistance:.4g} |")


if __name__ == "__main__":
    main()
