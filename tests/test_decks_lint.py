# Bench deck lint

import tomllib

import pytest

from conftest import ROOT
from gaintk.sim.decks import DeckError, dut_nets, forbidden, probes, problems

CASES = ROOT / "tests" / "cases" / "decks"
PINS = ["inp", "inn", "outp", "outn", "vdd", "0"]


def case(name):
    text = (CASES / f"{name}.sp").read_text()
    assert text.startswith("* test case for the deck lint"), name
    return text


def test_clean_deck():
    text = case("clean")
    assert forbidden(text) == []
    found = probes(text)
    assert found.nets == ["outp", "outn", "vdd"]
    assert found.devices == []
    assert dut_nets(text, "amp") == PINS
    assert problems(text, "amp") == []


@pytest.mark.parametrize("name, line, word", [
    ("reset", 12, "reset"),
    ("alterparam", 11, "AlterParam vdd=1.7"),
    ("options_seed", 3, ".options seed=3"),
    ("setseed", 11, "setseed 11"),
])
def test_forbidden_line(name, line, word):
    text = case(name)
    assert forbidden(text) == [(line, word)]
    assert problems(text, "amp") == [f"line {line}: forbidden in a bench: {word}"]


@pytest.mark.parametrize("text", [
    ".options reltol=1e-4\n+ seed=3\n",
    ".control\noption seed=3\n.endc\n",
    ".control\nset rndseed=5\n.endc\n",
    ".OPTION SEED=3\n",
    ".control\n  RESET\n.endc\n",
], ids=["continued", "control_option", "rndseed", "upper_case", "indented"])
def test_forbidden_in_other_forms(text):
    assert len(forbidden("* title\n" + text)) == 1


@pytest.mark.parametrize("text", [
    "* reset\n", "* .options seed=3\n", "op ; reset\n", "op $ alterparam vdd=1\n", "XRESET a b reset_cell\n",
    ".options reltol=1e-4 rseed_free=1\n",
], ids=["comment_reset", "comment_seed", "semicolon", "dollar", "net_named_reset", "other_option"])
def test_not_forbidden(text):
    assert forbidden("* title\n.control\n" + text + ".endc\n") == []


def test_inner_net():
    text = case("inner_net")
    assert probes(text).nets == ["outp", "xdut.x1.n"]
    assert problems(text, "amp") == ["inner net xdut.x1.n"]


def test_bench_net():
    text = case("bench_net")
    assert problems(text, "amp") == ["net load is not on the instance line of amp"]


def test_source_net():
    # REQ of the wake bench is such a net: the bench drives it, so no layout can remove it
    text = case("source_net")
    assert problems(text, "amp") == []
    assert "start" in probes(text).nets


def test_device_probe():
    text = case("device_probe")
    found = probes(text)
    assert found.devices == ["@m.xdut.xm1[gm]"]
    assert found.nets == ["outp"]
    assert problems(text, "amp") == ["device probe @m.xdut.xm1[gm]"]


def test_continued_instance_line():
    text = case("continued")
    assert dut_nets(text, "amp") == PINS
    assert probes(text).nets == ["outn", "vdd", "inp", "inn"]
    assert problems(text, "amp") == []


def test_without_the_cell():
    assert problems(case("clean"), "other") == ["no instance of other"]


def test_garbled_probe_fails():
    with pytest.raises(DeckError, match="line 12: v\\( without its closing parenthesis"):
        problems(case("garbled"), "amp")


def test_unreadable_device_probe_fails():
    with pytest.raises(DeckError, match="device probe that cannot be read"):
        probes("* title\n.control\nlet gm = @m.xdut.xm1\n.endc\n")


def test_instance_parameters_and_subcircuits():
    text = ("* title\n.subckt wrapper A B\nXIN A B C amp\n.ends\n"
            "XDUT P Q R amp gain = 2 params: w=1\nXOTHER P S other\n")
    assert dut_nets(text, "amp") == ["p", "q", "r"]


def test_clock_bench_is_clean():
    text = (ROOT / "designs" / "integ1" / "benches" / "clockgen_timing.sp").read_text()
    assert problems(text, "clockgen") == []
    assert set(probes(text).nets) == set(dut_nets(text, "clockgen")) - {"bit"}


def test_prims_benches_are_clean():
    benches = tomllib.loads((ROOT / "signoff" / "prims.toml").read_text())["bench"]
    assert benches
    for bench in benches:
        text = (ROOT / bench["deck"]).read_text()
        print(f"{bench['name']}: {problems(text, bench['cell'])}", flush=True)
        assert problems(text, bench["cell"]) == [], bench["name"]
