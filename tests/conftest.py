# Shared fixtures

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def gaintk(*args, env=None, cwd=None):
    """Run the command line as users type it, from this tree."""
    environment = dict(os.environ if env is None else env)
    environment["PYTHONPATH"] = str(ROOT)
    return subprocess.run([sys.executable, "-m", "gaintk", *args], capture_output=True,
                          text=True, env=environment, cwd=cwd)


@pytest.fixture(autouse=True)
def kit():
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set: the tests need the SKY130A kit")


@pytest.fixture(scope="session")
def schematic():
    """The rendered schematic that the bench decks include, written by gaintk when missing."""
    path = ROOT / "build" / "integ1" / "integ1.spice"
    if not path.is_file():
        assert gaintk("block", "integ1", "-o", str(path.parent)).returncode == 0
    return path
