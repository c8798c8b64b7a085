# Bench decks: one analysis, pins only

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
FILES = sorted(ROOT.glob("designs/*/benches/*.sp"))


def is_library(path):
    """A file of subcircuits that decks include, such as the clock generator: .subckt and no .end."""
    cards = [line.split()[0].lower() for line in path.read_text().splitlines() if line.strip()]
    return ".subckt" in cards and ".end" not in cards


DECKS = [path for path in FILES if not is_library(path)]
LIBRARIES = [path for path in FILES if is_library(path)]


def control(deck):
    text = deck.read_text().lower()
    return text[text.index(".control"):text.index(".endc")] if ".control" in text else ""


def probes(deck):
    """Nets and sources probed in the control block, and those that reach inside a cell."""
    found = re.findall(r"\b[vi]\(\s*([^)\s]+)\s*\)", control(deck))
    return found, [p for p in found if "." in p or ":" in p]


def test_decks_are_found():
    assert len(DECKS) >= 2


@pytest.mark.parametrize("library", LIBRARIES, ids=[path.name for path in LIBRARIES])
def test_every_library_is_included_by_a_deck(library):
    including = [deck for deck in DECKS
                 if re.search(rf"^\.include\s+\S*\b{re.escape(library.name)}\s*$", deck.read_text(), re.M | re.I)]
    assert including, f"no deck includes {library.name}"


@pytest.mark.parametrize("deck", DECKS, ids=[d.name for d in DECKS])
def test_no_reset_alterparam_or_seed(deck):
    text = deck.read_text().lower()
    assert not re.search(r"^\s*(reset|alterparam)\b", control(deck), re.M)
    assert not re.search(r"^\s*\.options?\b.*\bseed\b", text, re.M)
    assert not re.search(r"^\s*(setseed|mc_source)\b", control(deck), re.M)


@pytest.mark.parametrize("deck", DECKS, ids=[d.name for d in DECKS])
def test_probes_only_pins(deck):
    # a probe into a cell, v(x1.n), reaches an inner net, which a layout fault can remove
    found, inner = probes(deck)
    assert found and inner == []


def test_probe_check_catches_an_inner_net(tmp_path):
    deck = tmp_path / "probe.sp"
    deck.write_text("* probe\n.control\nop\nprint v(xdut.x1.n) i(vdd)\n.endc\n.end\n")
    assert probes(deck) == (["xdut.x1.n", "vdd"], ["xdut.x1.n"])
