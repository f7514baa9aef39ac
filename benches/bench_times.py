#!/usr/bin/env python3
"""Print each bench's simulation time from the run folders of a signoff run."""
import re
import sys
from pathlib import Path

CPU_LINE = re.compile(r"ngspice used ([0-9.]+) s of CPU")


def run_times(run):
    """Wall seconds of one run from its file times, and the CPU seconds that a command reports."""
    # each run folder holds its deck or command line, written at the start, and its log, written to the end
    for start, end in (("run.sp", "run.log"), ("command.log.cmd", "command.log")):
        if (run / start).is_file() and (run / end).is_file():
            wall = (run / end).stat().st_mtime - (run / start).stat().st_mtime
            found = CPU_LINE.findall((run / end).read_text(errors="replace"))
            return wall, float(found[-1]) if found else None
    return None


def bench_lines(benches):
    """A line for each bench folder, and the sum of its run times in seconds."""
    lines, total = [], 0.0
    for bench in benches:
        times = [found for found in map(run_times, sorted(bench.iterdir())) if found]
        if not times:
            lines.append(f"  {bench.name}: no finished run")
            continue
        walls = [wall for wall, _ in times]
        total += sum(walls)
        line = f"  {bench.name}: {len(times)} runs, {sum(walls) / 60:.1f} min in all, longest {max(walls) / 60:.1f} min"
        cpu = [seconds for _, seconds in times if seconds is not None]
        if cpu:
            line += f"; {len(cpu)} runs report {sum(cpu) / 60:.1f} CPU min of ngspice"
        lines.append(line)
    return lines, total


def config_times(folder):
    """Print the run times of one configuration's signoff output; gives its sum in seconds, or None."""
    folder = Path(folder)
    spec = folder / "spec"
    benches = sorted(path for path in spec.glob("*") if path.is_dir()) if spec.is_dir() else []
    if not benches:
        print(f"bench times: no run folders under {spec}", file=sys.stderr)
        return None
    print(f"bench times of {folder.name}, from the deck and log file times of each run (one run a core, so about its CPU time):")
    lines, spec_total = bench_lines(benches)
    print("\n".join(lines))
    # each planted fault reruns its row's bench in a run folder of its own
    fault_total = 0.0
    faults = sorted(path for path in (folder / "faults").glob("*") if path.is_dir())
    for fault in faults:
        lines, total = bench_lines(sorted(path for path in (fault / "run" / "spec").glob("*") if path.is_dir()))
        fault_total += total
        print(f"  fault {fault.name}:" + ("".join(f"\n  {line}" for line in lines) if lines else " no bench run"))
    print(f"  {folder.name}: {spec_total / 60:.1f} run-minutes of benches and {fault_total / 60:.1f} of "
          f"{len(faults)} faults, {(spec_total + fault_total) / 60:.1f} in all")
    return spec_total + fault_total


def main(folders):
    totals = [config_times(folder) for folder in folders]
    if None in totals:
        return 1
    if len(totals) > 1:
        print(f"run-minutes of all configurations with their faults: {sum(totals) / 60:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:] or ["build/signoff/persist8t"]))
