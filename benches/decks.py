"""Decks of the command benches: the corner's header and netlist, and ngspice runs that fail loudly."""
import os
import re
import subprocess
import sys
from pathlib import Path

import measure

ROOT = Path(__file__).resolve().parents[1]

# Lines that void a run: an error, a failed operating point, or a fall back to a transient one
FAILURE_LINE = re.compile(r"\berror\b|Transient op|gmin stepping failed|source stepping failed", re.IGNORECASE)


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise measure.MeasureError(f"{', '.join(missing)} not set")
    return [Path(os.environ[name]) for name in names]


def write_deck(source, target, header, netlist, replace=()):
    """The bench deck with the corner's header and the cells' netlist included after its title."""
    title, _, body = source.read_text().partition("\n")
    for pattern, text in replace:
        body, count = re.subn(pattern, lambda _: text, body, flags=re.MULTILINE)
        if count != 1:
            raise measure.MeasureError(f"{source}: '{pattern}' matches {count} lines, not one")
    target.write_text(f"{title}\n.include {header}\n.include {netlist}\n{body}")
    return target


def run(bench, deck, folder):
    print(f"{bench}: running {deck.name}", file=sys.stderr, flush=True)
    log = deck.with_suffix(".log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT, env=dict(os.environ, ROOT=str(ROOT)))
    text = log.read_text()
    if result.returncode != 0:
        raise measure.MeasureError(f"{deck.name}: ngspice exits with {result.returncode}; see {log}")
    for line in text.splitlines():
        if FAILURE_LINE.search(line):
            raise measure.MeasureError(f"{deck.name}: {line.strip()}")
    return text
