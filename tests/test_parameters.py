# Bad parameters

import pytest

from conftest import gaintk
from gaintk.prim import CapArray, DiffPair, GuardRing, Mirror, ParameterError, Switch

BAD = [
    (["pair", "--dev", "nfet_05v0_nvt"], "--dev"),
    (["pair", "--dev", "nokit_nfet_01v8"], "--dev"),
    (["pair", "--w", "0.415"], "--w"),
    (["pair", "--w", "1010.005"], "--w"),
    (["pair", "--w", "4.001"], "--w"),
    (["pair", "--l", "0.145"], "--l"),
    (["pair", "--l", "20.205"], "--l"),
    (["pair", "--dev", "pfet_01v8_lvt", "--l", "0.345"], "--l"),
    (["pair", "--fingers", "0"], "--fingers"),
    (["pair", "--fingers", "-4"], "--fingers"),
    (["pair", "--fingers", "6", "--pattern", "ABBA"], "--pattern"),
    (["pair", "--fingers", "3", "--pattern", "ABAB"], "--pattern"),
    (["pair", "--fingers", "1", "--pattern", "ABAB"], "--pattern"),
    (["pair", "--pattern", "AABB"], "--pattern"),
    (["pair", "--dummies", "-1"], "--dummies"),
    (["guardring", "--guard", "deepnwell"], "--guard"),
    (["guardring", "--guard", "nokit"], "--guard"),
    (["guardring", "--width", "0.995"], "--width"),
    (["guardring", "--height", "2.001"], "--height"),
    (["pair", "--name", "pair/1"], "--name"),
    (["mirror", "--ratio", "1:0"], "--ratio"),
    (["mirror", "--ratio", "0:4"], "--ratio"),
    (["mirror", "--ratio", "1.5:4"], "--ratio"),
    (["mirror", "--ratio", "1-4"], "--ratio"),
    (["mirror", "--ratio", "-1:4"], "--ratio"),
    (["mirror", "--ratio", ""], "--ratio"),
    (["mirror", "--dev", "nokit"], "--dev"),
    (["mirror", "--dev", "pfet_01v8", "--guard", "psub"], "--guard"),
    (["mirror", "--dev", "nfet_01v8", "--guard", "nwell"], "--guard"),
    (["mirror", "--guard", "nokit"], "--guard"),
    (["mirror", "--w", "0.415"], "--w"),
    (["mirror", "--dummies", "-1"], "--dummies"),
    (["switch", "--kind", "nokit"], "--kind"),
    (["switch", "--ndev", "pfet_01v8"], "--ndev"),
    (["switch", "--pdev", "nfet_01v8_lvt"], "--pdev"),
    (["switch", "--ndev", "nokit"], "--ndev"),
    (["switch", "--kind", "pmos", "--pdev", "nokit"], "--pdev"),
    (["switch", "--wn", "0.415"], "--wn"),
    (["switch", "--lp", "0.345"], "--lp"),
    (["switch", "--kind", "nmos", "--ln", "0.145"], "--ln"),
    (["switch", "--fingers", "0"], "--fingers"),
    (["switch", "--dummies", "-1"], "--dummies"),
    (["guardring", "--name", "9ring"], "--name"),
    (["caparray", "--groups", "1,0"], "--groups"),
    (["caparray", "--groups", "1,x"], "--groups"),
    (["caparray", "--groups", ""], "--groups"),
    (["caparray", "--groups", "1,,4"], "--groups"),
    (["caparray", "--groups", "1.5,4"], "--groups"),
    (["caparray", "--unit-pf", "0.009244"], "--unit-pf"),
    (["caparray", "--unit-pf", "1.81805"], "--unit-pf"),
    (["caparray", "--unit-pf", "0"], "--unit-pf"),
    (["caparray", "--dev", "nokit"], "--dev"),
    (["caparray", "--dev", "cap_mim_m3_2"], "--dev"),
    (["caparray", "--shields", "bottom"], "--shields"),
    (["caparray", "--name", "9cap"], "--name"),
]


