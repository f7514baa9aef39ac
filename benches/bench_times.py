#!/usr/bin/env python3
"""Print each bench's simulation time from the run folders of a signoff run."""
import sys
from pathlib import Path


def main(folder):
    # each run folder holds its deck or command line, written at the start, and its log, written to the end
    spec = Path(folder) / "spec"
    benches = sorted(path for path in spec.glob("*") if path.is_dir()) if spec.is_dir() else []
    if not benches:
        print(f"bench times: no run folders under {spec}", file=sys.stderr)
        return 1
    print("bench times, from the deck and log file times of each run:")
    for bench in benches:
        times = []
        for run in bench.iterdir():
            for start, end in (("run.sp", "run.log"), ("command.log.cmd", "command.log")):
                if (run / start).is_file() and (run / end).is_file():
                    times.append((run / end).stat().st_mtime - (run / start).stat().st_mtime)
                    break
        if not times:
            print(f"  {bench.name}: no finished run")
            continue
        runs = times
        print(f"  {bench.name}: {len(runs)} runs, {sum(times) / 60:.1f} min in all, longest {max(times) / 60:.1f} min")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/persist8t"))
