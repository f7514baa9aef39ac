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








def main():
    header, netlist, folder = environment()

    # one thread a run, and the kit's behaviour settings
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue\n")

    # level of the whole macro asleep
    # The retention_gmin row is judged on the run without mismatch at each corner, so a mismatch
    # sample leaves out the second operating point at the lower gmin, a third of the deck's time.
    level_deck = folder / "retention_level.sp"
    names = ["vret_v", "hdr_gate_drop_mv", "cell_state_failures", "gmin_shift_mv"]
    replace = []
    if os.environ.get("SIGNOFF_SEED"):
        names.remove("gmin_shift_mv")
        replace.append((GMIN_SHIFT_BLOCK, ""))
    write_deck(ROOT / "benches" / "retention_level.sp", level_deck, header, netlist, replace)
    level = measure.printed_figures(run_deck("retention", level_deck, folder), names)
    measure.print_figures(level.items())
    if level["cell_state_failures"] != 0:
        raise measure.MeasureError(f"{int(level['cell_state_failures'])} cells lose their state at the retention level")

    # butterfly of one cell at that level
    butterfly_deck = folder / "butterfly.sp"
    write_deck(ROOT / "benches" / "butterfly.sp", butterfly_deck, header, netlist,
               [(r"^\.param vret=.*$", f".param vret={level['vret_v']:.6g}")])
    run_deck("retention", butterfly_deck, folder)
    measure.print_figures(measure.hold_snm_figures(measure.load_table(folder / "butterfly.dat")))

    # report the CPU time of both decks, which the CI log sums per bench
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"retention: ngspice used {usage.ru_utime + usage.ru_stime:.1f} s of CPU", file=sys.stderr)


if __name__ == "__main__":
    with measure.reported_failures("retention"):
        main()
