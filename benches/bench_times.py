#!/usr/bin/env python3
"""Print each bench's simulation time from the run folders of a signoff run."""
import sys
from pathlib import Path


def main(folder):
    # each run folder holds its deck, written at the start, and its log, written to the end
    spec = Path(folder) / "spec"
    benches = sorted(path for path in spec.glob("*") if path.is_dir()) if spec.is_dir() else []
    if not benches:
        print(f"bench times: no run folders under {spec}", file=sys.stderr)
        return 1
    print("bench times, from the deck and log file times of each run:")
    for bench in benches:
        runs = [run for run in bench.iterdir() if (run / "run.sp").is_file() and (run / "run.log").is_file()]
        if not runs:
            print(f"  {bench.name}: no finished run")
            continue
        times = [(run / "run.log").stat().st_mtime - (run / "run.sp").stat().st_mtime for run in runs]
        print(f"  {bench.name}: {len(runs)} runs, {sum(times) / 60:.1f} min in all, longest {max(times) / 60:.1f} min")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/persist8t"))
