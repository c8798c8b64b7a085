# Kit tables

import os

import pytest

from conftest import gaintk
from gaintk.pdk import sky130


def test_layers_against_the_kit_numbers():
    table = sky130.layers()
    assert table["diff"] == (65, 20) and table["tap"] == (65, 44) and table["poly"] == (66, 20)
    assert table["licon"] == (66, 44) and table["li"] == (67, 20) and table["mcon"] == (67, 44)
    assert table["met1"] == (68, 20) and table["via"] == (68, 44) and table["met2"] == (69, 20)
    assert table["nwell"] == (64, 20) and table["nsdm"] == (93, 44) and table["psdm"] == (94, 20)
    assert table["lvtn"] == (125, 44) and table["npc"] == (95, 20)
    assert table["via2"] == (69, 44) and table["met3"] == (70, 20) and table["via3"] == (70, 44)
    assert table["met4"] == (71, 20) and table["capm"] == (89, 44)
    assert table["met3.label"] == (70, 5) and table["met3.pin"] == (70, 16)
    assert table["met4.label"] == (71, 5) and table["met4.pin"] == (71, 16)


def test_mim_model_and_generator_limits():
    assert sky130.mim_model() == (2e-15, 0.15)
    assert sky130.mim_limits("cap_mim_m3_1") == (2.0, 30.0)
    assert sky130.mim_fF(15.66) == pytest.approx(2 * 15.81 ** 2)


def test_bins_of_each_device():
    assert sky130.bin_range("nfet_01v8")[:3] == (0.15, 20.2, 0.42)
    assert sky130.bin_range("pfet_01v8_lvt")[0] == 0.35
    assert sky130.in_bins("nfet_01v8", 4, 0.5)
    assert not sky130.in_bins("nfet_01v8", 0.415, 0.5)


def test_missing_kit_is_named(tmp_path):
    environment = {k: v for k, v in os.environ.items() if k != "PDK_ROOT"}
    result = gaintk("prim", "pair", "-o", str(tmp_path / "out"), env=environment)
    assert result.returncode != 0 and "PDK_ROOT" in result.stderr
    environment["PDK_ROOT"] = str(tmp_path / "nokit")
    result = gaintk("prim", "pair", "-o", str(tmp_path / "out"), env=environment)
    assert result.returncode != 0 and "sky130A" in result.stderr
    assert not (tmp_path / "out").exists()


def test_rules_sit_on_the_grid():
    lengths = {name: value for name, value in sky130.RULES.items() if name not in ("li.6", "m1.6", "m2.6")}
    for name in lengths:
        assert sky130.rule(name) % sky130.GRID_NM == 0
