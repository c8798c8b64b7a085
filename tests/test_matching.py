# Bias chain mismatch

import math
import re
import tomllib

import pytest

from conftest import ROOT
from gaintk.pdk import sky130
from gaintk.sizing.matching import (MatchingError, Term, integ1_devices, integ1_terms, matching_constants,
                                    mirror_error, operating_points, read_points, sigma_vt, spread)

DESIGN = ROOT / "designs" / "integ1" / "design.toml"


@pytest.fixture(scope="module")
def constants():
    return matching_constants()


@pytest.fixture(scope="module")
def design():
    with open(DESIGN, "rb") as stream:
        return tomllib.load(stream)


def equal_points(devices, gm_id=12.0):
    """Every device at one gm/ID, carrying its fingers' share of 5 uA a finger on IBIAS and 20/3 uA on VBP1."""
    finger = {"IBIAS": 5e-6, "VBP1": 20e-6 / 3}
    return {d.path: (d.fingers * finger[d.line], gm_id * d.fingers * finger[d.line]) for d in devices}


# the kit's constants

def test_constants_from_the_kit(constants):
    assert constants == {"nfet_01v8": 3.356e-3, "nfet_01v8_lvt": 5.456e-3, "pfet_01v8": 5.856e-3}


def test_nfet_factor_is_the_kits():
    text = (sky130.pdk_root() / "libs.tech" / "combined" / "continuous" / "models_fet.spice").read_text()
    body = re.search(r"^\.subckt\s+sky130_fd_pr__nfet_01v8\s.*?^\.ends", text, re.S | re.M)[0]
    assert "+ delvto = {swx_vth*(0.008*8/l+0.992)*(0.035*7/w+0.965)*(0.001*56/(w*l)+0.999)}" in body
    assert re.search(r"swx_vth = \{[^}]*sw_mm_vth0_sky130_fd_pr__nfet_01v8\*mismatch_factor\*MC_MM_SWITCH", body)


# hand values

def test_sigma_at_one_point(constants):
    # 3.356 mV um over sqrt(0.5 um2), times the kit's factor 1.12 * 1.21 * 1.111 at W 1 um, L 0.5 um
    assert sigma_vt(constants, "nfet_01v8", 1.0, 0.5) == pytest.approx(7.146e-3, rel=1e-3)
    assert sigma_vt(constants, "nfet_01v8", 1.0, 0.5, mult=4) == pytest.approx(7.146e-3 / 2, rel=1e-3)
    assert sigma_vt(constants, "pfet_01v8", 5.0, 0.5) == pytest.approx(5.856e-3 / math.sqrt(2.5))
    assert sigma_vt(constants, "nfet_01v8_lvt", 5.0, 0.5, mult=8) == pytest.approx(5.456e-3 / math.sqrt(20))


def test_mirror_error_at_one_point():
    assert mirror_error(12.0, 3e-3, 4e-3) == pytest.approx(0.06)


def test_integ1_chain_at_equal_gm_id(design, constants):
    devices = integ1_devices(design)
    terms = {t.name: t for t in integ1_terms(devices, equal_points(devices), constants)}

    # 20 uA into XBP1 sets 58 + 58 + 4 x 10 + 3 fingers and the replica's 6 fingers of 20/3 uA
    chain = 1 + (58 + 58 + 40 + 3 + 6) / 3
    outputs = 12.0 * (20e-6 + 4 * 40e-6)
    assert terms["XTAIL.XR"].sensitivity == pytest.approx(12.0 * 20e-6 * chain + outputs)
    assert terms["XBN1"].sensitivity == pytest.approx(-12.0 * 20e-6 * chain)
    assert terms["XBP1"].sensitivity == pytest.approx(12.0 * 20e-6 / 3 * 165)
    assert terms["XSRC.XR"].sensitivity == pytest.approx(-12.0 * 20e-6 / 3 * 58)


