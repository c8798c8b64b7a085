# The block-level track router on small grids

import pytest

from gaintk.layout import Box, router
from gaintk.layout.router import MET2, MET3, Grid, Router, RouteError, Terminal
from gaintk.pdk.sky130 import rule


def pad(net, name, column, row):
    """A terminal that takes one met3 node."""
    return Terminal(net, name, {(MET3, column, row): []})


def line(grid, c0, r0, c1, r1):
    """A box over the nodes from (c0, r0) to (c1, r1), 10 nm wider than the line through them."""
    return Box(grid.x(c0) - 5, grid.y(r0) - 5, grid.x(c1) + 5, grid.y(r1) + 5)


def nodes(route):
    return {node for path in route.paths for node in path}


def halo(node):
    """Nodes that another net must keep clear of around one node of a route."""
    layer, column, row = node
    if layer == MET2:
        return {(MET2, column, row + dr) for dr in (-1, 0, 1)}
    return {(MET3, column + dc, row + dr) for dc in (-1, 0, 1) for dr in (-1, 0, 1)}


# A wants to run straight along row 10; B needs to cross it from the bottom to the top
NETS = {
    "A": [pad("A", "a west", 2, 10), pad("A", "a east", 27, 10)],
    "B": [pad("B", "b south", 14, 2), pad("B", "b north", 15, 18), pad("B", "b mid", 22, 4)],
}


@pytest.mark.parametrize("order", [("A", "B"), ("B", "A")])
def test_two_nets_never_share_a_track(order):
    routes = Router(Grid(0, 0, 30, 21))
    for net in order:
        routes.route(net, NETS[net])
    a, b = nodes(routes.routes["A"]), nodes(routes.routes["B"])
    assert len(a) > 25 and len(b) > 16      # each net reached all its terminals
    assert not a & b
    assert not {n for node in a for n in halo(node)} & b
    assert not {n for node in b for n in halo(node)} & a


@pytest.mark.parametrize("order", [("A", "B"), ("B", "A")])
def test_routes_are_drawn_apart(order):
    routes = Router(Grid(0, 0, 30, 21))
    for net in order:
        routes.route(net, NETS[net])
    for layer in ("met2", "met3"):
        a = [box for name, box in routes.shapes("A") if name == layer]
        b = [box for name, box in routes.shapes("B") if name == layer]
        for one in a:
            for other in b:
                gap_x = max(other.x0 - one.x1, one.x0 - other.x1)
                gap_y = max(other.y0 - one.y1, one.y0 - other.y1)
                assert max(gap_x, gap_y) >= router.SPACE[router.LAYERS.index(layer)], (one, other)


def test_net_that_cannot_be_routed_is_named():
    grid = Grid(0, 0, 20, 20)
    # a blocked wall on both layers around (10, 10)
    for layer in (MET2, MET3):
        grid.block(layer, line(grid, 7, 7, 13, 7))
        grid.block(layer, line(grid, 7, 13, 13, 13))
        grid.block(layer, line(grid, 7, 7, 7, 13))
        grid.block(layer, line(grid, 13, 7, 13, 13))
    with pytest.raises(RouteError, match=r"net VREFP: no route to inside from outside"):
        Router(grid).route("VREFP", [pad("VREFP", "outside", 2, 2), pad("VREFP", "inside", 10, 10)])


def test_net_with_one_terminal_is_named():
    with pytest.raises(RouteError, match="net EN: 1 terminal"):
        Router(Grid(0, 0, 10, 10)).route("EN", [pad("EN", "alone", 2, 2)])


def test_strap_that_cannot_be_reached_is_named():
    grid = Grid(0, 0, 20, 20)
    grid.block(MET3, line(grid, 0, 10, 19, 10))
    grid.block(MET2, line(grid, 0, 10, 19, 10))
    strap = [(MET3, c, 15) for c in range(20)]
    with pytest.raises(RouteError, match="net VSS: no route from XTAIL.S to its strap"):
        Router(grid).connect("VSS", pad("VSS", "XTAIL.S", 5, 3), strap)


def test_symmetric_net_and_its_mirror_have_equal_lengths():
    # 31 columns mirror about column 15; SUMP's terminals on the left, SUMN's mirrored on the right
    columns = 31
    grid = Grid(0, 0, columns, 21)
    sump = [pad("SUMP", "p pin", 1, 15), pad("SUMP", "p switch", 9, 4), pad("SUMP", "p pair", 12, 9)]
    sumn = [pad("SUMN", f"n{t.name[1:]}", columns - 1 - c, r) for t in sump for (_, c, r) in t.stubs]
    # mirrored obstacles on both sides, so that the P route bends and the N route can follow it
    grid.block(MET3, line(grid, 4, 11, 8, 11))
    grid.block(MET3, line(grid, columns - 9, 11, columns - 5, 11))
    routes = Router(grid)
    routes.route("SUMP", sump)
    mirrored = routes.route_mirrored("SUMN", sumn, "SUMP", columns - 1)
    assert mirrored.mirrored
    assert mirrored.length() == routes.routes["SUMP"].length() > 0
    flipped = {(layer, columns - 1 - c, r) for (layer, c, r) in nodes(routes.routes["SUMP"])}
    assert nodes(mirrored) == flipped


def test_mirror_that_is_blocked_is_routed_on_its_own():
    columns = 31
    grid = Grid(0, 0, columns, 21)
    sump = [pad("SUMP", "p pin", 1, 10), pad("SUMP", "p pair", 12, 10)]
    sumn = [pad("SUMN", "n pin", columns - 2, 10), pad("SUMN", "n pair", columns - 13, 10)]
    # a block on the N side's straight row only
    grid.block(MET3, line(grid, columns - 8, 10, columns - 7, 10))
    routes = Router(grid)
    routes.route("SUMP", sump)
    own = routes.route_mirrored("SUMN", sumn, "SUMP", columns - 1)
    assert not own.mirrored
    assert own.length() > routes.routes["SUMP"].length()


def test_route_is_the_same_on_every_run():
    def run():
        routes = Router(Grid(0, 0, 30, 21))
        for net in ("B", "A"):
            routes.route(net, NETS[net])
        return [r.paths for r in routes.routes.values()]

    assert run() == run()


@pytest.mark.xfail(strict=True, raises=AssertionError, reason="miss:router_wide_metal_spacing")
def test_capacitor_array_keeps_met3_at_the_wide_spacing():
    # A capacitor array's met3 plates are wider than 3 um, so the kit keeps other met3 at least
    # m3.3cd (0.4 um) from them, not m3.2 (0.3 um). A met3 wire on row 10 is 330 nm wide; with
    # the array's top edge placed so that the wire's edge lies halfway between the two
    # spacings from it, the node must be kept.
    grid = Grid(0, 0, 30, 21)
    top = grid.y(10) - 165 - (rule("m3.2") + rule("m3.3cd")) // 2
    grid.block(MET3, Box(grid.x(5), top - 6500, grid.x(20), top))
    assert grid.owner[grid.index((MET3, 12, 10))] != router.FREE
