# Netlists from the parameters

import re

import pytest

from gaintk.prim import CapArray, DiffPair, GuardRing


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
        (["DA", "GA", "S", "B"], model, {"w": 2.5, "l": 0.5, "m": fingers}),
        (["DB", "GB", "S", "B"], model, {"w": 2.5, "l": 0.5, "m": fingers}),
    ]
    if dummies:
        expected.append((["B", "B", "B", "B"], model, {"w": 2.5, "l": 0.5, "m": 2 * dummies}))
    assert devices == expected


def test_guard_ring_netlist_has_only_its_pin():
    name, ports, devices = parse(GuardRing(guard="nwell", name="ring").netlist())
    assert (name, ports, devices) == ("ring", ["B"], [])


def test_netlist_reads_parameters_not_geometry(monkeypatch):
    pair = DiffPair()
    monkeypatch.setattr(DiffPair, "cell", lambda self, canvas: None)
    assert re.search(r"^XA DA GA S B sky130_fd_pr__nfet_01v8 w=4.0 l=0.5 m=8$", pair.netlist(), re.M)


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
