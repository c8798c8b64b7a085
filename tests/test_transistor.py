# The single-device primitive that draws the integrator's cascodes, bias branches and boosters' parts

import pytest

from gaintk.checks.layout import check_layout
from gaintk.prim import Transistor
from gaintk.prim.base import ParameterError


@pytest.mark.parametrize("dev, fingers, dummies, guard", [("nfet_01v8", 4, 1, "psub"), ("pfet_01v8", 3, 2, "nwell"),
                                                          ("nfet_01v8_lvt", 1, 1, "psub")])
def test_transistor_passes_the_layout_check(tmp_path, dev, fingers, dummies, guard):
    written = Transistor(dev=dev, w=2, l=0.5, fingers=fingers, dummies=dummies, name="t").write(tmp_path)
    report = check_layout(tmp_path / "t.gds")
    assert report.ok, [f.message for f in report.findings]
    assert report.findings[0].message.startswith(f"a closed {'p' if guard == 'psub' else 'n'}-tap ring")
    assert report.findings[-1].message.endswith(f"{dummies} dummies at each end tied to B")
    assert len(written) == 3


def test_transistor_netlist_has_its_device_and_dummies():
    text = Transistor(dev="pfet_01v8", w=5, l=0.5, fingers=6, dummies=1, name="cas").netlist()
    assert ".subckt cas D G S B" in text
    assert "XM D G S B sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=6 mult=6" in text
    assert "XDUMMY B B B B sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=2 mult=2" in text


def test_transistor_without_dummies_has_none_in_its_netlist():
    assert "XDUMMY" not in Transistor(fingers=2, dummies=0, name="bare").netlist()


@pytest.mark.parametrize("parameters, parameter", [
    (dict(fingers=0), "fingers"), (dict(fingers=1.5), "fingers"), (dict(dummies=-1), "dummies"),
    (dict(dev="nokit_fet"), "dev"), (dict(name="a b"), "name"),
])
def test_bad_parameters_are_refused(parameters, parameter):
    with pytest.raises(ParameterError, match=parameter):
        Transistor(**parameters)
