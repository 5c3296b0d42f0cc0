#!/usr/bin/env python3
"""Area estimate of the analog core from its devices on the kit's standard-cell grid."""

import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicerun  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
LEF = Path(os.environ.get("FLOW_HOME", "")) / "platforms/asap7/lef/asap7sc7p5t_28_R_1x_220121a.lef"
FINS_A_FINGER = 3
OVERHEAD = 2.0
BLOCKS = {"receiver": "receivers", "half_line": "half-lines", "code_retimer": "retimers",
          "phase_detector": "detector", "vote_samplers": "samplers", "tspc_div8": "divider",
          "out_buffer": "output buffer", "std_stage": "load dummies"}
SCALE = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9}


def load(paths):
    if not paths or not all(Path(path).is_file() for path in paths):
        raise SystemExit(f"netlist missing: {', '.join(map(str, paths)) or 'no files'}")
    try:
        cells = spicerun.subcircuits("\n".join(Path(path).read_text() for path in paths), unique=True)
    except spicerun.SpiceError as problem:
        raise SystemExit(str(problem)) from None
    return {name: cell.lines for name, cell in cells.items()}


def lef_sizes(text):
    sizes = {name.lower(): (float(width), float(height)) for name, width, height in
             re.findall(r"(?ms)^(?:MACRO|SITE) (\S+)[ \t]*$.*?^\s*SIZE ([\d.]+) BY ([\d.]+)", text)}
    if "asap7sc7p5t" not in sizes:
        raise SystemExit("the LEF holds no site asap7sc7p5t")
    return sizes


def capacitance(words):
    found = re.fullmatch(r"\{?([\d.]+(?:e-?\d+)?)([afpn]?)\*cap_scale\}?", words[3]) if len(words) > 3 else None
    if not found:
        raise SystemExit(f"unreadable capacitor: {' '.join(words)}")
    return float(found.group(1)) * SCALE[found.group(2)]


def tally(bodies, cell, sizes, fin_cap, totals, depth=0):
    """Adds the devices of one subcircuit and its children to totals."""
    if cell not in bodies or depth > 20:
        raise SystemExit(f"no subcircuit {cell} in the netlist, or it nests too deep")
    for words in bodies[cell]:
        kind, models = words[0][0], [word for word in words if re.fullmatch(r"[np]mos_\w+", word)]
        if kind in "mn" and models:
            fins = [int(word[5:]) for word in words if word.startswith("nfin=")]
            if len(fins) != 1 or any(word.startswith("m=") for word in words):
                raise SystemExit(f"no single nfin, or a multiplier: {' '.join(words)}")
            side = models[0][0]
        elif kind == "c" and not words[0].startswith("cw_"):
            fins, side = [math.ceil(capacitance(words) / fin_cap - 1e-9)], "capacitor"
        elif kind == "x":
            child = [word for word in words if "=" not in word][-1]
            if not child.endswith("_asap7_75t_r"):
                tally(bodies, child, sizes, fin_cap, totals, depth + 1)
                continue
            if child not in sizes:
                raise SystemExit(f"no LEF size for {child}")
            totals["kit_cells"] += 1
            totals["kit_area"] += sizes[child][0] * sizes[child][1]
            continue
        elif kind == "c":
            continue
        else:
            raise SystemExit(f"no area rule for {' '.join(words)}")
        fingers = math.ceil(fins[0] / FINS_A_FINGER)
        totals[side + "_devices"] += 1
        totals[side + "_fins"] += fins[0]
        totals[side + "_fingers"] += fingers
        totals[side + "_columns"] += fingers + 1


def estimate(bodies, top, sizes, fin_cap):
    """Totals for each block under top, the capacitors last, with the area in um^2."""
    if top not in bodies:
        raise SystemExit(f"no subcircuit {top} in the netlist")
    pitch, height = sizes["asap7sc7p5t"]
    keys = ("devices", "fins", "fingers", "kit_cells", "area")
    rows, capacitors = {}, dict.fromkeys(keys, 0)
    for words in bodies[top]:
        if words[0].startswith("cw_"):
            continue
        if words[0][0] != "x":
            raise SystemExit(f"only blocks and wire may sit at the top: {' '.join(words)}")
        cell = [word for word in words if "=" not in word][-1]
        totals = {f"{side}_{key}": 0 for side in ("n", "p", "capacitor") for key in
                  ("devices", "fins", "fingers", "columns")} | {"kit_cells": 0, "kit_area": 0.0}
        tally(bodies, cell, sizes, fin_cap, totals)
        row = rows.setdefault(BLOCKS.get(cell, cell), dict.fromkeys(keys, 0))
        for key in ("devices", "fins", "fingers"):
            row[key] += totals["n_" + key] + totals["p_" + key]
            capacitors[key] += totals["capacitor_" + key]
        row["kit_cells"] += totals["kit_cells"]
        # n and p share each column of a row, and a MOS capacitor leaves its p half empty
        row["area"] += max(totals["n_columns"], totals["p_columns"]) * pitch * height + totals["kit_area"]
        capacitors["area"] += totals["capacitor_columns"] * pitch * height
    rows["capacitors"] = capacitors
    return rows


def transistors(rows):
    """Transistors of the project's own circuits, and the kit cells beside them."""
    blocks = [row for block, row in rows.items() if block != "capacitors"]
    return sum(row["devices"] for row in blocks), sum(row["kit_cells"] for row in blocks)


def fin_capacitance(text):
    """The lesser of the deck's two values a fin, in F."""
    rows = spicerun.echoed(text, "fin_cap")
    if "gate_cap_finished" not in text or len(rows) != 1 or len(rows[0]) != 2 or not 1e-19 < min(rows[0]) < 1e-15:
        raise SystemExit("the gate capacitance deck gave no plausible value a fin")
    return min(rows[0])


def main():
    env = spicerun.environment()
    deck = f'* Gate capacitance a fin\n.include "{env["header"].resolve()}"\n.include "{ROOT / "benches/gate_cap.sp"}"\n'
    fin_cap = fin_capacitance(spicerun.run(deck + ".end\n", env["folder"].resolve(), "gate_cap", minutes=2))
    bodies = load(sorted((ROOT / "circuits").glob("*.sp")))
    rows = estimate(bodies, "dll_core", lef_sizes(LEF.read_text()), fin_cap)
    print(f"analog core at {env['corner']}, {fin_cap * 1e15:.4f} fF a fin of MOS capacitor")
    print(f"{'block':<14}{'devices':>8}{'fins':>7}{'fingers':>9}{'kit cells':>10}{'area um^2':>11}")
    for block, row in rows.items():
        print(f"{block:<14}{row['devices']:>8}{row['fins']:>7}{row['fingers']:>9}{row['kit_cells']:>10}"
              f"{row['area']:>11.2f}")
    devices = sum(row["area"] for row in rows.values())
    print(f"{'all blocks':<58}{devices:>11.2f}")
    print(f"{'with wiring, wells and guard rings':<50}x{OVERHEAD:<7g}{devices * OVERHEAD:>11.2f}")
    count, cells = transistors(rows)
    print(f"transistors = {count}")
    print(f"kit_cells = {cells}")
    print(f"device_area_um2 = {devices:.2f}")
    print(f"core_area_um2 = {devices * OVERHEAD:.2f}")
    print(f"mos_cap_per_fin_ff = {fin_cap * 1e15:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SpiceError, OSError) as problem:
        sys.exit(f"core area: {problem}")
