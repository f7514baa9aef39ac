# Quiet release of held cells on the kit's models

import os
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import gen_decks  # noqa: E402
import measure  # noqa: E402
from decks import run as run_deck  # noqa: E402

HOLDING_V = 1.2
FALLEN_V = 0.05
SHORT_STOP = 10e-9

# Two cells as in the sleeping array, word lines and bit lines at 0, one held at 0 and one at 1.
# The n-well is on the cell supply: with the n-well at VDD, its junction leakage keeps the high
# node of a 50 mV cell above the supply at ss, 0 C, and the cell then holds.
DECK = """persist8t quiet release of two cells on the kit's models
.lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice ss
.include {root}/cells/persist_halfcell.sp
.include {root}/cells/persist_bitcell8t.sp
.include quiet_release.sp
.temp 0
vvdd vvdd 0 {holding}
xr0_xc0 0 0 0 0 0 vvdd 0 vvdd persist_bitcell8t
xr0_xc1 0 0 0 0 0 vvdd 0 vvdd persist_bitcell8t
{holds}
.option gmin=1e-16
.save v(vvdd) {nodes}

.control
set filetype=ascii

* release both cells at the holding supply, then at the supply where no cell holds
tran 1n {{$quiet_stop_s}} 0 {{$quiet_stop_s}}
{write_holding}
alter vvdd dc={fallen}
tran 1n {{$quiet_stop_s}} 0 {{$quiet_stop_s}}
{write_fallen}

* release the same cells for the 10 ns that the retention bench once ran
tran 1n {short} 0 1n
{write_short}
.endc
.end
"""

# Cell nodes by their flat names in the extracted core, and by their names in this deck
NODES = {f"xr0_xc{bit}_{node}": f"xr0_xc{bit}.{node}" for bit in range(2) for node in ("q", "qb")}


def write_table(name):
    """Control lines that copy the cell nodes to their flat names and write the current plot's table."""
    lines = [f"let {flat} = v({node})" for flat, node in NODES.items()]
    return "\n".join(lines + [f"write {name}.raw v(vvdd) {' '.join(NODES)}"])


@pytest.fixture(scope="module")
def released(tmp_path_factory):
    """Tables of the quiet release at both supplies and of the short release at 50 mV."""
    assert shutil.which("ngspice"), "ngspice is not on the path"
    pdk = os.environ.get("PDK_ROOT")
    assert pdk and Path(pdk, "sky130A/libs.tech/combined/sky130.lib.spice").is_file(), \
        "the kit's ngspice library is not under $PDK_ROOT"
    folder = tmp_path_factory.mktemp("release")

    # write the deck with the bench's holds and quiet transient
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue\n")
    (folder / "quiet_release.sp").write_text("\n".join(gen_decks.quiet_release()) + "\n")
    holds = [gen_decks.hold("bhold_0_0", NODES["xr0_xc0_q"]), gen_decks.hold("bhold_0_1", NODES["xr0_xc1_qb"])]
    deck = folder / "release.sp"
    deck.write_text(DECK.format(
        pdk=pdk, root=ROOT, holding=HOLDING_V, fallen=FALLEN_V, short=SHORT_STOP, holds="\n".join(holds),
        nodes=" ".join(f"v({node})" for node in NODES.values()), write_holding=write_table("holding"),
        write_fallen=write_table("fallen"), write_short=write_table("short")))

    # run it and read the tables
    run_deck("test", deck, folder)
    return {name: measure.load_raw(folder / f"{name}.raw") for name in ("holding", "fallen", "short")}


def short_release_failures(table):
    """Cells out of state at the held point or at the end, as the 10 ns release counted them."""
    held, _, _ = measure.closed_cells(table, 0.0, words=1, bits=2)
    late, _, _ = measure.closed_cells(table, table.time[-1], words=1, bits=2)
    return len(held | late)


def test_quiet_release_keeps_cells_that_hold(released):
    release = measure.released_states(released["holding"], words=1, bits=2)
    assert (release.failures, release.missing) == (0, [])
    assert release.level == pytest.approx(HOLDING_V)
    assert release.gap_min > 0.9 * HOLDING_V


def test_quiet_release_fails_cells_below_the_hold_level(released):
    release = measure.released_states(released["fallen"], words=1, bits=2)
    assert (release.failures, release.missing) == (2, [])
    assert release.gap_min < FALLEN_V / 2


def test_short_release_passes_cells_below_the_hold_level(released):
    table = released["short"]
    assert table.time[-1] == pytest.approx(SHORT_STOP)
    assert table.value("vvdd", 0.0) == pytest.approx(FALLEN_V)
    assert short_release_failures(table) == 0
    with pytest.raises(measure.MeasureError, match="not from 0 to"):
        measure.released_states(table, words=1, bits=2)
