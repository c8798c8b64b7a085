# Bench decks: one analysis, pins only

import re
import tomllib
from pathlib import Path

import pytest

from gaintk.sim.decks import problems

ROOT = Path(__file__).resolve().parent.parent
FILES = sorted(ROOT.glob("designs/*/benches/*.sp"))


def is_library(path):
    """A file of subcircuits that decks include, such as the clock generator: .subckt and no .end."""
    cards = [line.split()[0].lower() for line in path.read_text().splitlines() if line.strip()]
    return ".subckt" in cards and ".end" not in cards


def configured():
    """(deck, cell) of every bench in the sign-off configurations."""
    benches = []
    for configuration in sorted(ROOT.glob("signoff/*.toml")):
        for bench in tomllib.loads(configuration.read_text()).get("bench", []):
            if (ROOT / bench["deck"], bench["cell"]) not in benches:
                benches.append((ROOT / bench["deck"], bench["cell"]))
    return benches


BENCHES = configured()
DECKS = [path for path in FILES if not is_library(path)]
LIBRARIES = [path for path in FILES if is_library(path)]


def test_benches_are_found():
    print(f"{len(BENCHES)} benches in the configurations")
    assert len(BENCHES) >= 7
    assert all(deck.is_file() for deck, _ in BENCHES)


@pytest.mark.parametrize("library", LIBRARIES, ids=[path.name for path in LIBRARIES])
def test_every_library_is_included_by_a_deck(library):
    including = [deck for deck in DECKS
                 if re.search(rf"^\.include\s+\S*\b{re.escape(library.name)}\s*$", deck.read_text(), re.M | re.I)]
    assert including, f"no deck includes {library.name}"


@pytest.mark.parametrize("deck, cell", BENCHES, ids=[deck.name for deck, _ in BENCHES])
def test_bench_passes_the_lint(deck, cell):
    # no reset, alterparam or seed, no device probe, and only nets on the cell's instance line
    assert problems(deck.read_text(), cell) == []
