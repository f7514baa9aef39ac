#!/usr/bin/env python3
# Retention level and hold SNM

import os
import resource
import sys
from pathlib import Path

import measure
from decks import environment, run as run_deck, write_deck

ROOT = Path(__file__).resolve().parents[1]

# The level deck's second operating point, at a tenfold lower gmin, up to the end of its control block
GMIN_SHIFT_BLOCK = r"(?s)^\* repeat the operating point with a tenfold lower gmin$.*?(?=^\.endc$)"

# The level deck's quiet transient after the release of the held states
QUIET_RELEASE = r"^tran 1n \{\$quiet_stop_s\} 0 \{\$quiet_stop_s\}$"


def main():
    header, netlist, folder = environment()

    # one thread a run, and the kit's behaviour settings
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue\n")

    # level of the whole macro asleep
    # The cell-state and gmin rows are judged on the run without mismatch at each corner, so a
    # mismatch sample takes its level from the held operating point alone and leaves out the quiet
    # transient and the second operating point.
    level_deck = folder / "retention_level.sp"
    names = ["vret_v", "hdr_gate_drop_mv", "gmin_shift_mv"]
    sample = bool(os.environ.get("SIGNOFF_SEED"))
    replace = []
    if sample:
        names.remove("gmin_shift_mv")
        replace += [(GMIN_SHIFT_BLOCK, ""), (QUIET_RELEASE, "tran 1n 1n 0 1n")]
    write_deck(ROOT / "benches" / "retention_level.sp", level_deck, header, netlist, replace)
    level = measure.printed_figures(run_deck("retention", level_deck, folder), names)

    # count cells out of state, at the held point or after the release
    table = measure.load_raw(folder / "retention_level.raw")
    if sample:
        failures, _, missing = measure.cell_state_failures(table, 0.0)
    else:
        release = measure.released_states(table)
        failures, missing = release.failures, release.missing
        level["release_gap_min_v"] = release.gap_min
        level["release_drift_mv"] = None if release.drift is None else release.drift * 1000
    level["cell_state_failures"] = failures
    measure.print_figures((name, value) for name, value in level.items() if value is not None)
    if failures:
        absent = f"; {table.path} has no column {', '.join(missing)}" if missing else ""
        raise measure.MeasureError(f"{failures} cells lose their state at the retention level{absent}")

    # butterfly of one cell at that level
    butterfly_deck = folder / "butterfly.sp"
    write_deck(ROOT / "benches" / "butterfly.sp", butterfly_deck, header, netlist,
               [(r"^\.param vret=.*$", f".param vret={level['vret_v']:.6g}")])
    run_deck("retention", butterfly_deck, folder)
    measure.print_figures(measure.hold_snm_figures(measure.load_table(folder / "butterfly.dat")))

    # report the CPU time of both decks, which the CI log sums per bench
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"retention: ngspice used {usage.ru_utime + usage.ru_stime:.1f} s of CPU and "
          f"peaked at {usage.ru_maxrss / 1024:.1f} MB resident", file=sys.stderr)


if __name__ == "__main__":
    with measure.reported_failures("retention"):
        main()
