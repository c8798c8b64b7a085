# Corners composed from the kit's parameter files

import re

import pytest

from conftest import ROOT
from gaintk.pdk import sky130
from gaintk.pdk.sky130 import Corner, KitError


def kit_section(name):
    """The files that the kit's own .lib section includes, in order."""
    folder = sky130.pdk_root() / "libs.tech" / "combined"
    text = (folder / "sky130.lib.spice").read_text()
    body = re.search(rf"^\.lib {name}\n(.*?)^\.endl {name}", text, re.M | re.S)[1]
    return [str(folder / path) for path in re.findall(r"^\.include (\S+)", body, re.M)]


@pytest.mark.parametrize("process", sky130.PROCESSES)
def test_nominal_corner_matches_the_kits_section(process):
    lines = sky130.corner_lines(Corner(process, process, 1.8, 27))
    assert [line.split()[1] for line in lines if line.startswith(".include")] == kit_section(process)
    assert ".param MC_MM_SWITCH=0" in lines


def test_res_and_cap_take_their_own_files():
    lines = sky130.corner_lines(Corner("ss_low_rc", "ss", 1.71, 85, "low", "low"))
    names = [line.rsplit("/", 1)[-1] for line in lines if line.startswith(".include")]
    assert "parameters_fet_ss.spice" in names
    assert "parameters_res_low.spice" in names and "parameters_cap_low.spice" in names
    assert "res_low__cap_low.spice" in names and "res_low__cap_low__lin.spice" in names
    assert not any("nom" in name or "typical" in name for name in names)


def test_mismatch_switch():
    assert ".param MC_MM_SWITCH=1" in sky130.corner_lines(Corner("tt", "tt", 1.8, 27), mismatch=True)


@pytest.mark.parametrize("fields", [("nokit", 1.8, 27, "nom", "nom"), ("tt", 1.8, 27, "typical", "nom"),
                                    ("tt", 0, 27, "nom", "nom"), ("tt", 1.8, "hot", "nom", "nom")],
                         ids=["process", "res", "vdd", "temp"])
def test_bad_corner_fails(fields):
    with pytest.raises(KitError):
        Corner("bad", *fields)


def test_corners_follow_the_include():
    found = sky130.read_corners("signoff/integ1_crossings.toml", ROOT)
    assert list(found)[:5] == ["tt", "ss", "ff", "sf", "fs"]
    assert found["ff_hot_low"] == Corner("ff_hot_low", "ff", 1.71, 85, "low", "low")
    assert found["ss"] == Corner("ss", "ss", 1.71, 85, "high", "high")


@pytest.mark.parametrize("text", ['[[corner]]\nname = "tt"\nprocess = "tt"\ntemp = 27\n',
                                  '[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.8\ntemp = 27\n'
                                  '[[corner]]\nname = "tt"\nprocess = "ss"\nvdd = 1.8\ntemp = 27\n',
                                  'include = "signoff/none.toml"\n', "[[corner]\n"],
                         ids=["no_vdd", "defined_twice", "missing_include", "garbled"])
def test_bad_configuration_fails(tmp_path, text):
    (tmp_path / "config.toml").write_text(text)
    with pytest.raises(KitError):
        sky130.read_corners(tmp_path / "config.toml", tmp_path)


def test_kit_without_a_corner_file_fails(monkeypatch, tmp_path):
    (tmp_path / "sky130A" / "libs.tech" / "combined" / "continuous").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match="parameters_fet_tt.spice"):
        sky130.corner_lines(Corner("tt", "tt", 1.8, 27))
