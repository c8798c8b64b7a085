# Wiring capacitance by where it lies

"""Split the block's extracted wiring capacitance by where it lies.

Each placed cell of the layout is extracted on its own with Magic, with the settings of the
block's own extraction, and its capacitances between pins are given the nets that the placed
instance joins. What the capacitor arrays hold is one part, what the transistor primitives hold
is another, and what is left of the block's flat extraction lies in the routes, the straps and
between them and the cells.

    python -m gaintk.sim.breakdown build/integ1/integ1.gds build/integ1/integ1_folded.spice OUTP SUMP
"""

import argparse
import os
import subprocess
import sys
import tempfile
from collections import defaultdict
from pathlib import Path

import klayout.db as kdb

from gaintk.sim.couplings import read_couplings

PARTS = ("arrays", "primitives", "routes")
SUBSTRATE = "VSUBS"
GROUND = "VSS"

EXTRACT = """crashbackups stop
drc off
gds read "{gds}"
load "{cell}"
select top cell
expand
extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
extract no resistance
extract do aliases
extract all
ext2spice -o "{cell}.spice"
quit -noprompt
"""


class BreakdownError(RuntimeError):
    """A cell that Magic did not extract, or a net that the block does not hold."""


def magicrc():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BreakdownError("PDK_ROOT is not set, so Magic's sky130A set-up cannot be found")
    path = Path(root) / os.environ.get("PDK", "sky130A") / "libs.tech" / "magic" / "sky130A.magicrc"
    if not path.is_file():
        raise BreakdownError(f"{path}: no such Magic set-up")
    return path


def extract_cell(gds, cell, folder):
    """One cell of a GDS, flattened, extracted by Magic: {(net, net): farads} between its own pins."""
    layout = kdb.Layout()
    layout.read(str(gds))
    if not layout.has_cell(cell):
        raise BreakdownError(f"{gds}: no cell {cell}")
    flat = kdb.Layout()
    flat.dbu = layout.dbu
    top = flat.create_cell(cell)
    top.copy_tree(layout.cell(cell))
    top.flatten(True)
    flat.write(str(folder / f"{cell}.gds"))
    (folder / f"{cell}.tcl").write_text(EXTRACT.format(gds=f"{cell}.gds", cell=cell))
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc()), f"{cell}.tcl"],
                            cwd=folder, capture_output=True, text=True, timeout=600)
    netlist = folder / f"{cell}.spice"
    if result.returncode or not netlist.is_file():
        raise BreakdownError(f"Magic did not extract {cell} (exit {result.returncode}): {result.stderr[-400:]}")
    return read_couplings(netlist)


def placed_parts(placed, gds, folder):
    """The capacitances inside the placed cells, on the block's nets, by part: {part: {(net, net): farads}}."""
    cells = {}
    for p in placed.values():
        if p.cell.name not in cells:
            cells[p.cell.name] = extract_cell(gds, p.cell.name, folder)
    parts = {part: defaultdict(float) for part in PARTS[:2]}
    for p in sorted(placed.values(), key=lambda p: p.name):
        part = "arrays" if p.cell.kind == "mim" else "primitives"
        nets = dict(p.nets)
        for (a, b), farads in cells[p.cell.name].pairs.items():
            na, nb = (GROUND if n == SUBSTRATE else nets.get(n, f"{p.name}.{n}") for n in (a, b))
            if na != nb:
                parts[part][tuple(sorted((na, nb)))] += farads
    return parts


def breakdown(block, parts):
    """{net: {counterpart: {part: farads}}} with the routes' part as the block's rest."""
    table = defaultdict(lambda: defaultdict(lambda: dict.fromkeys(PARTS, 0.0)))
    for (a, b), farads in block.pairs.items():
        for net, other in ((a, b), (b, a)):
            table[net][other]["routes"] += farads
    for part, pairs in parts.items():
        for (a, b), farads in pairs.items():
            for net, other in ((a, b), (b, a)):
                table[net][other][part] += farads
                table[net][other]["routes"] -= farads
    return table


def render(table, nets, rows=8):
    lines = []
    for net in nets:
        if net not in table:
            raise BreakdownError(f"the extracted block holds no net {net}")
        others = table[net]
        total = {part: sum(o[part] for o in others.values()) for part in PARTS}
        lines.append(f"{net}: {sum(total.values()) * 1e15:.1f} fF, "
                     + ", ".join(f"{part} {total[part] * 1e15:.1f}" for part in PARTS))
        lines.append(f"  {'counterpart':<12}" + "".join(f"{part:>12}" for part in PARTS) + f"{'total':>12}")
        ranked = sorted(others.items(), key=lambda item: -sum(item[1].values()))
        for other, split in ranked[:rows]:
            lines.append(f"  {other:<12}" + "".join(f"{split[part] * 1e15:12.2f}" for part in PARTS)
                         + f"{sum(split.values()) * 1e15:12.2f}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m gaintk.sim.breakdown", description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    parser.add_argument("extracted", help="the block's flat extraction")
    parser.add_argument("nets", nargs="+")
    parser.add_argument("--rows", type=int, default=8, help="counterparts shown for each net")
    arguments = parser.parse_args(argv)

    from gaintk.blocks import integ1
    _, placed = integ1.placement(integ1.load())
    block = read_couplings(arguments.extracted)
    with tempfile.TemporaryDirectory(prefix="breakdown_") as folder:
        parts = placed_parts(placed, arguments.gds, Path(folder))
    print(render(breakdown(block, parts), arguments.nets, arguments.rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())
