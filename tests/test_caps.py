# Capacitance report of an extracted array

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import ROOT, gaintk
from gaintk.pdk import sky130

CASES = ROOT / "tests" / "cases" / "caps"
GROUPS = ("--groups", "1,4,1,4", "--unit-pf", "0.5")
UNIT_FF = 2.0 * (15.66 + 0.15) ** 2     # 2 fF/um2 on the kit's grown side
OWN_FF = 0.2275                         # the generator's own-plate wiring per unit


def report(netlist, *args):
    result = gaintk("report", "caps", str(netlist), *(args or GROUPS))
    return result, figures(result.stdout)


def figures(text):
    return {name: value for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M)}


def test_cases_match_their_generator(tmp_path):
    subprocess.run([sys.executable, str(ROOT / "tests" / "cases" / "make_caps_cases.py"), str(tmp_path)],
                   check=True, capture_output=True)
    written = sorted(p.name for p in tmp_path.iterdir())
    assert written == sorted(p.name for p in CASES.glob("*.spice"))
    for name in written:
        assert (tmp_path / name).read_text() == (CASES / name).read_text(), name


def test_clean_case_against_hand_calculation():
    result, values = report(CASES / "clean.spice")
    assert result.returncode == 0, result.stdout
    # group 1: 4 units of 499.9122 fF and 4 x 0.2275 fF of wiring between its own plates
    assert float(values["c0_ff"]) == pytest.approx(UNIT_FF + OWN_FF, abs=1e-4)
    assert float(values["c1_ff"]) == pytest.approx(4 * (UNIT_FF + OWN_FF), abs=1e-4)
    assert float(values["ratio_error_pct"]) == pytest.approx(0, abs=1e-9)
    assert float(values["top_coupling_ff"]) == pytest.approx(0.05)
    assert (values["top_coupling_top"], values["top_coupling_bottom"]) == ("TOP0", "BOT1")
    assert float(values["top0_ground_ff"]) == pytest.approx(1.5)
    assert float(values["bot1_ground_ff"]) == pytest.approx(22.4)
    assert values["dummy_units"] == "18"
    assert "| TOP0 | 25.0000 | 1.5000 | own | 0.0500 |" in result.stdout


@pytest.mark.parametrize("group", range(4))
@pytest.mark.parametrize("change", ["more", "fewer"])
def test_one_unit_past_each_group_fails(change, group):
    declared = (1, 4, 1, 4)[group]
    found = declared + (1 if change == "more" else -1)
    result, values = report(CASES / f"{change}_{group}.spice")
    assert result.returncode == 1
    assert f"group {group} holds {found} units, {declared} declared" in result.stdout
    assert "ratio_error_pct" not in values


def test_swapped_plates_fail():
    result, _ = report(CASES / "swapped.spice")
    assert result.returncode == 1
    assert "X3 has its plates swapped: its first terminal BOT1 is no TOP net" in result.stdout


@pytest.mark.parametrize("case, worst_group, top, bottom", [
    ("unequal_a", 3, "TOP2", "BOT3"),
    ("unequal_b", 1, "TOP0", "BOT1"),
])
def test_worst_ratio_and_coupling_in_either_order(case, worst_group, top, bottom):
    # 2 fF more wiring on 4 units: (4 x 500.1397 + 2) / 500.1397 / 4 - 1 = 0.09997 %
    result, values = report(CASES / f"{case}.spice")
    assert result.returncode == 0, result.stdout
    c0 = UNIT_FF + OWN_FF
    expected = 100 * ((4 * c0 + 2.0) / c0 / 4 - 1)
    assert float(values["ratio_error_pct"]) == pytest.approx(expected, rel=1e-4)
    assert int(values["ratio_error_group"]) == worst_group
    assert float(values["top_coupling_ff"]) == pytest.approx(0.3)
    assert (values["top_coupling_top"], values["top_coupling_bottom"]) == (top, bottom)


