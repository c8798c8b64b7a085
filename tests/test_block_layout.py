# The integrator drawn whole: its pins, and the layout check through its hierarchy

import shutil

import klayout.db as kdb
import pytest

from conftest import gaintk
from gaintk.blocks import integ1
from gaintk.checks.layout import CheckError, check_block
from gaintk.pdk import sky130


@pytest.fixture(scope="module")
def block(tmp_path_factory):
    """The block as the command line writes it, run from another folder, and its placed instances."""
    folder = tmp_path_factory.mktemp("integ1")
    print("drawing integ1 with gaintk block", flush=True)
    result = gaintk("block", "integ1", "-o", "out", cwd=folder)
    assert result.returncode == 0, result.stdout + result.stderr
    out = folder / "out"
    assert sorted(p.name for p in out.iterdir()) == ["integ1.gds", "integ1.spice", "integ1.toml"]
    _, placed = integ1.placement(integ1.load())
    return out / "integ1.gds", placed


def copy_of(block, tmp_path):
    gds, _ = block
    for suffix in (".gds", ".toml"):
        shutil.copy(gds.with_suffix(suffix), tmp_path / f"integ1{suffix}")
    return tmp_path / "integ1.gds"


def top_labels(gds):
    layout = kdb.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    labels = set()
    for metal in ("met1", "met2", "met3", "met4"):
        for shape in top.shapes(layout.layer(*sky130.layers()[f"{metal}.label"])).each():
            labels.add(shape.text.string)
    return labels


def test_block_pins_equal_the_schematic_ports(block):
    gds, _ = block
    ports = integ1.subcircuits(integ1.netlist(integ1.load()))["integ1"][0]
    assert top_labels(gds) == set(ports)
    assert len(ports) == len(integ1.PINS)


def test_missing_pin_fails():
    pins = dict.fromkeys(integ1.PINS)
    del pins["GCN2"]
    with pytest.raises(integ1.DesignError, match=r"no pin for GCN2$"):
        integ1.check_pins(pins, integ1.PINS)


def test_extra_pin_fails():
    pins = dict.fromkeys((*integ1.PINS, "VBN2"))
    with pytest.raises(integ1.DesignError, match=r"no port for VBN2$"):
        integ1.check_pins(pins, integ1.PINS)


def test_clean_block_passes_the_layout_check(block):
    gds, placed = block
    reports = check_block(gds)
    assert all(report.ok for report in reports), [f.message for r in reports for f in r.findings if not f.ok]
    # every placed cell once, and the top cell's own shapes
    assert {r.cell for r in reports} == {p.cell.name for p in placed.values()} | {"integ1"}


def drop_first_gate(gds, cell_name):
    """Remove the leftmost gate's poly from one placed cell of the block, in place."""
    layout = kdb.Layout()
    layout.read(str(gds))
    cell = layout.cell(cell_name)
    poly, diff = (layout.layer(*sky130.layers()[name]) for name in ("poly", "diff"))
    gates = kdb.Region(cell.begin_shapes_rec(poly)) & kdb.Region(cell.begin_shapes_rec(diff))
    first = min((p.bbox() for p in gates.each()), key=lambda b: (b.left, b.bottom))
    for shape in list(cell.shapes(poly).each()):
        if shape.bbox().overlaps(first):
            cell.shapes(poly).erase(shape)
    layout.write(str(gds))


def test_dummy_removed_from_one_placed_primitive_fails(block, tmp_path):
    gds = copy_of(block, tmp_path)
    drop_first_gate(gds, "integ1_nfet_5_0p5_10")
    failed = {r.cell: [f.message for f in r.findings if not f.ok] for r in check_block(gds) if not r.ok}
    assert list(failed) == ["integ1_nfet_5_0p5_10"]
    assert failed["integ1_nfet_5_0p5_10"][0].startswith("dummy missing: "), failed


def test_placed_cell_without_a_declaration_fails(block, tmp_path):
    gds = copy_of(block, tmp_path)
    toml = gds.with_suffix(".toml")
    text = toml.read_text()
    start = text.index("[cells.integ1_pair]")
    end = text.index("\n[", start + 1)
    toml.write_text(text[:start] + text[end + 1:])
    with pytest.raises(CheckError, match="no declaration for the placed cells integ1_pair"):
        check_block(gds)


def test_declared_cell_that_is_not_placed_fails(block, tmp_path):
    gds = copy_of(block, tmp_path)
    toml = gds.with_suffix(".toml")
    toml.write_text(toml.read_text() + '\n[cells.integ1_spare]\nprimitive = "transistor"\ndev = "nfet_01v8"\n')
    with pytest.raises(CheckError, match="does not place: integ1_spare"):
        check_block(gds)


@pytest.mark.parametrize("content", ["[cells\n", "cells = 3\n", ""])
def test_garbled_block_declaration_fails(block, tmp_path, content):
    gds = copy_of(block, tmp_path)
    gds.with_suffix(".toml").write_text(content)
    with pytest.raises(CheckError):
        check_block(gds)


def test_missing_block_declaration_fails(block, tmp_path):
    gds = copy_of(block, tmp_path)
    gds.with_suffix(".toml").unlink()
    with pytest.raises(CheckError, match="declared parameters are missing"):
        check_block(gds)
