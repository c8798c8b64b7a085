# Coupling limits of an extracted integ1

import re

import pytest

from conftest import ROOT, gaintk
from gaintk.blocks import integ1
from gaintk.sim.couplings import CouplingError, limits, parse_couplings, read_couplings, weight_errors

CASES = ROOT / "tests" / "cases" / "couplings"
INSIDE = ("cmc ctap ctan ctbp ctbn ftap ftan ftbp ftbn ftrap ftran ftrbp ftrbn").split()
UNIT_FF = integ1.load()["caps"]["unit_pf"] * 1e3
CS_FF, CF_FF = UNIT_FF, 4 * UNIT_FF


def netlist(*couplings, drop=(), extra=()):
    """A flat integ1 with one wiring capacitor per (net, net, fF) and every port and CMFB plate."""
    nets = [net for net in integ1.PINS if net not in drop]
    lines = ["* integ1, coupling case", f".subckt integ1 {' '.join(nets)}", "Cw0 VDD VSS 10f"]
    lines += [f"XC{i} {net} VSS sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85"
              for i, net in enumerate(INSIDE) if net.upper() not in drop]
    lines += [f"Cw{i} {a} {b} {value * 1e-15:.6e}" for i, (a, b, value) in enumerate(couplings, 1)]
    return "\n".join([*lines, *extra, ".ends integ1", ""])


def judged(*couplings):
    found = parse_couplings(netlist(*couplings), "case")
    return {limit.name: limit for limit in limits(found, UNIT_FF / 1e3)}


def report(path, *args):
    result = gaintk("report", "couplings", str(path), *args)
    print(result.stdout.splitlines()[-1] if result.stdout else result.stderr, flush=True)
    return result


def limit_line(text, name):
    match = re.search(rf"^{re.escape(name)} +(\S+) \S+ +(<=?) \S+ \S+ +(PASS|FAIL) +worst (.*)$", text, re.M)
    assert match, text
    return float(match.group(1)), match.group(3), match.group(4)


# limits at their edges

@pytest.mark.parametrize("pair", [("P1", "P1B"), ("P1D", "P1DB"), ("P2", "P2B"), ("DP", "DPB"), ("DN", "DNB")])
@pytest.mark.parametrize("side", [0, 1])
@pytest.mark.parametrize("value, ok", [(0.24, True), (0.26, False)])
def test_clock_coupling_at_its_limit(pair, side, value, ok):
    limit = judged((pair[side], "ftrbn", value))["clock onto the CMFB"]
    assert limit.figure == pytest.approx(value)
    assert limit.ok is ok
    assert limit.worst == f"{pair[0]}/{pair[1]} onto FTRBN"


def test_clock_coupling_is_net_of_its_complement():
    limit = judged(("P1", "cmc", 0.9), ("P1B", "cmc", 0.7))["clock onto the CMFB"]
    assert limit.figure == pytest.approx(0.2)
    assert limit.ok


@pytest.mark.parametrize("top", ["TOPP", "TOPN"])
@pytest.mark.parametrize("net", ["DP", "DN", "DPB", "DNB"])
@pytest.mark.parametrize("value, ok", [(0.24, True), (0.26, False)])
def test_dp_dn_difference_at_its_limit(top, net, value, ok):
    limit = judged((net, top, value))["DP/DN onto the top plates"]
    assert limit.figure == pytest.approx(value)
    assert limit.ok is ok
    pair = "DP/DN" if net in ("DP", "DN") else "DPB/DNB"
    assert limit.worst == f"{pair} onto {top}"


