# Planted faults on every example cell

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SAYS = {"no_guard_ring": "guard ring missing", "no_dummies": "dummy missing"}


def declared_checks():
    """The cells that make check-prims checks, with their declared ring and dummies."""
    listing = subprocess.run(["make", "-s", "-n", "check-prims"], cwd=ROOT, capture_output=True, text=True, check=True)
    checks = re.findall(r"check layout --guard (\S+) --dummies (\d+) \S*/(\w+)\.gds", listing.stdout)
    if not checks:
        pytest.fail("make -n check-prims lists no layout check")
    return {cell: (guard, int(dummies)) for guard, dummies, cell in checks}


def planted_copy(tmp_path, fault):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT, copy, ignore=shutil.ignore_patterns(".git", ".venv", "build", "__pycache__"))
    patch = subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests" / "faults" / f"{fault}.patch")],
                           cwd=copy, capture_output=True, text=True)
    assert patch.returncode == 0, patch.stdout + patch.stderr
    print(f"planted {fault}", flush=True)
    return copy


@pytest.mark.parametrize("fault", SAYS)
def test_fault_is_caught_on_every_example_cell(tmp_path, fault):
    assert "deliberate test bug" in (ROOT / "tests" / "faults" / f"{fault}.patch").read_text().lower()
    copy = planted_copy(tmp_path, fault)
    build = subprocess.run(["make", "prims"], cwd=copy, capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
    environment = {**os.environ, "PYTHONPATH": str(copy)}
    checks = declared_checks()
    expected = [cell for cell, (guard, dummies) in checks.items()
                if (fault == "no_guard_ring" and guard != "none") or (fault == "no_dummies" and dummies)]
    assert expected
    for cell in expected:
        guard, dummies = checks[cell]
        result = subprocess.run([sys.executable, "-m", "gaintk", "check", "layout", "--guard", guard,
                                 "--dummies", str(dummies), f"build/prims/{cell}.gds"],
                                cwd=copy, capture_output=True, text=True, env=environment)
        print(f"{fault} on {cell}: exit {result.returncode}", flush=True)
        assert result.returncode == 1, result.stdout + result.stderr
        assert re.search(rf"^{cell}: FAIL {SAYS[fault]}", result.stdout, re.M), result.stdout
