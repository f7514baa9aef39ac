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


def main(folder):
    spec = Path(folder) / "spec"
    benches = sorted(path for path in spec.glob("*") if path.is_dir()) if spec.is_dir() else []
    if not benches:
        print(f"bench times: no run folders under {spec}", file=sys.stderr)
        return 1
    print("bench times, from the deck and log file times of each run (one run a core, so about its CPU time):")
    for bench in benches:
        times = [found for found in map(run_times, bench.iterdir()) if found]
        if not times:
            print(f"  {bench.name}: no finished run")
            continue
        walls = [wall for wall, _ in times]
        line = f"  {bench.name}: {len(times)} runs, {sum(walls) / 60:.1f} min in all, longest {max(walls) / 60:.1f} min"
        cpu = [seconds for _, seconds in times if seconds is not None]
        if cpu:
            line += f"; {len(cpu)} runs report {sum(cpu) / 60:.1f} CPU min of ngspice"
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/persist8t"))
