# The layout check on primitives placed as instances

import klayout.db as kdb
import pytest

from cases import hierarchy
from conftest import gaintk
from gaintk.checks.layout import CheckError, Declaration, check_layout, ring_types
from gaintk.prim import DiffPair, GuardRing

PASS = ["r0", "r90", "mirror", "deep", "beside_ring", "inside_ring", "pfet_r90", "narrow_r90",
        "two_rings", "two_rings_list"]

DUMMY = {
    "r90_dummy": "dummy missing: row at x = -2 um, bottom end holds 1 of 2 dummies",
    "mirror_dummy": "dummy missing: row at y = 2 um, right end holds 1 of 2 dummies",
    "deep_dummy": "dummy missing: row at x = -3 um, top end holds 1 of 2 dummies",
    "pfet_r90_dummy": "dummy missing: row at x = -1 um, bottom end holds 0 of 1 dummies",
    "narrow_r90_dummy": "dummy missing: row at x = -0.25 um, bottom end holds 0 of 1 dummies",
}

GUARD = ["r90_gap", "mirror_gap", "deep_gap", "lost_ring", "borrowed_label", "pfet_r90_split_well",
         "two_rings_psub", "two_rings_ntap_gap"]


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    print("writing the instanced cases")
    return hierarchy.write(tmp_path_factory.mktemp("cases"))


def faults(gds):
    return [f.message for f in check_layout(gds).findings if not f.ok]


@pytest.mark.parametrize("case", PASS)
def test_clean_instances_pass(cases, case):
    report = check_layout(cases[case])
    assert report.ok, [f.message for f in report.findings]


@pytest.mark.parametrize("case", DUMMY)
def test_instance_with_a_dummy_removed_fails(cases, case):
    assert faults(cases[case]) == [DUMMY[case]]


@pytest.mark.parametrize("case", GUARD)
def test_instance_without_its_ring_fails(cases, case):
    found = faults(cases[case])
    assert found and all(m.startswith("guard ring missing") for m in found), found


def test_two_rings_count_each_row_against_its_own_bulk(cases):
    # nfet pair of 2 x 8 + 2 x 2 gates, pfet pair of 2 x 4 + 2 x 2 gates
    findings = [f.message for f in check_layout(cases["two_rings"]).findings]
    assert findings == ["a closed p-tap ring on net B encloses all 20 gates",
                        "a closed n-tap ring on net B encloses all 12 gates",
                        "PMOS row at y = 1 um: 2 dummies at each end tied to B",
                        "NMOS row at y = 2 um: 2 dummies at each end tied to B"]


def test_second_ring_beside_the_pair_is_counted(cases):
    findings = [f.message for f in check_layout(cases["beside_ring"]).findings]
    assert findings[0] == "a closed p-tap ring on net B encloses all 20 gates"


def test_label_of_another_ring_does_not_name_the_pair_ring(cases):
    # every p-tap ring sits on the substrate net, which the ring beside the pair labels
    assert faults(cases["borrowed_label"]) == ["guard ring missing: the p-tap ring carries no pin label"]


def test_pfet_in_a_well_of_its_own_is_not_tied_to_the_ring(cases):
    assert faults(cases["pfet_r90_split_well"]) == [
        "guard ring missing: 10 gates have a bulk other than the ring's net B"]


@pytest.mark.parametrize("primitive, parameters, dummies", [
    (GuardRing, dict(guard="psub", width=10, height=6, name="guardring"), 0),
    (DiffPair, hierarchy.NPAIR, 2)], ids=["guardring", "pair"])
def test_declared_type_without_gates_needs_its_ring(tmp_path, primitive, parameters, dummies):
    primitive(**parameters).write(tmp_path)
    report = check_layout(tmp_path / f"{parameters['name']}.gds", Declaration("psub,nwell", dummies))
    assert [f.message for f in report.findings if not f.ok] == [
        "guard ring missing: no closed n-tap ring encloses every gate"]


@pytest.mark.xfail(strict=True, reason="miss:check_ring_inside_ring")
def test_open_ring_inside_a_larger_ring_fails(cases):
    found = faults(cases["gap_inside_ring"])
    assert found and found[0].startswith("guard ring missing")


@pytest.mark.xfail(strict=True, reason="miss:check_shared_row")
def test_dummy_removed_between_two_pairs_fails(cases):
    assert any(m.startswith("dummy missing") for m in faults(cases["shared_row_dummy"]))


@pytest.mark.parametrize("case", ["two_rings_nokit", "two_rings_empty"])
def test_garbled_ring_types_fail(cases, case):
    result = gaintk("check", "layout", str(cases[case]))
    assert result.returncode == 2, result.stdout + result.stderr
    assert "cannot check" in result.stdout


@pytest.mark.parametrize("guard, status", [("psub,nwell", 0), ("nwell,psub", 0), ("psub", 1), ("nwell", 1),
                                           ("psub,nokit", 2), ("", 2), ("psub,psub", 2), (",", 2)])
def test_ring_types_on_the_command_line(cases, guard, status):
    result = gaintk("check", "layout", "--guard", guard, "--dummies", "2", str(cases["two_rings"]))
    assert result.returncode == status, result.stdout + result.stderr


@pytest.mark.parametrize("value", ["psub,nokit", "", [], ["psub", 1], 3, ["nwell", "nwell"], "psub;nwell"])
def test_garbled_ring_types_are_refused(value):
    with pytest.raises(CheckError):
        ring_types(value)


@pytest.mark.parametrize("value, types", [("psub", ("psub",)), ("nwell, psub", ("nwell", "psub")),
                                          (["psub", "nwell"], ("psub", "nwell"))])
def test_ring_types_are_read(value, types):
    assert ring_types(value) == types
    assert Declaration(value, 0).guard == types


@pytest.mark.parametrize("content", ['guard = 3\ndummies = 2\n', 'guard = ["psub", 1]\ndummies = 2\n',
                                     'guard = "psub,psub"\ndummies = 2\n'])
def test_garbled_ring_types_in_the_declaration_fail(cases, tmp_path, content):
    gds = tmp_path / "two_rings.gds"
    gds.write_bytes(cases["two_rings"].read_bytes())
    gds.with_suffix(".toml").write_text(content)
    assert gaintk("check", "layout", str(gds)).returncode == 2


def test_instance_at_45_degrees_cannot_be_checked(cases, tmp_path):
    # the rows of a gate off the x and y axes have no direction, so the check refuses the layout
    source = kdb.Layout()
    source.read(str(cases["r0"]))
    source.top_cell().flatten(True)
    layout = kdb.Layout()
    child = layout.create_cell("pair")
    child.copy_tree(source.top_cell())
    layout.create_cell("wrap").insert(kdb.CellInstArray(child.cell_index(), kdb.ICplxTrans(1, 45, False, 0, 0)))
    gds = tmp_path / "r45.gds"
    layout.write(str(gds))
    gds.with_suffix(".toml").write_text(cases["r0"].with_suffix(".toml").read_text())
    result = gaintk("check", "layout", str(gds))
    assert result.returncode == 2 and "has no direction" in result.stdout, result.stdout
