"""ngspice runs for the command benches, in the run folder that signoff gives."""

import os
import re
import subprocess
from pathlib import Path

ABORTED = re.compile(r"(?im)^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|no such command|"
                     r"unable to open|is not a valid .* line|undefined parameter|too (few|many) parameters")


class SpiceError(RuntimeError):
    """An ngspice run that did not finish cleanly."""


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