@pytest.mark.parametrize("source, target, capacitor_ff", [
    ("BOTP", "TOPP", CS_FF), ("INN", "SUMP", CS_FF), ("OUTN", "TOPP", CF_FF),
    ("BOTN", "TOPN", CS_FF), ("INP", "SUMN", CS_FF), ("OUTN", "SUMN", CF_FF),
])
@pytest.mark.parametrize("step, ok", [(-0.01, True), (0.01, False)])
def test_weight_error_at_its_limit(source, target, capacitor_ff, step, ok):
    edge_ff = 0.1e-2 * capacitor_ff
    limit = judged((source, target, edge_ff + step))["weight error of g1"]
    assert limit.figure == pytest.approx(100 * (edge_ff + step) / capacitor_ff)
    assert limit.ok is ok
    half = "P" if target.endswith("P") else "N"
    assert limit.worst == f"half {half}, most from {source} onto {target}"


def test_weight_error_by_hand():
    # 0.4 fF with Cs raises g1 by 0.08 % and 1.0 fF with Cf lowers it by 0.05 % at 0.5 pF a unit
    limit = judged(("BOTP", "TOPP", 0.4), ("OUTP", "SUMP", 1.0))["weight error of g1"]
    expected = 100 * (0.4 / CS_FF - 1.0 / CF_FF)
    print(f"weight error {limit.figure:.4f} %, {expected:.4f} % by hand", flush=True)
    assert limit.figure == pytest.approx(expected)
    assert limit.ok
    assert limit.worst == "half P, most from BOTP onto TOPP"


def test_weight_errors_of_one_sense_add():
    # the other half's output onto SUMP takes from Cf, so both couplings raise g1
    limit = judged(("BOTP", "TOPP", 0.4), ("OUTN", "SUMP", 1.0))["weight error of g1"]
    assert limit.figure == pytest.approx(100 * (0.4 / CS_FF + 1.0 / CF_FF))
    assert not limit.ok


def test_other_half_counts_against_its_own():
    # BOTN swings against BOTP, so equal couplings of the two onto TOPP cancel
    found = parse_couplings(netlist(("BOTP", "TOPP", 0.6), ("BOTN", "TOPP", 0.6)), "case")
    weight = next(w for w in weight_errors(found, UNIT_FF / 1e3) if w.half == "P")
    assert weight.percent == pytest.approx(0.0, abs=1e-12)
    assert weight.magnitude == pytest.approx(100 * 1.2 / CS_FF)


# the larger of two, in either order

@pytest.mark.parametrize("first, second, worst", [
    (("P1", "ctap", 0.4), ("P2", "ctap", 0.3), "P1/P1B onto CTAP"),
    (("P1", "ctap", 0.3), ("P2", "ctap", 0.4), "P2/P2B onto CTAP"),
    (("P1D", "ctbn", 0.4), ("P1D", "ftap", 0.3), "P1D/P1DB onto CTBN"),
    (("P1D", "ctbn", 0.3), ("P1D", "ftap", 0.4), "P1D/P1DB onto FTAP"),
])
def test_clock_reports_the_larger(first, second, worst):
    limit = judged(first, second)["clock onto the CMFB"]
    assert limit.figure == pytest.approx(0.4)
    assert limit.worst == worst


@pytest.mark.parametrize("p_ff, n_ff, half", [(0.3, 0.2, "P"), (0.2, 0.3, "N")])
def test_weight_reports_the_larger_half(p_ff, n_ff, half):
    limit = judged(("BOTP", "TOPP", p_ff), ("BOTN", "TOPN", n_ff))["weight error of g1"]
    assert limit.figure == pytest.approx(100 * 0.3 / CS_FF)
    assert limit.worst.startswith(f"half {half},")


@pytest.mark.parametrize("dp_ff, dn_ff", [(0.5, 0.1), (0.1, 0.5)])
def test_dp_dn_reports_the_larger_either_way(dp_ff, dn_ff):
    limit = judged(("DP", "TOPN", dp_ff), ("DN", "TOPN", dn_ff))["DP/DN onto the top plates"]
    assert limit.figure == pytest.approx(0.4)
    assert not limit.ok
    assert limit.worst == "DP/DN onto TOPN"


# the command line

