# The primitive's own layout check

import shutil

import klayout.db as kdb
import pytest

from conftest import gaintk
from gaintk.checks.layout import Declaration, check_layout
from gaintk.layout import ring as ring_module
from gaintk.pdk import sky130
from gaintk.prim import DiffPair, GuardRing

NPAIR = dict(dev="nfet_01v8", w=4, l=0.5, fingers=8, pattern="ABBA", dummies=2, name="pair")
PPAIR = dict(dev="pfet_01v8", w=2, l=1, fingers=4, pattern="ABAB", dummies=1, name="pair_pfet")


def draw(folder, primitive=DiffPair, **parameters):
    primitive(**parameters).write(folder)
    return folder / f"{parameters.get('name', 'pair')}.gds"


class Edit:
    """Open a written layout, change its top cell, and save it as a new cell file."""

    def __init__(self, gds):
        self.source = gds
        self.layout = kdb.Layout()
        self.layout.read(str(gds))
        self.top = self.layout.top_cell()

    def index(self, name):
        return self.layout.layer(*sky130.layers()[name])

    def region(self, name):
        return kdb.Region(self.top.shapes(self.index(name)))

    def replace(self, name, region):
        shapes = self.top.shapes(self.index(name))
        shapes.clear()
        shapes.insert(region)

    def gates(self):
        gates = (self.region("poly") & self.region("diff")).each()
        return sorted((p.bbox() for p in gates), key=lambda b: b.left)

    def save(self, folder, stem):
        path = folder / f"{stem}.gds"
        self.layout.write(str(path))
        shutil.copy(self.source.with_suffix(".toml"), path.with_suffix(".toml"))
        return path


def messages(gds):
    return [f.message for f in check_layout(gds).findings if not f.ok]


@pytest.mark.parametrize("parameters", [NPAIR, PPAIR, {**NPAIR, "dev": "nfet_01v8_lvt", "dummies": 0}],
                         ids=["pair", "pair_pfet", "pair_lvt_no_dummies"])
def test_clean_pairs_pass(tmp_path, parameters):
    report = check_layout(draw(tmp_path, **parameters))
    assert report.ok, [f.message for f in report.findings]


@pytest.mark.parametrize("guard", ["psub", "nwell"])
def test_clean_guard_rings_pass(tmp_path, guard):
    gds = draw(tmp_path, GuardRing, guard=guard, width=3, height=2, name="ring")
    assert check_layout(gds).ok


def test_counts_against_hand_count(tmp_path):
    # 8 fingers a device and 2 dummies at each end give 2 x 8 + 2 x 2 = 20 gates of 4 x 0.5 um
    gds = draw(tmp_path, **NPAIR)
    findings = [f.message for f in check_layout(gds).findings]
    assert findings == ["a closed p-tap ring on net B encloses all 20 gates",
                        "row at y = 2 um: 2 dummies at each end tied to B"]
    edit = Edit(gds)
    assert len(edit.gates()) == 20
    assert {(b.width(), b.height()) for b in edit.gates()} == {(500, 4000)}


@pytest.mark.parametrize("layers", [("tap",), ("tap", "licon", "li", "mcon", "met1")], ids=["tap", "all"])
def test_ring_with_5nm_gap_fails(tmp_path, layers):
    gds = draw(tmp_path, **NPAIR)
    edit = Edit(gds)
    ring = edit.region("tap").bbox()
    slit = kdb.Region(kdb.Box(ring.center().x, ring.bottom - 100, ring.center().x + 5, ring.top + 100))
    for name in layers:
        edit.replace(name, edit.region(name) - slit)
    assert messages(edit.save(tmp_path, "gap"))[0].startswith("guard ring missing")


def test_ring_slit_inside_the_tap_is_not_a_gap(tmp_path):
    # a notch that leaves tap on both sides of it keeps the ring closed
    gds = draw(tmp_path, **NPAIR)
    edit = Edit(gds)
    ring = edit.region("tap").bbox()
    notch = kdb.Region(kdb.Box(ring.center().x, ring.bottom, ring.center().x + 5, ring.bottom + 100))
    edit.replace("tap", edit.region("tap") - notch)
    assert messages(edit.save(tmp_path, "notch")) == []


@pytest.mark.parametrize("parameters, wrong", [(NPAIR, "nwell"), (PPAIR, "psub")], ids=["nmos_ntap", "pmos_ptap"])
def test_ring_of_wrong_type_fails(tmp_path, monkeypatch, parameters, wrong):
    original = ring_module.tap_ring
    monkeypatch.setattr("gaintk.prim.row.tap_ring", lambda canvas, inner, kind, net: original(canvas, inner, wrong, net))
    gds = draw(tmp_path, **parameters)
    assert all(m.startswith("guard ring missing") for m in messages(gds))
    assert messages(gds)


def test_guard_ring_cell_of_wrong_type_fails(tmp_path):
    gds = draw(tmp_path, GuardRing, guard="nwell", width=3, height=2, name="ring")
    report = check_layout(gds, Declaration("psub", 0))
    assert not report.ok and report.findings[0].message.startswith("guard ring missing")


