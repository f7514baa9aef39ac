#!/usr/bin/env python3
# Retention level and cell states at the end of the leakage bench's retention window

import os
import re
import sys
from pathlib import Path

import measure

ROOT = Path(__file__).resolve().parents[1]


def retention_end():
    """The end of the retention window, from the bench's generated stimulus."""
    path = ROOT / "build" / "benches" / "leakage_inputs.sp"
    try:
        found = re.findall(r"^\.param retention_end_ns=(\S+)$", path.read_text(), re.MULTILINE)
    except OSError as error:
        raise measure.MeasureError(f"cannot read {path}: {error.strerror or error}") from None
    if len(found) != 1:
        raise measure.MeasureError(f"{path} sets retention_end_ns {len(found)} times, not once")
    return float(found[0]) * measure.NS


with measure.reported_failures("post_leakage"):
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise measure.MeasureError("SIGNOFF_DIR is not set")
    table = measure.load_raw(Path(folder) / "leakage.raw")
    failures, level, missing = measure.cell_state_failures(table, retention_end())
    if missing:
        # Without the nodes the check cannot see the cells, so each such cell counts as a failure.
        print(f"post_leakage: {len(missing)} cell or supply nodes are not in the netlist, "
              f"for example {', '.join(missing[:3])}; each such cell counts as a failure", file=sys.stderr)
    figures = [("cell_state_failures", failures)]
    if level is not None:
        figures.insert(0, ("vret_v", level))
    measure.print_figures(figures)