@pytest.mark.parametrize("args, parameter", BAD, ids=[" ".join(a) for a, _ in BAD])
def test_bad_parameter_exits_2_names_it_and_writes_nothing(tmp_path, args, parameter):
    output = tmp_path / "out"
    result = gaintk("prim", *args, "-o", str(output))
    assert result.returncode == 2, result.stderr
    assert parameter in result.stderr
    assert not output.exists()


def test_limits_themselves_are_accepted(tmp_path):
    DiffPair(w=0.42, l=0.15, fingers=2, pattern="ABAB", dummies=0)
    DiffPair(dev="pfet_01v8_lvt", l=0.35, fingers=4)
    DiffPair(w=1010, l=20.2)
    GuardRing(width=1.0, height=1.0)
    Mirror(ratio="1:1", dummies=0)
    Switch(kind="nmos", ndev="nfet_01v8", wn=0.42, ln=0.15, fingers=1, dummies=0)
    Switch(kind="pmos", pdev="pfet_01v8_lvt", wp=0.42, lp=0.35)
    # one unit holds 2 fF/um2 on (2 + 0.15)^2 to (30 + 0.15)^2 um2
    CapArray(unit_pf=0.009245)
    CapArray(unit_pf=1.818045)


def test_unused_side_of_a_switch_is_not_read():
    # an NMOS switch takes no PMOS parameters, so a bad one is neither checked nor written
    switch = Switch(kind="nmos", pdev="nokit")
    assert "pdev" not in switch.parameters() and "wp" not in switch.parameters()


@pytest.mark.parametrize("parameters, name", [
    ({"fingers": 2.5}, "fingers"),
    ({"dummies": True}, "dummies"),
    ({"w": "4"}, "w"),
    ({"dev": "nokit_pfet_01v8"}, "dev"),
])
def test_python_form_names_the_parameter(parameters, name):
    with pytest.raises(ParameterError) as error:
        DiffPair(**parameters)
    assert error.value.parameter == name


@pytest.mark.parametrize("parameters, name", [
    ({"groups": (1, 0)}, "groups"),
    ({"groups": ()}, "groups"),
    ({"groups": (1, 2.0)}, "groups"),
    ({"groups": 5}, "groups"),
    ({"unit_pf": "0.5"}, "unit_pf"),
    ({"unit_pf": True}, "unit_pf"),
    ({"centroid": "yes"}, "centroid"),
    ({"dev": "nokit"}, "dev"),
])
def test_array_python_form_names_the_parameter(parameters, name):
    with pytest.raises(ParameterError) as error:
        CapArray(**parameters)
    assert error.value.parameter == name


def test_array_call_writes_three_files_with_its_declaration(tmp_path):
    result = gaintk("prim", "caparray", "--dev", "cap_mim_m3_1", "--unit-pf", "0.5", "--groups", "1,4",
                    "--centroid", "-o", str(tmp_path))
    assert result.returncode == 0, result.stderr
    assert sorted(p.name for p in tmp_path.iterdir()) == ["caparray.gds", "caparray.spice", "caparray.toml"]
    toml = (tmp_path / "caparray.toml").read_text()
    assert 'groups = [1, 4]' in toml and "centroid = true" in toml
    assert 'guard = "none"' in toml and "dummies = 1" in toml


def test_good_call_writes_three_files(tmp_path):
    result = gaintk("prim", "pair", "--dev", "nfet_01v8", "--w", "4", "--l", "0.5", "--fingers", "8",
                    "--pattern", "ABBA", "--dummies", "2", "-o", str(tmp_path))
    assert result.returncode == 0, result.stderr
    assert sorted(p.name for p in tmp_path.iterdir()) == ["pair.gds", "pair.spice", "pair.toml"]
