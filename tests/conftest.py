# Shared fixtures

import os
import re
import shutil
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


def command_bench_files(tmp_path, netlist, header):
    """The netlist and header that signoff hands a command bench, and the variables naming them."""
    (tmp_path / "cells.spice").write_text(netlist)
    (tmp_path / "header.spice").write_text(header)
    return {"SIGNOFF_NETLIST": str(tmp_path / "cells.spice"), "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
            "SIGNOFF_DIR": str(tmp_path / "run")}


def run_command_bench(module, *args, env=None):
    """Run a command bench's script as signoff would, with no SIGNOFF_ variable of the caller's."""
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on PATH")
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment.update(env or {}, PYTHONPATH=str(ROOT))
    result = subprocess.run([sys.executable, "-m", module, *map(str, args)], capture_output=True, text=True,
                            cwd=ROOT, env=environment, timeout=300)
    print(f"{module.rsplit('.', 1)[-1]}{''.join(f' {arg}' for arg in args)}: exit {result.returncode}", flush=True)
    return result


def printed_figures(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M)}


SIM_LINE = re.compile(r"^(\w+) (\w+)(?: \w+=[\w.+-]+)*: (.*)$")
SIM_PAIR = re.compile(r"(\w+)=(\S+)")


class SignoffOutputError(ValueError):
    """signoff sim printed too little, or a line that does not read."""


def signoff_figures(text, corner):
    """{bench: {figure: value}} from the lines 'BENCH CORNER: name=value, ...' of signoff sim."""
    found = {}
    for row in text.splitlines():
        match = SIM_LINE.match(row)
        if not match or match[2] != corner:
            continue
        figures = {}
        for item in match[3].split(", "):
            pair = SIM_PAIR.fullmatch(item.strip())
            if not pair:
                raise SignoffOutputError(f"cannot read {item!r} in: {row}")
            try:
                figures[pair[1]] = float(pair[2])
            except ValueError:
                raise SignoffOutputError(f"{pair[1]} = {pair[2]} is not a number in: {row}") from None
        found[match[1]] = figures
    return found


def signoff_sim(*args, out, timeout=3600):
    """Run signoff sim on the schematic from this tree, its logs in out, with this Python's tools first on PATH."""
    if not shutil.which("signoff"):
        pytest.fail("signoff is not on PATH")
    environment = dict(os.environ, PYTHONPATH=str(ROOT),
                       PATH=f"{Path(sys.executable).parent}{os.pathsep}{os.environ.get('PATH', '')}")
    command = ["signoff", "sim", *map(str, args), "--schematic", "--out", str(out)]
    print(f"running {' '.join(command)}", flush=True)
    result = subprocess.run(command, capture_output=True, text=True, cwd=ROOT, env=environment, timeout=timeout)
    print(f"signoff sim exit {result.returncode}", flush=True)
    return result

