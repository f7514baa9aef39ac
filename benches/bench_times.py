#!/usr/bin/env python3
"""Print each bench's simulation time from the run folders of a signoff run."""
import re
import sys
from pathlib import Path

CPU_LINE = re.compile(r"ngspice used ([0-9.]+) s of CPU")

# Peak resident size: ngspice's `rusage space` at the end of a deck, or a command bench's line
# from getrusage over its ngspice children. Both count MB and GB in powers of 1024.
MEMORY_MARKS = ("Maximum ngspice program size", "s of CPU and peaked at")
MEMORY_LINES = (re.compile(r"Maximum ngspice program size =\s*([0-9.]+) (bytes|kB|MB|GB)\.?\s*$"),
                re.compile(r"s of CPU and peaked at ([0-9.]+) (MB) resident\s*$"))
UNITS = {"bytes": 1, "kB": 2**10, "MB": 2**20, "GB": 2**30}
GB = 2**30


class MemoryLineError(ValueError):
    pass


def peak_memory(log):
    """Largest peak resident size in bytes that a log reports, or None when it reports none."""
    peaks = []
    for line in log.splitlines():
        if not any(mark in line for mark in MEMORY_MARKS):
            continue
        found = [match for match in (pattern.search(line) for pattern in MEMORY_LINES) if match]
        try:
            size = float(found[0].group(1)) * UNITS[found[0].group(2)] if found else 0.0
        except ValueError:
            size = 0.0
        if not size > 0:
            raise MemoryLineError(f"unreadable memory line '{line.strip()}'")
        peaks.append(size)
    return max(peaks) if peaks else None


def run_times(run):
    """Wall seconds of one run from its file times, the CPU seconds that a command reports, and
    the peak resident bytes (None when not reported, or the MemoryLineError of a garbled line)."""
    # each run folder holds its deck or command line, written at the start, and its log, written to the end
    for start, end in (("run.sp", "run.log"), ("command.log.cmd", "command.log")):
        if (run / start).is_file() and (run / end).is_file():
            wall = (run / end).stat().st_mtime - (run / start).stat().st_mtime
            log = (run / end).read_text(errors="replace")
            found = CPU_LINE.findall(log)
            try:
                memory = peak_memory(log)
            except MemoryLineError as error:
                memory = MemoryLineError(f"{run / end}: {error}")
            return wall, float(found[-1]) if found else None, memory
    return None


def bench_lines(benches):
    """A line for each bench folder, and the sum of its run times in seconds."""
    lines, total = [], 0.0
    for bench in benches:
        times = [found for found in map(run_times, sorted(bench.iterdir())) if found]
        if not times:
            lines.append(f"  {bench.name}: no finished run")
            continue
        walls = [wall for wall, _, _ in times]
        total += sum(walls)
        line = f"  {bench.name}: {len(times)} runs, {sum(walls) / 60:.1f} min in all, longest {max(walls) / 60:.1f} min"
        cpu = [seconds for _, seconds, _ in times if seconds is not None]
        if cpu:
            line += f"; {len(cpu)} runs report {sum(cpu) / 60:.1f} CPU min of ngspice"
        lines.append(line + "; " + memory_text([memory for _, _, memory in times]))
    return lines, total


def memory_text(memories):
    """The largest peak resident size of a bench's runs, with the runs that gave none."""
    errors = [memory for memory in memories if isinstance(memory, MemoryLineError)]
    sizes = [memory for memory in memories if isinstance(memory, float)]
    missing = len(memories) - len(errors) - len(sizes)
    if not sizes and not errors:
        return "memory not reported"
    parts = [f"largest peak resident size {max(sizes) / GB:.1f} GB"] if sizes else []
    if missing:
        parts.append(f"memory not reported by {missing} of {len(memories)} runs")
    if errors:
        parts.append(f"memory unreadable in {len(errors)} of {len(memories)} runs, first {errors[0]}")
    return ", ".join(parts)


def config_times(folder):
    """Print the run times of one configuration's signoff output; gives its sum in seconds, or None."""
    folder = Path(folder)
    spec = folder / "spec"
    benches = sorted(path for path in spec.glob("*") if path.is_dir()) if spec.is_dir() else []
    if not benches:
        print(f"bench times: no run folders under {spec}", file=sys.stderr)
        return None
    print(f"bench times of {folder.name}, from the deck and log file times of each run (one run a core, so about its CPU time), "
          f"and the largest peak resident size that any run reports (GB of 2^30 bytes):")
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
