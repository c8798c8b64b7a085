# Netlists from the parameters

import re

import pytest

from gaintk.prim import CapArray, DiffPair, GuardRing, Mirror, Switch


def parse(netlist):
    """Return the subcircuit's name, ports and devices as (nodes, model, parameters)."""
    lines = [line for line in netlist.splitlines() if line and not line.startswith("*")]
    header = lines[0].split()
    assert header[0] == ".subckt" and lines[-1].split()[0] == ".ends"
    devices = []
    for line in lines[1:-1]:
        fields = line.split()
        assert fields[0].startswith("X"), line
        parameters = dict(f.split("=") for f in fields if "=" in f)
        nodes = [f for f in fields[1:] if "=" not in f]
        devices.append((nodes[:-1], nodes[-1], {k: float(v) for k, v in parameters.items()}))
    return header[1], header[2:], devices


@pytest.mark.parametrize("dev", ["nfet_01v8", "pfet_01v8", "nfet_01v8_lvt", "pfet_01v8_lvt"])
@pytest.mark.parametrize("pattern, fingers", [("ABBA", 8), ("ABAB", 4), ("ABAB", 6)])
@pytest.mark.parametrize("dummies", [0, 3])
def test_devices_sizes_and_multiplicity(dev, pattern, fingers, dummies):
    pair = DiffPair(dev=dev, w=2.5, l=0.5, fingers=fingers, pattern=pattern, dummies=dummies, name="p")
    name, ports, devices = parse(pair.netlist())
    assert name == "p" and ports == ["DA", "DB", "GA", "GB", "S", "B"]
    model = f"sky130_fd_pr__{dev}"
    expected = [
        (["DA", "GA", "S", "B"], model, {"w": 2.5, "l": 0.5, "m": fingers, "mult": fingers}),
        (["DB", "GB", "S", "B"], model, {"w": 2.5, "l": 0.5, "m": fingers, "mult": fingers}),
    ]
    if dummies:
        expected.append((["B", "B", "B", "B"], model, {"w": 2.5, "l": 0.5, "m": 2 * dummies, "mult": 2 * dummies}))
    assert devices == expected


def test_guard_ring_netlist_has_only_its_pin():
    name, ports, devices = parse(GuardRing(guard="nwell", name="ring").netlist())
    assert (name, ports, devices) == ("ring", ["B"], [])


def test_netlist_reads_parameters_not_geometry(monkeypatch):
    pair = DiffPair()
    monkeypatch.setattr(DiffPair, "cell", lambda self, canvas: None)
    assert re.search(r"^XA DA GA S B sky130_fd_pr__nfet_01v8 w=4.0 l=0.5 m=8 mult=8$", pair.netlist(), re.M)


@pytest.mark.parametrize("ratio, reference, output", [("1:4", 1, 4), ("2:3", 2, 3), ("3:1", 3, 1)])
@pytest.mark.parametrize("dummies", [0, 2])
def test_mirror_devices(ratio, reference, output, dummies):
    mirror = Mirror(dev="pfet_01v8", w=2, l=1, ratio=ratio, dummies=dummies, name="m")
    name, ports, devices = parse(mirror.netlist())
    assert name == "m" and ports == ["DR", "DO", "G", "S", "B"]
    model = "sky130_fd_pr__pfet_01v8"
    expected = [
        (["DR", "G", "S", "B"], model, {"w": 2, "l": 1, "m": 2 * reference, "mult": 2 * reference}),
        (["DO", "G", "S", "B"], model, {"w": 2, "l": 1, "m": 2 * output, "mult": 2 * output}),
    ]
    if dummies:
        expected.append((["B", "B", "B", "B"], model, {"w": 2, "l": 1, "m": 2 * dummies, "mult": 2 * dummies}))
    assert devices == expected
    assert mirror.units().count("R") == reference and mirror.units().count("O") == output


N = "sky130_fd_pr__nfet_01v8_lvt"
P = "sky130_fd_pr__pfet_01v8_lvt"
NSIZE = {"w": 2.5, "l": 0.15}
PSIZE = {"w": 5.0, "l": 0.35}


@pytest.mark.parametrize("kind, dummies, ports, expected", [
    ("tgate", 1, ["A", "Z", "G", "GB", "BN", "BP"], [
        (["A", "G", "Z", "BN"], N, {**NSIZE, "m": 3, "mult": 3}), (["A", "GB", "Z", "BP"], P, {**PSIZE, "m": 3, "mult": 3}),
        (["BN"] * 4, N, {**NSIZE, "m": 2, "mult": 2}), (["BP"] * 4, P, {**PSIZE, "m": 2, "mult": 2})]),
    ("tgate", 0, ["A", "Z", "G", "GB", "BN", "BP"], [
        (["A", "G", "Z", "BN"], N, {**NSIZE, "m": 3, "mult": 3}), (["A", "GB", "Z", "BP"], P, {**PSIZE, "m": 3, "mult": 3})]),
    ("nmos", 2, ["A", "Z", "G", "B"], [(["A", "G", "Z", "B"], N, {**NSIZE, "m": 3, "mult": 3}), (["B"] * 4, N, {**NSIZE, "m": 4, "mult": 4})]),
    ("pmos", 1, ["A", "Z", "G", "B"], [(["A", "G", "Z", "B"], P, {**PSIZE, "m": 3, "mult": 3}), (["B"] * 4, P, {**PSIZE, "m": 2, "mult": 2})]),
])
def test_switch_devices(kind, dummies, ports, expected):
    switch = Switch(kind=kind, fingers=3, dummies=dummies, name="s")
    assert parse(switch.netlist()) == ("s", ports, expected)


@pytest.mark.parametrize("groups, rows, columns", [((1, 4), 1, 5), ((1, 4, 1, 4), 2, 5), ((3, 3, 3, 3), 3, 4)])
def test_array_devices_and_sizes(groups, rows, columns):
    array = CapArray(unit_pf=0.5, groups=groups, name="c")
    name, ports, devices = parse(array.netlist())
    assert name == "c"
    assert ports == [f"{plate}{g}" for g in range(len(groups)) for plate in ("TOP", "BOT")] + ["SH"]
    model = "sky130_fd_pr__cap_mim_m3_1"
    expected = [([f"TOP{g}", f"BOT{g}"], model, {"w": 15.66, "l": 15.66, "m": count}) for g, count in enumerate(groups)]
    dummies = (rows + 2) * (columns + 2) - sum(groups)
    expected.append((["SH", "SH"], model, {"w": 15.66, "l": 15.66, "m": dummies}))
    assert devices == expected
    assert sum(d[2]["m"] for d in devices[:-1]) == sum(groups)


def test_array_netlist_reads_parameters_not_geometry(monkeypatch):
    array = CapArray(unit_pf=1.0, groups=(2, 6))
    monkeypatch.setattr(CapArray, "cell", lambda self, canvas: None)
    # 1 pF is 500 um2 of grown area: 22.361 - 0.15 = 22.21 um on the 10 nm grid
    assert re.search(r"^XC1 TOP1 BOT1 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 m=6$", array.netlist(), re.M)
