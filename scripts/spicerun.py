"""ngspice runs for the command benches, in the run folder that signoff gives."""

import os
import re
import subprocess
from collections import namedtuple
from pathlib import Path

ABORTED = re.compile(r"(?im)^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|no such command|"
                     r"unable to open|is not a valid .* line|undefined parameter|too (few|many) parameters")


class SpiceError(RuntimeError):
    """An ngspice run that did not finish cleanly."""


Cell = namedtuple("Cell", "ports lines")


def subcircuits(text, unique=False):
    """The .subckt definitions of a netlist by lower-case name, each with its ports and its element lines
    as word lists, continuations joined and comments and dot lines left out. A cell can reach a netlist
    twice (signoff's netlist and a bench's own copy), so the last body stands, unless unique asks for
    a failure."""
    cells, current = {}, None
    for line in re.sub(r"\n\+", " ", text).lower().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt":
            if len(words) < 2 or (unique and words[1] in cells):
                raise SpiceError(f"subcircuit {words[1:2]} is unnamed or defined twice")
            current = cells[words[1]] = Cell(words[2:], [])
        elif words[0].startswith(".ends"):
            current = None
        elif current is not None and not words[0].startswith("."):
            current.lines.append(words)
    return cells


def environment():
    """The corner that signoff gives a command bench, or a clear failure when run outside it."""
    needed = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD"]
    missing = [name for name in needed if not os.environ.get(name)]
    if missing:
        raise SpiceError(f"not run by signoff: {', '.join(missing)} unset")
    return {
        "header": Path(os.environ["SIGNOFF_HEADER"]),
        "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
        "folder": Path(os.environ["SIGNOFF_DIR"]),
        "corner": os.environ["SIGNOFF_CORNER"],
        "vdd": float(os.environ["SIGNOFF_VDD"]),
    }


def run(deck_text, folder, name, minutes):
    """Write and run a deck in batch mode. Returns the log text; raises on any sign of failure."""
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                              timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise SpiceError(f"{name} ran past {minutes} minutes") from None
    text = done.stdout + done.stderr
    log.write_text(text)
    if done.returncode != 0:
        raise SpiceError(f"{name}: ngspice exit code {done.returncode}, see {log}")
    if found := ABORTED.search(text):
        raise SpiceError(f"{name}: ngspice reported '{found.group(0).strip()}', see {log}")
    return text


def echoed(text, tag):
    """Rows of numbers that a deck printed with 'echo TAG ...'."""
    rows = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0] == tag:
            try:
                rows.append([float(word) for word in words[1:]])
            except ValueError:
                raise SpiceError(f"unreadable {tag} line: {line.strip()}") from None
    return rows
