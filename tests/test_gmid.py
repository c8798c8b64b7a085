# gm/ID look-up on the committed slice

import math
import re
import shutil
import subprocess

import numpy as np
import pytest

from conftest import ROOT
from gaintk.pdk import sky130
from gaintk.sizing.gmid import Table, TableError, load_table, table_name

CASES = ROOT / "tests" / "cases" / "luts"
DEVICE = "nfet_01v8_lvt"
GENERATOR = "python -m gaintk.sizing.sweep --slice"
W = 5.0


@pytest.fixture(scope="module")
def table():
    return load_table(DEVICE, "tt", CASES)


def raw_arrays(corner="tt"):
    with np.load(CASES / table_name(DEVICE, corner), allow_pickle=False) as data:
        return {name: data[name] for name in data.files}


def index(axis, value):
    found = np.flatnonzero(np.isclose(axis, value, rtol=0, atol=1e-9))
    assert len(found) == 1, f"{value} is not a node of the slice"
    return int(found[0])


def operating_point(folder, l, vgs, vds, vsb):
    """gm and id of the device from an ngspice operating point, run in its own folder with one thread."""
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on PATH")
    internal = f"@m.xm.msky130_fd_pr__{DEVICE}"
    library = sky130.pdk_root() / "libs.tech" / "combined" / "sky130.lib.spice"
    deck = (f"* operating point of {DEVICE}\n"
            f".lib {library} tt\n"
            ".temp 27\n\n"
            f"XM d g s b sky130_fd_pr__{DEVICE} w={W:g} l={l:g} nf=1\n"
            f"VG g 0 {vgs:g}\nVD d 0 {vds:g}\nVS s 0 0\nVB b 0 {-vsb:g}\n\n"
            ".control\nset num_threads=1\nop\n"
            f"print {internal}[gm] {internal}[id]\n"
            ".endc\n.end\n")
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    (folder / "op.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "op.sp"], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    found = dict(re.findall(r"^@m\.xm\.\S+\[(\w+)\] = (\S+)\s*$", result.stdout, re.M))
    if set(found) != {"gm", "id"}:
        pytest.fail(f"ngspice printed no gm or id:\n{result.stdout}{result.stderr}")
    return float(found["gm"]), float(found["id"])


# committed slice

def test_slice_names_its_generator():
    for corner in ("tt", "ss"):
        assert load_table(DEVICE, corner, CASES).metadata["command"] == GENERATOR
    assert GENERATOR in (CASES / "README.md").read_text()
    assert sum(path.stat().st_size for path in CASES.iterdir()) < 1e6


def test_slice_metadata():
    tt, ss = load_table(DEVICE, "tt", CASES), load_table(DEVICE, "ss", CASES)
    assert (tt.metadata["vdd"], tt.metadata["temp"]) == (1.8, 27)
    assert (ss.metadata["vdd"], ss.metadata["temp"]) == (1.71, 85)
    assert tt.W == W and tt.metadata["process"] == "sky130A"


# look-up against the simulator

def test_lookup_against_ngspice(tmp_path, table):
    point = dict(l=0.5, vgs=0.62, vds=0.55, vsb=0.1)
    for name in ("vgs", "vds", "vsb"):
        assert not np.isclose(table.axes[name], point[name]).any()
    gm, current = operating_point(tmp_path, **point)
    id_w = table.at("id_w", **point)
    gm_table = table.at("gm_id", **point) * id_w * W
    print(f"id {id_w * W:.4e} A against {current:.4e} A, gm {gm_table:.4e} S against {gm:.4e} S")
    assert id_w * W == pytest.approx(current, rel=0.02)
    assert gm_table == pytest.approx(gm, rel=0.02)


def test_lookup_on_a_node_returns_the_node(table):
    arrays = raw_arrays()
    i, j, k, m = index(arrays["l"], 0.5), index(arrays["vgs"], 0.7), index(arrays["vds"], 0.6), 1
    for name in ("id_w", "gm_id", "gds_id", "cgg_w", "ft", "vth"):
        assert table.at(name, 0.5, 0.7, 0.6, arrays["vsb"][m]) == pytest.approx(arrays[name][i, j, k, m], rel=1e-12)


# sizing

def test_size_against_hand_calculation(table):
    arrays = raw_arrays()
    i, j, k = index(arrays["l"], 0.5), index(arrays["vgs"], 0.7), index(arrays["vds"], 0.6)
    gm_id = float(arrays["gm_id"][i, j, k, 0])
    id_w = float(arrays["id_w"][i, j, k, 0])
    current = id_w * 12.5

    # a gm/ID of a node on the falling branch lands on that node
    sizing = table.size(gm_id, 0.5, 0.6, current)
    assert sizing.vgs == pytest.approx(0.7, abs=1e-9)
    assert sizing.id_per_w == pytest.approx(id_w, rel=1e-9)
    assert sizing.width == pytest.approx(12.5, rel=1e-9)
    assert sizing.fingers == 3
    assert sizing.gm == pytest.approx(gm_id * current, rel=1e-12)
    assert sizing.gds == pytest.approx(arrays["gds_id"][i, j, k, 0] * current, rel=1e-9)
    assert sizing.cgg == pytest.approx(arrays["cgg_w"][i, j, k, 0] * 12.5, rel=1e-9)
    assert sizing.ft == pytest.approx(gm_id * current / (2 * math.pi * arrays["cgg_w"][i, j, k, 0] * 12.5), rel=1e-9)


@pytest.mark.parametrize("width, fingers", [(10.0, 2), (10.01, 3), (4.99, 1)])
def test_fingers_round_up(table, width, fingers):
    id_w = table.at("id_w", 0.5, table.vgs_for_gmid(12, 0.5, 0.6), 0.6)
    assert table.size(12, 0.5, 0.6, id_w * width).fingers == fingers


def test_size_refuses_no_current(table):
    with pytest.raises(TableError, match="current"):
        table.size(12, 0.5, 0.6, 0.0)


# range

@pytest.mark.parametrize("axis, value", [
    ("l", 0.499), ("l", 1.001), ("vgs", -0.001), ("vgs", 1.801),
    ("vds", 0.099), ("vds", 1.801), ("vsb", -0.001), ("vsb", 0.201),
])
def test_point_just_outside_raises(table, axis, value):
    point = dict(l=0.5, vgs=0.7, vds=0.6, vsb=0.1)
    point[axis] = value
    with pytest.raises(TableError, match=f"{axis} = "):
        table.at("id_w", **point)


def test_corners_of_the_table_are_inside(table):
    assert table.at("id_w", 1.0, 1.8, 1.8, 0.2) > 0
    assert table.at("id_w", 0.5, 0.0, 0.1, 0.0) > 0


def test_unknown_quantity_raises(table):
    with pytest.raises(TableError, match="gmb"):
        table.at("gmb", 0.5, 0.7, 0.6)


# garbled files

def garble(arrays, case):
    if case == "missing array":
        del arrays["gm_id"]
    elif case == "missing metadata":
        del arrays["kit"]
    elif case == "wrong shape":
        arrays["gds_id"] = arrays["gds_id"][:, :-1]
    elif case == "NaN":
        arrays["cgg_w"][1, 10, 3, 0] = np.nan
    elif case == "descending axis":
        arrays["vds"] = arrays["vds"][::-1].copy()
    elif case == "zero current":
        arrays["id_w"][0, 0, 0, 0] = 0.0
    return arrays


@pytest.mark.parametrize("case, named", [
    ("missing array", "gm_id"), ("missing metadata", "kit"), ("wrong shape", "gds_id"),
    ("NaN", "cgg_w"), ("descending axis", "vds"), ("zero current", "id_w"),
])
def test_garbled_table_raises(tmp_path, case, named):
    path = tmp_path / "garbled.npz"
    np.savez_compressed(path, **garble(raw_arrays(), case))
    with pytest.raises(TableError, match=named):
        Table.load(path)


def test_truncated_table_raises(tmp_path):
    data = (CASES / table_name(DEVICE, "tt")).read_bytes()
    path = tmp_path / "truncated.npz"
    path.write_bytes(data[: len(data) // 2])
    with pytest.raises(TableError, match="truncated.npz"):
        Table.load(path)


def test_missing_table_names_device_corner_and_make(tmp_path):
    with pytest.raises(TableError, match=r"pfet_01v8 at ff .*make luts"):
        load_table("pfet_01v8", "ff", tmp_path)


def test_table_of_another_corner_raises(tmp_path):
    shutil.copy(CASES / table_name(DEVICE, "tt"), tmp_path / table_name(DEVICE, "ss"))
    with pytest.raises(TableError, match="at tt, not"):
        load_table(DEVICE, "ss", tmp_path)


# VGS for a gm/ID

def test_vgs_for_gmid_round_trip(table):
    vgs = table.vgs_for_gmid(12.0, 0.5, 0.55, 0.1)
    assert 0.4 < vgs < 1.0
    assert table.at("gm_id", 0.5, vgs, 0.55, 0.1) == pytest.approx(12.0, rel=0.01)


def test_vgs_for_gmid_above_the_largest_raises(table):
    largest = float(table.values["gm_id"].max())
    with pytest.raises(TableError, match="outside"):
        table.vgs_for_gmid(largest * 1.001, 0.5, 0.55, 0.1)


def test_vgs_for_gmid_below_the_smallest_raises(table):
    smallest = table.at("gm_id", 0.5, 1.8, 0.55, 0.1)
    table.vgs_for_gmid(smallest * 1.001, 0.5, 0.55, 0.1)
    with pytest.raises(TableError, match="outside"):
        table.vgs_for_gmid(smallest * 0.999, 0.5, 0.55, 0.1)


def synthetic(curve):
    """A table whose gm/ID follows curve along VGS at every L, VDS and VSB."""
    vgs = np.linspace(0, 0.5, len(curve))
    shape = (2, len(vgs), 2, 2)
    ones = np.ones(shape)
    arrays = dict(l=np.array([0.5, 1.0]), vgs=vgs, vds=np.array([0.1, 0.2]), vsb=np.array([0.0, 0.2]),
                  id_w=ones * 1e-6, gm_id=ones * np.asarray(curve, float)[None, :, None, None],
                  gds_id=ones * 0.1, cgg_w=ones * 1e-15, ft=ones * 1e9,
                  device=np.array(DEVICE), corner=np.array("tt"), process=np.array("sky130A"),
                  command=np.array("tests/test_gmid.py"), kit=np.array("none"),
                  vdd=np.array(1.8), temp=np.array(27.0), W=np.array(W))
    return Table(arrays, source="synthetic")


@pytest.mark.parametrize("curve, expected", [
    ([10, 20, 30, 25, 15, 5], 0.4),        # peak in the middle, 15 also on the rising side
    ([5, 15, 25, 30, 20, 10], 0.45),       # peak late, 15 also on the rising side
    ([30, 25, 20, 15, 10, 5], 0.3),        # peak at the first VGS
])
def test_vgs_for_gmid_searches_above_the_peak(curve, expected):
    assert synthetic(curve).vgs_for_gmid(15, 0.7, 0.15, 0.1) == pytest.approx(expected, abs=1e-12)


@pytest.mark.parametrize("value, expected", [(15, 0.4), (27, 0.13), (30, 0.1)])
def test_vgs_for_gmid_beside_a_shoulder(value, expected):
    # a value met once above the peak is found, even where the curve rises again
    assert synthetic([10, 30, 20, 25, 15, 5]).vgs_for_gmid(value, 0.7, 0.15, 0.1) == pytest.approx(expected, abs=1e-12)


@pytest.mark.parametrize("value", [22, 20, 25])
def test_vgs_for_gmid_refuses_a_value_met_twice(value):
    with pytest.raises(TableError, match="times above the peak"):
        synthetic([10, 30, 20, 25, 15, 5]).vgs_for_gmid(value, 0.7, 0.15, 0.1)


def test_vgs_for_gmid_at_the_last_vgs():
    assert synthetic([30, 25, 20, 15, 10, 5]).vgs_for_gmid(5, 0.7, 0.15, 0.1) == pytest.approx(0.5, abs=1e-12)