@pytest.mark.parametrize("case", ["garbled", "unparsed", "bad_value", "lacks_top3"])
def test_unreadable_netlist_exits_2(case):
    result, values = report(CASES / f"{case}.spice")
    assert result.returncode == 2
    assert "cannot report" in result.stdout and values == {}


def test_missing_netlist_exits_2(tmp_path):
    result, values = report(tmp_path / "none.spice")
    assert result.returncode == 2 and values == {}


def test_declaration_file_gives_the_groups(tmp_path):
    toml = tmp_path / "caparray_diff.toml"
    toml.write_text('groups = [1, 4, 1, 4]\nunit_pf = 0.5\n')
    result, values = report(CASES / "unequal_a.spice", "--declared", str(toml))
    assert result.returncode == 0 and int(values["ratio_error_group"]) == 3
    toml.write_text('groups = [1, 4, 1]\nunit_pf = 0.5\n')
    assert report(CASES / "clean.spice", "--declared", str(toml))[0].returncode == 1
    toml.write_text('groups = "1,4"\n')
    assert report(CASES / "clean.spice", "--declared", str(toml))[0].returncode == 2


# extracted arrays

@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    """caparray_diff drawn by the example call and extracted by signoff in a project of its own."""
    if not shutil.which("signoff"):
        pytest.fail("signoff is not on PATH")
    project = tmp_path_factory.mktemp("project")
    (project / "signoff").mkdir()
    (project / "signoff" / "caps.toml").write_text(
        'kind = "analog"\nkit = "sky130"\n\n[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.8\ntemp = 27\n\n'
        '[library]\ncells = ["caparray_diff"]\nlayout = "build/{cell}.gds"\nschematic = "build/{cell}.spice"\n')
    drawn = gaintk("prim", "caparray", "--dev", "cap_mim_m3_1", "--unit-pf", "0.5", "--groups", "1,4,1,4",
                   "--centroid", "--name", "caparray_diff", "-o", str(project / "build"))
    assert drawn.returncode == 0, drawn.stderr
    run = subprocess.run(["signoff", "extract", "signoff/caps.toml", "caparray_diff"], cwd=project,
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    return project / "build" / "extracted" / "caparray_diff.spice"


def test_extracted_groups_against_hand_calculation(extracted):
    # 2 fF/um2 x (15.66 + 0.15)^2 um2 = 499.91 fF a unit; a factor of 2 anywhere would show
    result, values = report(extracted)
    assert result.returncode == 0, result.stdout
    for group, units in enumerate((1, 4, 1, 4)):
        assert float(values[f"c{group}_ff"]) == pytest.approx(UNIT_FF * units, rel=0.01)
    assert float(values["ratio_error_pct"]) < 0.05
    assert float(values["top_coupling_ff"]) < 0.25


def test_extracted_top_plates_see_less_ground_than_bottom_plates(extracted):
    # the bottom plates face the substrate, and the top plates sit over them or over SH
    _, values = report(extracted)
    for group in range(4):
        assert float(values[f"top{group}_ground_ff"]) < 0.5 * float(values[f"bot{group}_ground_ff"])


def test_deck_agrees_with_report(extracted, tmp_path):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on PATH")
    kit = sky130.pdk_root() / "libs.tech" / "combined" / "sky130.lib.spice"
    deck = (ROOT / "designs" / "prims" / "benches" / "caparray_match.sp").read_text()
    deck = re.sub(r"^\.lib .*$", f".lib {kit} tt", deck, flags=re.M)
    deck = re.sub(r"^\.include .*$", f".include {extracted}", deck, flags=re.M)
    (tmp_path / "deck.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True)
    simulated = {k: float(v) for k, v in figures(run.stdout).items()}
    _, values = report(extracted)
    for group in range(4):
        assert simulated[f"c{group}_ff"] == pytest.approx(float(values[f"c{group}_ff"]), rel=0.01)
    assert simulated["ratio_error_pct"] == pytest.approx(float(values["ratio_error_pct"]), abs=1e-3)
    assert simulated["top_coupling_ff"] == pytest.approx(float(values["top_coupling_ff"]), abs=0.01)
