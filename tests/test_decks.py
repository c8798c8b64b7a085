# Bench decks: one analysis, pins only

import os
import re
import subprocess
import sys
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


def configured(key):
    """(deck or command, cell) of every bench in the sign-off configurations that has the key."""
    benches = []
    for configuration in sorted(ROOT.glob("signoff/*.toml")):
        for bench in tomllib.loads(configuration.read_text()).get("bench", []):
            if key not in bench:
                continue
            found = (ROOT / bench[key] if key == "deck" else bench[key], bench["cell"])
            if found not in benches:
                benches.append(found)
    return benches


BENCHES = configured("deck")
COMMANDS = configured("command")
DECKS = [path for path in FILES if not is_library(path)]
LIBRARIES = [path for path in FILES if is_library(path)]


def test_benches_are_found():
    print(f"{len(BENCHES)} deck benches and {len(COMMANDS)} command benches in the configurations")
    assert len(BENCHES) >= 7
    assert len(COMMANDS) >= 1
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


@pytest.mark.parametrize("command, cell", COMMANDS, ids=[command for command, _ in COMMANDS])
def test_command_bench_decks_pass_the_lint(command, cell, schematic, tmp_path):
    # A command bench writes its decks at run time, so have it write them without running them.
    header = tmp_path / "header.spice"
    header.write_text("* no models: the decks are linted, not run\n")
    environment = dict(os.environ, PYTHONPATH=str(ROOT), SIGNOFF_NETLIST=str(schematic),
                       SIGNOFF_HEADER=str(header), SIGNOFF_DIR=str(tmp_path / "run"),
                       PATH=f"{Path(sys.executable).parent}{os.pathsep}{os.environ.get('PATH', '')}")
    result = subprocess.run(["bash", "-c", f"{command} --decks-only"], capture_output=True, text=True, cwd=ROOT,
                            env=environment, timeout=120)
    assert result.returncode == 0, f"{command} --decks-only: {result.stderr}"

    decks = sorted((tmp_path / "run").glob("*.sp"))
    print(f"{command}: a command bench, whose decks are written at run time; "
          f"linting the {len(decks)} that it wrote: {' '.join(path.name for path in decks)}", flush=True)
    assert decks, f"{command} --decks-only wrote no deck"
    for deck in decks:
        assert problems(deck.read_text(), cell) == [], deck.name
