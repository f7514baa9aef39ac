#!/usr/bin/env python3
# Retention level and cell states at the end of the leakage bench's retention window and of its
# sleep after the entry from standby, and the time that VVDD takes after the entry to come within
# 10 mV of its level at the retention point

import os
import re
import sys
from pathlib import Path

import measure

ROOT = Path(__file__).resolve().parents[1]


SETTLE_BAND = 0.01


def stimulus_time(name):
    """A time of the bench's generated stimulus, in seconds."""
    path = ROOT / "build" / "benches" / "leakage_inputs.sp"
    try:
        found = re.findall(rf"^\.param {name}=(\S+)$", path.read_text(), re.MULTILINE)
    except OSError as error:
        raise measure.MeasureError(f"cannot read {path}: {error.strerror or error}") from None
    if len(found) != 1:
        raise measure.MeasureError(f"{path} sets {name} {len(found)} times, not once")
    return float(found[0]) * measure.NS


with measure.reported_failures("post_leakage"):
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise measure.MeasureError("SIGNOFF_DIR is not set")
    table = measure.load_raw(Path(folder) / "leakage.raw")
    # at the end of the retention window, and at the end of the sleep that follows the entry
    closed, level, missing = measure.closed_cells(table, stimulus_time("retention_end_ns"))
    closed_end, _, _ = measure.closed_cells(table, table.time[-1])
    failures = len(closed | closed_end)
    if missing:
        # Without the nodes the check cannot see the cells, so each such cell counts as a failure.
        print(f"post_leakage: {len(missing)} cell or supply nodes are not in the netlist, "
              f"for example {', '.join(missing[:3])}; each such cell counts as a failure", file=sys.stderr)
    figures = [("cell_state_failures", failures)]
    if level is not None:
        figures.insert(0, ("vret_v", level))
        # VVDD starts at its level at the retention point; a VVDD that is already within the band at
        # the entry (a clamp shorted to VDDA) has settled at once
        entry = stimulus_time("entry_ns")
        settle = measure.settle_time(table, "vvdd", entry, table.value("vvdd", 0.0) + SETTLE_BAND)
        figures.append(("settle_us", settle * 1e6))
    else:
        print("post_leakage: VVDD is not in the netlist, so its settle time is not measured", file=sys.stderr)
    measure.print_figures(figures)