def test_integ1_drawn_against_simulated(design, constants):
    devices = integ1_devices(design)
    points = equal_points(devices)
    drawn, ranked = spread(integ1_terms(devices, points, constants, drawn=True))
    simulated, _ = spread(integ1_terms(devices, points, constants, drawn=False))
    assert [t.name for t in ranked[:3]] == ["XTAIL.XR", "XBN1", "XBP1"]
    assert 1.3 < simulated / drawn < 2.0


# the largest term

def test_largest_term_in_both_orders():
    small, large = Term("small", 1e-3, 2e-3), Term("large", -2e-3, 3e-3)
    for order in ([small, large], [large, small]):
        total, ranked = spread(order)
        assert total == pytest.approx(math.hypot(2e-6, 6e-6))
        assert [t.name for t in ranked] == ["large", "small"]


# refused inputs

def test_missing_constant_fails(tmp_path):
    path = tmp_path / "models_global.spice"
    path.write_text("+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 3.356e-03\n+ sw_mm_vth0_sky130_fd_pr__pfet_01v8 = 5.856e-03\n")
    with pytest.raises(MatchingError, match="nfet_01v8_lvt"):
        matching_constants(path)
    with pytest.raises(MatchingError, match="missing"):
        matching_constants(tmp_path / "nokit.spice")


def test_garbled_constant_fails(tmp_path):
    path = tmp_path / "models_global.spice"
    path.write_text("+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 3.3x6e-03\n+ sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt = 5e-3\n"
                    "+ sw_mm_vth0_sky130_fd_pr__pfet_01v8 = 5e-3\n")
    with pytest.raises(MatchingError, match="3.3x6e-03"):
        matching_constants(path)


def test_bad_terms_fail(constants):
    with pytest.raises(MatchingError):
        spread([])
    with pytest.raises(MatchingError, match="negative"):
        spread([Term("a", 1e-3, -1e-3)])
    with pytest.raises(MatchingError, match="finite"):
        spread([Term("a", math.nan, 1e-3)])
    with pytest.raises(MatchingError, match="twice"):
        spread([Term("a", 1e-3, 1e-3), Term("a", 1e-3, 1e-3)])
    with pytest.raises(MatchingError, match="positive"):
        sigma_vt(constants, "nfet_01v8", 0.0, 0.5)
    with pytest.raises(MatchingError, match="nokit_nfet"):
        sigma_vt(constants, "nokit_nfet", 1.0, 0.5)
    with pytest.raises(MatchingError):
        mirror_error(math.nan, 1e-3, 1e-3)


def test_incomplete_design_and_points_fail(design, constants):
    broken = {key: value for key, value in design.items() if key != "boost_n"}
    with pytest.raises(MatchingError, match="boost_n"):
        integ1_devices(broken)
    devices = integ1_devices(design)
    points = equal_points(devices)
    del points["XBP1"]
    with pytest.raises(MatchingError, match="XBP1"):
        integ1_terms(devices, points, constants)


def test_garbled_log_fails(design):
    devices = integ1_devices(design)
    with pytest.raises(MatchingError, match="XBN1"):
        read_points("idd -1.25e-3\nXTAIL.XR 1e-05 1.2e-4\nXBN1 1.97e-05 nan?\n", devices)
    with pytest.raises(MatchingError, match="printed nothing"):
        read_points("idd -1.25e-3\nXTAIL.XR 1e-05 1.2e-4\n", devices)


# the schematic's operating point

def test_operating_point_of_the_schematic(tmp_path, schematic, design, constants):
    devices = integ1_devices(design)
    print("running the operating point of the rendered schematic", flush=True)
    points, idd = operating_points(schematic, devices, tmp_path)
    assert 1.1e-3 < idd < 1.4e-3
    for path in ("XTAIL.XR", "XBN1", "XBP1", "XSRC.XR"):
        current, gm = points[path]
        assert 10 < gm / current < 14, path
    total, ranked = spread(integ1_terms(devices, points, constants, drawn=False))
    assert ranked[0].name == "XTAIL.XR" and 0.1e-3 < total < 0.2e-3