def test_clean_netlist_passes(tmp_path):
    path = tmp_path / "clean.spice"
    path.write_text(netlist(("P1", "cmc", 0.1), ("BOTP", "TOPP", 0.2), ("DP", "TOPP", 0.1),
                            extra=["C3 TOPP VSS 0.9f", "C7 a_1_2# VSUBS 1.06f $ **FLOATING"]))
    result = report(path)
    assert result.returncode == 0, result.stdout
    assert "couplings: all 3 limits hold" in result.stdout
    assert re.search(r"^TOPP +total +1\.2000$", result.stdout, re.M), result.stdout


def test_hand_calculation_fails_on_the_command_line(tmp_path):
    path = tmp_path / "hand.spice"
    path.write_text(netlist(("BOTP", "TOPP", 0.4), ("OUTN", "SUMP", 1.0)))
    result = report(path)
    assert result.returncode == 1
    figure, state, worst = limit_line(result.stdout, "weight error of g1")
    assert (figure, state, worst) == (pytest.approx(0.13), "FAIL", "half P, most from BOTP onto TOPP")


@pytest.mark.parametrize("drop", ["CMC", "FTRBN", "INN", "TOPN", "DNB"])
def test_missing_net_cannot_report(tmp_path, drop):
    path = tmp_path / "lacks.spice"
    path.write_text(netlist(("P1", "VDD", 0.1), drop=(drop,)))
    result = report(path)
    assert result.returncode == 2
    assert f"no net {drop}" in result.stdout


def test_missing_breakdown_net_cannot_report(tmp_path):
    path = tmp_path / "clean.spice"
    path.write_text(netlist(("P1", "cmc", 0.1)))
    result = report(path, "--nets", "OUTP,VBN9")
    assert result.returncode == 2
    assert "no net VBN9" in result.stdout


@pytest.mark.parametrize("line, message", [
    ("Cw9 TOPP 0.4f", "a capacitor needs two nets and a value"),
    ("Cw9 TOPP BOTP 0.4f m=2", "a capacitor needs two nets and a value"),
    ("Cw9 TOPP BOTP fourf", "is not a capacitance"),
    ("V1 VDD VSS 1.8", "an element that the reader does not know"),
])
def test_garbled_netlist_cannot_report(tmp_path, line, message):
    path = tmp_path / "garbled.spice"
    path.write_text(netlist(("P1", "cmc", 0.1), extra=[line]))
    with pytest.raises(CouplingError, match=message):
        read_couplings(path)
    result = report(path)
    assert result.returncode == 2
    assert message in result.stdout


def test_missing_file_cannot_report(tmp_path):
    with pytest.raises(CouplingError, match="no such netlist"):
        read_couplings(tmp_path / "absent.spice")
    assert report(tmp_path / "absent.spice").returncode == 2


def test_hold_is_information_only(tmp_path):
    path = tmp_path / "hold.spice"
    path.write_text(netlist(("HOLD", "ftrap", 3.0)))
    result = report(path)
    assert result.returncode == 0, result.stdout
    assert re.search(r"^HOLD/HOLDB +FTRAP +3\.0000 +0\.0000 +\+3\.0000$", result.stdout, re.M)


def test_base_layout_names_its_worst_couplings():
    result = report(CASES / "base_limits.spice")
    assert result.returncode == 1
    assert limit_line(result.stdout, "clock onto the CMFB") == (pytest.approx(5.4306), "FAIL", "DN/DNB onto FTBP")
    assert limit_line(result.stdout, "weight error of g1") == (
        pytest.approx(0.0267), "PASS", "half P, most from OUTP onto SUMP")
    assert limit_line(result.stdout, "DP/DN onto the top plates")[1] == "PASS"
    assert re.search(r"^DN/DNB +FTBP +5\.5070 +0\.0765 +\+5\.4306$", result.stdout, re.M)
    assert re.search(r"^N +OUTN +SUMN +1\.0797 +2000 +-0\.0540$", result.stdout, re.M)
    assert re.search(r"^N +by magnitude +0\.1405$", result.stdout, re.M)