def test_ring_without_label_fails(tmp_path):
    gds = draw(tmp_path, **NPAIR)
    edit = Edit(gds)
    edit.top.shapes(edit.index("met1.label")).clear()
    assert messages(edit.save(tmp_path, "nolabel"))[0].startswith("guard ring missing")


@pytest.mark.parametrize("end", ["left", "right"])
@pytest.mark.parametrize("parameters", [NPAIR, PPAIR], ids=["pair", "pair_pfet"])
def test_one_dummy_fewer_fails_at_each_end(tmp_path, parameters, end):
    gds = draw(tmp_path, **parameters)
    edit = Edit(gds)
    gate = edit.gates()[0 if end == "left" else -1]
    edit.replace("poly", edit.region("poly") - kdb.Region(gate.enlarged(kdb.Vector(0, 200))))
    found = messages(edit.save(tmp_path, f"fewer_{end}"))
    dummies = parameters["dummies"]
    assert found == [f"dummy missing: row at y = {parameters['w'] / 2:g} um, {end} end holds {dummies - 1} of {dummies} dummies"]


def test_dummy_gate_left_floating_fails(tmp_path):
    # cut the li that ties the left dummies' gates to the ring
    gds = draw(tmp_path, **NPAIR)
    edit = Edit(gds)
    ring = edit.region("tap").bbox()
    cut = kdb.Box(ring.left, ring.top - 700, ring.center().x, ring.top - 600)
    edit.replace("li", edit.region("li") - kdb.Region(cut))
    assert messages(edit.save(tmp_path, "floating")) == [
        "dummy missing: row at y = 2 um, left end holds 0 of 2 dummies"]


def test_surplus_dummy_fails(tmp_path):
    gds = draw(tmp_path, **{**NPAIR, "dummies": 3})
    report = check_layout(gds, Declaration("psub", 2))
    assert [f.message for f in report.findings if not f.ok] == [
        "dummy count: row at y = 2 um, left end holds 3 dummies, 2 declared",
        "dummy count: row at y = 2 um, right end holds 3 dummies, 2 declared"]


def test_command_line_passes_clean_cells(tmp_path):
    paths = [draw(tmp_path, **NPAIR), draw(tmp_path, **PPAIR),
             draw(tmp_path, GuardRing, guard="psub", width=10, height=6, name="guardring")]
    result = gaintk("check", "layout", *map(str, paths))
    assert result.returncode == 0, result.stdout + result.stderr


def test_command_line_prints_the_fault(tmp_path):
    gds = draw(tmp_path, **NPAIR)
    edit = Edit(gds)
    edit.replace("tap", kdb.Region())
    result = gaintk("check", "layout", str(edit.save(tmp_path, "noring")))
    assert result.returncode == 1
    assert "guard ring missing" in result.stdout


@pytest.mark.parametrize("content", [None, b"", b"not a layout\n" * 40, "truncated", "no_toml"])
def test_missing_or_garbled_input_fails(tmp_path, content):
    gds = draw(tmp_path, **NPAIR)
    if content is None:
        gds.unlink()
    elif content == "truncated":
        gds.write_bytes(gds.read_bytes()[: gds.stat().st_size // 2])
    elif content == "no_toml":
        gds.with_suffix(".toml").unlink()
    else:
        gds.write_bytes(content)
    result = gaintk("check", "layout", str(gds))
    assert result.returncode == 2
    assert "cannot check" in result.stdout


def test_garbled_declaration_fails(tmp_path):
    gds = draw(tmp_path, **NPAIR)
    gds.with_suffix(".toml").write_text("dev = nfet_01v8\n")
    assert gaintk("check", "layout", str(gds)).returncode == 2


def test_dummy_of_another_width_is_not_counted(tmp_path):
    gds = draw(tmp_path, **NPAIR)
    edit = Edit(gds)
    islands = sorted((p.bbox() for p in edit.region("diff").each()), key=lambda b: b.left)
    left = islands[0]
    narrower = kdb.Box(left.left, left.bottom, left.right, left.top - 1000)
    edit.replace("diff", edit.region("diff") - kdb.Region(left) + kdb.Region(narrower))
    assert messages(edit.save(tmp_path, "narrow")) == [
        "dummy missing: row at y = 2 um, left end holds 0 of 2 dummies"]


def test_declaration_on_the_command_line_wins(tmp_path):
    gds = draw(tmp_path, **NPAIR)
    result = gaintk("check", "layout", "--guard", "psub", "--dummies", "3", str(gds))
    assert result.returncode == 1
    assert "dummy missing: row at y = 2 um, left end holds 2 of 3 dummies" in result.stdout
    gds.with_suffix(".toml").unlink()
    assert gaintk("check", "layout", "--guard", "psub", "--dummies", "2", str(gds)).returncode == 0
    assert gaintk("check", "layout", "--guard", "nwell", "--dummies", "2", str(gds)).returncode == 1
    assert gaintk("check", "layout", "--guard", "psub", str(gds)).returncode == 2
