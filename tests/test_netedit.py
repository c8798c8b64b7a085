# Bench copies of a netlist

import pytest

from gaintk.sim.netedit import NetlistError, copy, expose, ports, split

NETLIST = """* two cells that share inner net names
.subckt booster INP INN OUT VDD VSS
XA MID INP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5
XB OUT INN MID VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5
CMC CMC OUT 10f
.ends booster

.subckt amp VDD VSS IN OUT
+ BIAS params: gain=2
XB1 GATE IN CMC VSS VDD booster
XCAS OUT GATE MID VSS sky130_fd_pr__nfet_01v8 w=2
+ l=0.5
XTAIL MID BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5
CC CMC OUT 50f $ the feedback capacitor
.ends amp
"""


def line(text, first):
    found = [row for row in text.splitlines() if row.startswith(first)]
    assert len(found) == 1, first
    return found[0]


# exposing a net

def test_expose_adds_the_net_to_the_named_cell_only():
    edited = expose(NETLIST, "amp", ["CMC"])
    print(line(edited, ".subckt amp"), flush=True)
    assert ports(edited, "amp") == ["VDD", "VSS", "IN", "OUT", "BIAS", "CMC"]
    assert ports(edited, "booster") == ["INP", "INN", "OUT", "VDD", "VSS"]
    assert line(edited, ".subckt booster") == ".subckt booster INP INN OUT VDD VSS"


def test_expose_reads_a_continued_header_and_keeps_the_parameters_last():
    edited = expose(NETLIST, "amp", ["MID", "GATE"])
    assert line(edited, ".subckt amp") == ".subckt amp VDD VSS IN OUT BIAS MID GATE params: gain=2"
    assert "+ BIAS params: gain=2" not in edited


def test_expose_leaves_every_other_line_alone():
    edited = expose(NETLIST, "amp", ["CMC"])
    before = [row for row in NETLIST.splitlines() if not row.startswith((".subckt amp", "+ BIAS"))]
    after = [row for row in edited.splitlines() if not row.startswith(".subckt amp")]
    assert before == after
    assert edited.endswith("\n")


def test_expose_matches_names_in_any_case():
    assert ports(expose(NETLIST, "AMP", ["cmc"]), "amp")[-1] == "cmc"


@pytest.mark.parametrize("cell, net, says", [
    ("amp", "NOWHERE", "amp has no net NOWHERE"),
    ("amp", "INP", "amp has no net INP"),
    ("amp", "OUT", "OUT is a port of amp already"),
    ("nocell", "CMC", "no subcircuit nocell"),
], ids=["unknown_net", "net_of_another_cell", "port", "unknown_cell"])
def test_expose_refuses(cell, net, says):
    with pytest.raises(NetlistError, match=says):
        expose(NETLIST, cell, [net])


def test_expose_refuses_a_net_named_twice():
    with pytest.raises(NetlistError, match="CMC is named twice"):
        expose(NETLIST, "amp", ["CMC", "cmc"])


def test_expose_refuses_a_cell_defined_twice():
    twice = NETLIST + ".subckt amp A B\nR1 A B 1k\n.ends amp\n"
    with pytest.raises(NetlistError, match="defines amp 2 times"):
        expose(twice, "amp", ["CMC"])


@pytest.mark.parametrize("text, says", [
    (".subckt amp A B\nR1 A B 1k\n", "amp has no .ends"),
    ("R1 A B 1k\n.ends\n", ".ends outside a subcircuit"),
    ("+ A B\n.subckt amp A B\n.ends\n", "a continuation with no line above it"),
], ids=["no_ends", "stray_ends", "stray_continuation"])
def test_garbled_netlist_fails(text, says):
    with pytest.raises(NetlistError, match=says):
        expose(text, "amp", ["A"])


def test_copy_writes_the_edited_netlist(tmp_path):
    source = tmp_path / "cells.spice"
    source.write_text(NETLIST)
    text = copy(source, tmp_path / "bench.spice", "amp", ["CMC"])
    assert (tmp_path / "bench.spice").read_text() == text
    assert source.read_text() == NETLIST


def test_copy_of_a_missing_netlist_fails(tmp_path):
    with pytest.raises(NetlistError, match="no such file"):
        copy(tmp_path / "elsewhere.spice", tmp_path / "bench.spice", "amp", ["CMC"])


# splitting a net

def test_split_renames_only_the_named_terminal():
    edited = split(NETLIST, "amp", "XB1", "INP", "GATE_BREAK")
    print(line(edited, "XB1"), flush=True)
    assert line(edited, "XB1") == "XB1 GATE_BREAK IN CMC VSS VDD booster"
    assert line(edited, "XCAS").startswith("XCAS OUT GATE MID VSS")
    assert line(NETLIST, "XA") == line(edited, "XA")


def test_split_at_a_kit_device_of_a_continued_line():
    edited = split(NETLIST, "amp", "XCAS", "g", "GATE_BREAK")
    assert line(edited, "XCAS") == "XCAS OUT GATE_BREAK MID VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5"
    assert "+ l=0.5" not in edited
    assert line(edited, "XB1") == line(NETLIST, "XB1")


def test_split_then_expose_both_sides():
    edited = expose(split(NETLIST, "amp", "XB1", "inp", "GATE_BREAK"), "amp", ["GATE", "GATE_BREAK"])
    assert ports(edited, "amp")[-2:] == ["GATE", "GATE_BREAK"]


def test_split_takes_one_terminal_where_a_net_repeats():
    text = ".subckt amp A B\nXD B A B B sky130_fd_pr__nfet_01v8 w=1 l=1\nR1 A B 1k\n.ends\n"
    assert line(split(text, "amp", "XD", "s", "NEW"), "XD") == "XD B A NEW B sky130_fd_pr__nfet_01v8 w=1 l=1"


@pytest.mark.parametrize("instance, terminal, net, says", [
    ("XNONE", "INP", "NEW", "amp has no instance XNONE"),
    ("XA", "INP", "NEW", "amp has no instance XA"),
    ("XB1", "GATE", "NEW", "booster has no terminal GATE"),
    ("XCAS", "top", "NEW", "sky130_fd_pr__nfet_01v8 has no terminal top"),
    ("CC", "top", "NEW", "CC is not a subcircuit instance"),
    ("XB1", "INP", "MID", "MID is a net of amp already"),
    ("XB1", "INP", "bias", "bias is a net of amp already"),
], ids=["unknown_instance", "instance_of_another_cell", "unknown_terminal", "unknown_kit_terminal",
        "not_an_instance", "existing_net", "existing_port"])
def test_split_refuses(instance, terminal, net, says):
    with pytest.raises(NetlistError, match=says):
        split(NETLIST, "amp", instance, terminal, net)


def test_split_refuses_an_instance_of_the_wrong_size():
    text = NETLIST.replace("XB1 GATE IN CMC VSS VDD booster", "XB1 GATE IN CMC VDD booster")
    with pytest.raises(NetlistError, match="XB1 has 4 nets and booster 5 terminals"):
        split(text, "amp", "XB1", "INP", "NEW")


def test_split_refuses_an_unknown_kit_device():
    text = ".subckt amp A B\nXR A B sky130_fd_pr__res_generic_po w=1 l=1\n.ends\n"
    with pytest.raises(NetlistError, match="terminals of sky130_fd_pr__res_generic_po are not known"):
        split(text, "amp", "XR", "1", "NEW")
