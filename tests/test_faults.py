# Planted faults on the example cells and the integrator

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
FAULTS = ROOT / "tests" / "faults"
SAYS = {"no_guard_ring": "guard ring missing", "no_dummies": "dummy missing"}


def declared_checks():
    """The cells that make check-prims checks, with their declared ring and dummies."""
    listing = subprocess.run(["make", "-s", "-n", "check-prims"], cwd=ROOT, capture_output=True, text=True, check=True)
    checks = re.findall(r"check layout --guard (\S+) --dummies (\d+) \S*/(\w+)\.gds", listing.stdout)
    if not checks:
        pytest.fail("make -n check-prims lists no layout check")
    return {cell: (guard, int(dummies)) for guard, dummies, cell in checks}


def tree_copy(folder):
    copy = folder / "copy"
    shutil.copytree(ROOT, copy, ignore=shutil.ignore_patterns(".git", ".venv", "build", "__pycache__"))
    return copy


def planted_copy(tmp_path, fault, faults=FAULTS):
    # Apply without fuzz and never in reverse, so that a patch which has drifted from the tree fails
    # instead of landing on neighbouring lines.
    copy = tree_copy(tmp_path)
    patch = subprocess.run(["patch", "-p1", "--forward", "--fuzz=0", "-i", str(faults / f"{fault}.patch")],
                           cwd=copy, capture_output=True, text=True, stdin=subprocess.DEVNULL)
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


# faults in the integrator's netlist

PAIR = {("integ1_pair", "XA"), ("integ1_pair", "XB")}
MAIN_CASCODES = {("integ1", name) for name in ("XCP1", "XCP2", "XCN1", "XCN2")}
BOOSTER_CASCODES = ({("integ1_bstp", name) for name in ("XCA", "XCB", "XNA", "XNB")}
                    | {("integ1_bstn", name) for name in ("XCA", "XCB", "XPA", "XPB")})


def render(tree):
    """The integrator's netlist as gaintk renders it in tree, one string a line; the layout is not drawn."""
    script = "from gaintk.blocks import integ1; integ1.write_netlist('build/integ1')"
    result = subprocess.run([sys.executable, "-c", script], cwd=tree,
                            capture_output=True, text=True, env={**os.environ, "PYTHONPATH": str(tree)})
    print(f"rendered integ1 in {tree}: exit {result.returncode}", flush=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return (tree / "build" / "integ1" / "integ1.spice").read_text().splitlines()


def places(lines):
    """The subcircuit and the instance of each line, with None for a line that places nothing."""
    found, subckt = [], None
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            subckt = words[1]
        elif words and words[0].lower() == ".ends":
            subckt = None
        found.append((subckt, words[0]) if words and words[0][0].upper() == "X" else (subckt, None))
    return found


def split(line):
    words = line.split()
    return [w for w in words if "=" not in w], dict(w.split("=", 1) for w in words if "=" in w)


@pytest.fixture(scope="module")
def unpatched(tmp_path_factory):
    return render(tree_copy(tmp_path_factory.mktemp("unpatched")))


@pytest.mark.parametrize("fault", sorted(path.stem for path in FAULTS.glob("*.patch")))
def test_patch_says_it_is_a_deliberate_bug(fault):
    first = (FAULTS / f"{fault}.patch").read_text().splitlines()[0]
    assert first.startswith("Deliberate test bug"), f"{fault}.patch begins with {first!r}"


@pytest.mark.parametrize("fault, changed", [
    ("halve_input_pair_w", PAIR),
    ("short_cascode_l", MAIN_CASCODES),
    ("short_cascode_l_all", MAIN_CASCODES | BOOSTER_CASCODES),
], ids=["halve_input_pair_w", "short_cascode_l", "short_cascode_l_all"])
def test_netlist_fault_changes_only_its_devices(tmp_path, unpatched, fault, changed):
    patched = render(planted_copy(tmp_path, fault))
    assert len(patched) == len(unpatched)

    # find the lines that differ and the devices they place
    differ = [i for i, (before, after) in enumerate(zip(unpatched, patched)) if before != after]
    names = places(unpatched)
    assert sorted(names[i] for i in differ) == sorted(changed)

    # check that each changed device differs in its fingers or its L alone
    for i in differ:
        (words, before), (changed_words, after) = split(unpatched[i]), split(patched[i])
        assert changed_words == words, patched[i]
        if fault == "halve_input_pair_w":
            assert int(before["m"]) % 2 == 0 and int(after["m"]) * 2 == int(before["m"]), patched[i]
            assert after.get("mult") == after["m"], patched[i]
            assert after == {**before, "m": after["m"], "mult": after["m"]}, patched[i]
        else:
            assert float(before["l"]) > 0.15
            assert after == {**before, "l": "0.15"}, patched[i]
    print(f"{fault}: {len(differ)} lines differ, each in its one parameter", flush=True)


def test_stale_patch_fails(tmp_path):
    # the patch's context one line after the cascodes no longer matches the template
    text = (FAULTS / "short_cascode_l.patch").read_text()
    stale = text.replace(" XSINK SINKP SINKN CMC VSS VSS integ1_sink\n", " XSINK SINKP SINKN CMC VSS VSS integ1_snk\n")
    assert stale != text
    (tmp_path / "faults").mkdir()
    (tmp_path / "faults" / "short_cascode_l.patch").write_text(stale)
    with pytest.raises(AssertionError, match="FAILED"):
        planted_copy(tmp_path, "short_cascode_l", faults=tmp_path / "faults")


PLACE_BLOCK = """
from gaintk.blocks import integ1
canvas, placed = integ1.placement(integ1.load())
canvas.write("build/integ1_placed/integ1.gds")
open("build/integ1_placed/integ1.toml", "w").write(integ1.declarations(placed))
"""


@pytest.mark.parametrize("fault", SAYS)
def test_fault_is_caught_on_the_block(tmp_path, fault):
    # The block's primitives as placed, before routing: under no_dummies the narrower cells leave
    # some tracks no column for their escapes, so the router cannot finish the planted copy.
    copy = planted_copy(tmp_path, fault)
    (copy / "build" / "integ1_placed").mkdir(parents=True)
    environment = {**os.environ, "PYTHONPATH": str(copy)}
    build = subprocess.run([sys.executable, "-c", PLACE_BLOCK], cwd=copy, capture_output=True, text=True,
                           env=environment)
    assert build.returncode == 0, build.stderr
    result = subprocess.run([sys.executable, "-m", "gaintk", "check", "layout", "build/integ1_placed/integ1.gds"],
                            cwd=copy, capture_output=True, text=True, env=environment)
    assert result.returncode == 1, result.stdout + result.stderr
    failed = {line.split(":")[0] for line in result.stdout.splitlines() if f"FAIL {SAYS[fault]}" in line}
    # every placed cell fails, but for the capacitor arrays under no_guard_ring: they declare no ring
    cells = {line.split(":")[0] for line in result.stdout.splitlines()} - {"integ1"}
    arrays = {"integ1_caps", "integ1_cb", "integ1_cc", "integ1_cf", "integ1_cs"}
    assert arrays < cells and len(cells) > 30
    assert failed == (cells - arrays if fault == "no_guard_ring" else cells), result.stdout
