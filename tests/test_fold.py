# Folding the parallel fingers of an extracted netlist

import subprocess
import sys
from pathlib import Path

import pytest

from gaintk.sim.fold import FoldError, fold

CASES = Path(__file__).parent / "cases" / "fold"


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("XF")]


def test_fingers_drawn_either_way_fold_into_one():
    text, before, after = fold((CASES / "two_fingers.spice").read_text())
    assert (before, after) == (3, 2)
    first, second = devices(text)
    assert first[1:6] == ["D", "G", "S", "B", "sky130_fd_pr__nfet_01v8"]
    # drain areas 0.29 and 0.29 (the second finger swapped), source areas 0.145 and 0.145
    assert first[6:10] == ["ad=0.29", "as=0.145", "pd=2.58", "ps=1.29"]
    assert first[10:] == ["w=1", "l=0.5", "m=2", "mult=2"]
    assert second[10:] == ["w=2", "l=0.5", "m=1", "mult=1"]
    assert "Cw0 D G 1.5e-16" in text
    assert text.index("XF1") < text.index(".ends cell")


def test_unequal_areas_keep_their_totals():
    netlist = (".subckt c D G S B\n"
               "X0 D G S B sky130_fd_pr__pfet_01v8 ad=1 as=3 pd=4 ps=8 w=5 l=0.5\n"
               "X1 D G S B sky130_fd_pr__pfet_01v8 ad=2 as=1k pd=2 ps=2 w=5 l=0.5 m=2\n"
               ".ends c\n")
    (device,) = devices(fold(netlist)[0])
    # totals over three fingers: ad 1 + 2 x 2 = 5, as 3 + 2 x 1000 = 2003
    assert device[6:8] == ["ad=1.66667", "as=667.667"] and device[-2:] == ["m=3", "mult=3"]


def test_fingers_in_other_subcircuits_stay_apart():
    netlist = (".subckt a D G S B\nX0 D G S B sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends a\n"
               ".subckt b D G S B\nX0 D G S B sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends b\n")
    text, before, after = fold(netlist)
    assert (before, after) == (2, 2)
    assert text.index("XF0") < text.index(".ends a") < text.index("XF1") < text.index(".ends b")


@pytest.mark.parametrize("netlist, message", [
    (".subckt c D G S B\nX0 D G S sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends c\n", "four nets and a model"),
    (".subckt c D G S B\nX0 D G S B sky130_fd_pr__nfet_01v8 w=1 l=1 nf=2\n.ends c\n", "parameters nf"),
    (".subckt c D G S B\nX0 D G S B sky130_fd_pr__nfet_01v8 w=one l=1\n.ends c\n", "'one' is not a number"),
    (".subckt c D G S B\nX0 D G S B sky130_fd_pr__nfet_01v8 w=1 l=1\n", "not closed by .ends"),
    ("+ w=1\n", "a continuation with no line before it"),
])
def test_garbled_netlist_fails(netlist, message):
    with pytest.raises(FoldError, match=message):
        fold(netlist)


def test_missing_netlist_fails(tmp_path):
    result = subprocess.run([sys.executable, "-m", "gaintk.sim.fold", str(tmp_path / "none.spice"),
                             str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert result.returncode == 1 and "cannot read" in result.stderr
    assert not (tmp_path / "out.spice").exists()


def test_netlist_without_transistors_fails(tmp_path):
    (tmp_path / "caps.spice").write_text(".subckt c A B\nC0 A B 1f\n.ends c\n")
    result = subprocess.run([sys.executable, "-m", "gaintk.sim.fold", str(tmp_path / "caps.spice"),
                             str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert result.returncode == 1 and "no transistor" in result.stderr


DECK = """* the cell {which}, at one operating point
.lib {kit} tt
.include cell.spice
XC d g 0 0 cell
VD d 0 0.9
VG g 0 0.8
.control
op
print -i(VD)
.endc
.end
"""


def drain_current(tmp_path, which, netlist):
    from gaintk.pdk import sky130

    folder = tmp_path / which
    folder.mkdir()
    (folder / "cell.spice").write_text(netlist)
    kit = sky130.pdk_root() / "libs.tech" / "combined" / "sky130.lib.spice"
    (folder / "deck.sp").write_text(DECK.format(which=which, kit=kit))
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    values = [float(line.split("=")[1]) for line in run.stdout.splitlines() if line.strip().startswith("-i(vd)")]
    assert len(values) == 1, run.stdout + run.stderr
    return values[0]


def test_folded_cell_draws_the_current_of_its_fingers(tmp_path):
    # a second simulation: the two fingers of width 1 and the one of width 2, folded or not, at tt
    netlist = (CASES / "two_fingers.spice").read_text()
    unfolded = drain_current(tmp_path, "unfolded", netlist)
    folded = drain_current(tmp_path, "folded", fold(netlist)[0])
    assert unfolded > 1e-5
    assert folded == pytest.approx(unfolded, rel=1e-6)
