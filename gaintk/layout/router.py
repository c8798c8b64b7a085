# Block-level track router

"""A deterministic Manhattan router on a track grid: met2 runs vertically, met3 horizontally,
and a via2 joins them where a route turns. A step across a layer's direction costs four steps
along it, so that a route takes one only to leave a primitive's track or to pass a crowded spot.

Columns are PITCH_X apart and rows PITCH_Y apart, the pitch of the primitives' met2 tracks, so
that a route can land on a primitive's track with one via2. A met3 wire takes a row and keeps
the rows and columns beside it free of other nets; a met2 wire takes a column and keeps the rows
beside it free, so that every wire and pad of one net keeps the kit's spacing from another's.
Nets are routed one after the other in a fixed order, each as a tree grown terminal by terminal
with A*, and a net with a mirror is drawn as the mirror image of its partner where the grid
allows.
"""

import heapq
from array import array
from dataclasses import dataclass, field

from gaintk.layout.shapes import Box
from gaintk.pdk.sky130 import rule

PITCH_X = 600
PITCH_Y = 500
MET2, MET3 = 0, 1
LAYERS = ("met2", "met3")

VIA = rule("via2.1a")
M2_HALF = 150                                        # met2 wire, 0.3 um
M2_END = VIA // 2 + rule("via2.5")                   # met2 past a via2 along the wire
M3_HALF = VIA // 2 + rule("m3.4")                    # met3 wire and pad, 0.33 um
M3_AREA_HALF = 375                                   # a lone met3 pad is drawn 0.75 um long for m3.6
SPACE = {MET2: rule("m2.2"), MET3: rule("m3.2")}
VIA_COST = 4 * PITCH_X
WRONG_WAY = 4            # a step across a layer's direction costs this many steps along it
FREE, BLOCKED = 0, -1


class RouteError(RuntimeError):
    """A net that the router cannot finish, named in the message."""


@dataclass
class Terminal:
    """One place where a net must be reached: grid nodes that may take the route, each with its stub."""

    net: str
    name: str
    stubs: dict            # (layer, column, row) -> [(layer name, Box)] drawn when that node is used
    owned: list = field(default_factory=list)    # (layer name, Box) of the net, drawn, that other nets keep clear of
    keep: list = field(default_factory=list)     # (layer name, Box) kept clear of other nets, not drawn


@dataclass
class Route:
    net: str
    paths: list = field(default_factory=list)    # lists of (layer, column, row)
    stubs: list = field(default_factory=list)    # (layer name, Box)
    mirrored: bool = False

    def length(self):
        """Drawn wire length in nm along the paths, vias not counted."""
        total = 0
        for path in self.paths:
            for a, b in zip(path, path[1:]):
                if a[0] == b[0]:
                    total += abs(a[1] - b[1]) * PITCH_X + abs(a[2] - b[2]) * PITCH_Y
        return total


class Grid:
    """Two routing layers over an area, with obstacles and the nets that own each node."""

    def __init__(self, x0, y0, columns, rows):
        if x0 % 5 or y0 % 5:
            raise ValueError("the grid's origin must lie on the 5 nm grid")
        self.x0, self.y0, self.columns, self.rows = x0, y0, columns, rows
        self.size = columns * rows
        self.owner = array("i", [FREE]) * (2 * self.size)
        self.band = bytearray(self.size)       # met3 nodes over a primitive's tracks
        self.nets = [None]          # net index -> name; index 0 is free

    def copy(self):
        """A grid with the same obstacles and owners, to route on without changing this one."""
        other = Grid(self.x0, self.y0, self.columns, self.rows)
        other.owner[:] = self.owner
        other.band[:] = self.band
        other.nets = list(self.nets)
        return other

    def x(self, column):
        return self.x0 + column * PITCH_X

    def y(self, row):
        return self.y0 + row * PITCH_Y

    def column_of(self, x):
        return (x - self.x0) // PITCH_X

    def row_of(self, y):
        return (y - self.y0) // PITCH_Y

    def index(self, node):
        layer, column, row = node
        return layer * self.size + row * self.columns + column

    def inside(self, column, row):
        return 0 <= column < self.columns and 0 <= row < self.rows

    def net_id(self, net):
        if net not in self.nets:
            self.nets.append(net)
        return self.nets.index(net)

    def wire_box(self, layer, column, row):
        """The metal that a wire or pad draws at one node."""
        x, y = self.x(column), self.y(row)
        if layer == MET2:
            return Box(x - M2_HALF, y - M2_END, x + M2_HALF, y + M2_END)
        return Box(x - M3_HALF, y - M3_HALF, x + M3_HALF, y + M3_HALF)

    def nodes_near(self, layer, box):
        """Nodes whose wire on layer would come closer to box than the layer's spacing."""
        reach = SPACE[layer] + (M2_HALF if layer == MET2 else M3_HALF)
        reach_y = SPACE[layer] + (M2_END if layer == MET2 else M3_HALF)
        c0 = max(0, -(-(box.x0 - reach - self.x0) // PITCH_X))
        c1 = min(self.columns - 1, (box.x1 + reach - self.x0) // PITCH_X)
        r0 = max(0, -(-(box.y0 - reach_y - self.y0) // PITCH_Y))
        r1 = min(self.rows - 1, (box.y1 + reach_y - self.y0) // PITCH_Y)
        for row in range(r0, r1 + 1):
            y = self.y(row)
            if not box.y0 - reach_y < y < box.y1 + reach_y:
                continue
            for column in range(c0, c1 + 1):
                x = self.x(column)
                if box.x0 - reach < x < box.x1 + reach:
                    yield (layer, column, row)

    def nodes_on(self, box):
        """met3 nodes whose pad overlaps box; the nodes around them keep clear as around any wire."""
        c0 = max(0, -(-(box.x0 - M3_HALF - self.x0) // PITCH_X))
        c1 = min(self.columns - 1, (box.x1 + M3_HALF - self.x0) // PITCH_X)
        r0 = max(0, -(-(box.y0 - M3_HALF - self.y0) // PITCH_Y))
        r1 = min(self.rows - 1, (box.y1 + M3_HALF - self.y0) // PITCH_Y)
        for row in range(r0, r1 + 1):
            if box.y0 - M3_HALF < self.y(row) < box.y1 + M3_HALF:
                for column in range(c0, c1 + 1):
                    if box.x0 - M3_HALF < self.x(column) < box.x1 + M3_HALF:
                        yield (MET3, column, row)

    def block(self, layer, box, net=None):
        """Keep nodes near box for net alone, or for no net at all; a block of no net overrides.

        A net's own met3 marks only the nodes on it, because the rows and columns beside a met3
        node are kept clear of other nets anyway; its met2 marks the spacing around it as well,
        because met2 keeps only the rows beside a node clear.
        """
        mark = BLOCKED if net is None else self.net_id(net)
        nodes = self.nodes_on(box) if (net is not None and layer == MET3) else self.nodes_near(layer, box)
        for node in nodes:
            i = self.index(node)
            if mark == BLOCKED or self.owner[i] == FREE:
                self.owner[i] = mark
            elif self.owner[i] != mark:
                self.owner[i] = BLOCKED

    def mark_band(self, box):
        """Rows and columns over a primitive's tracks, where met3 may only cross them."""
        for column in range(max(0, -(-(box.x0 - self.x0) // PITCH_X)), min(self.columns, (box.x1 - self.x0) // PITCH_X + 1)):
            for row in range(max(0, -(-(box.y0 - self.y0) // PITCH_Y)), min(self.rows, (box.y1 - self.y0) // PITCH_Y + 1)):
                self.band[row * self.columns + column] = 1

    def free_for(self, net_id, node):
        """Whether net_id may draw at node without coming too close to another net."""
        layer, column, row = node
        if not self.inside(column, row):
            return False
        owner, base, cols = self.owner, layer * self.size, self.columns
        own = owner[base + row * cols + column]
        if own != FREE and own != net_id:
            return False
        if layer == MET2:
            for r in (row - 1, row + 1):
                if 0 <= r < self.rows:
                    other = owner[base + r * cols + column]
                    if other > 0 and other != net_id:
                        return False
            return True
        for r in (row - 1, row, row + 1):
            if not 0 <= r < self.rows:
                continue
            for c in (column - 1, column, column + 1):
                if 0 <= c < cols:
                    other = owner[base + r * cols + c]
                    if other > 0 and other != net_id:
                        return False
        return True

    def take(self, net_id, node):
        i = self.index(node)
        if self.owner[i] not in (FREE, net_id):
            raise RouteError(f"node {node} is taken by {self.nets[self.owner[i]] if self.owner[i] > 0 else 'an obstacle'}")
        self.owner[i] = net_id


def neighbours(grid, node):
    """Steps along each layer's own direction, steps the wrong way at a higher cost, and the via.

    Over a primitive's tracks met3 runs only across them, at the cost of a step along, so that
    every track can be left towards its channel and no route runs along a track's row there.
    """
    layer, column, row = node
    if layer == MET2:
        yield (MET2, column, row - 1), PITCH_Y
        yield (MET2, column, row + 1), PITCH_Y
        yield (MET2, column - 1, row), WRONG_WAY * PITCH_X
        yield (MET2, column + 1, row), WRONG_WAY * PITCH_X
    else:
        band = grid.band
        here = band[row * grid.columns + column] if grid.inside(column, row) else 0
        for c in (column - 1, column + 1):
            if not here and not (grid.inside(c, row) and band[row * grid.columns + c]):
                yield (MET3, c, row), PITCH_X
        step = PITCH_Y if here else WRONG_WAY * PITCH_Y
        for r in (row - 1, row + 1):
            yield (MET3, column, r), PITCH_Y if (grid.inside(column, r) and band[r * grid.columns + column]) else step
    yield (1 - layer, column, row), VIA_COST


# a step onto a preferred node costs this share of a plain step, so that a net hugs the route
# it is asked to follow wherever the grid leaves room; one onto an avoided node costs this many
# plain steps, so that a net passes beside another only where no other way is left
PREFERRED_COST = 0.25
AVOIDED_COST = 5


def search(grid, net_id, sources, targets, limit, prefer=None, avoid=None):
    """A* from any source node to any target node over nodes free for the net; the path or None.

    Steps onto nodes in prefer cost PREFERRED_COST of their length, and onto nodes in avoid
    AVOIDED_COST times it. The estimate is not scaled with them, so such a route is found
    quickly but is not always the cheapest one.
    """
    target_set = set(targets)
    c0 = min(t[1] for t in targets)
    c1 = max(t[1] for t in targets)
    r0 = min(t[2] for t in targets)
    r1 = max(t[2] for t in targets)

    def estimate(node):
        _, c, r = node
        dc = c0 - c if c < c0 else (c - c1 if c > c1 else 0)
        dr = r0 - r if r < r0 else (r - r1 if r > r1 else 0)
        return dc * PITCH_X + dr * PITCH_Y

    best, came, queue, count = {}, {}, [], 0
    for node in sorted(sources):
        if grid.free_for(net_id, node):
            best[node] = 0
            came[node] = None
            heapq.heappush(queue, (estimate(node), 0, count, node))
            count += 1
    expanded = 0
    while queue:
        _, cost, _, node = heapq.heappop(queue)
        if cost > best.get(node, cost):
            continue
        if node in target_set:
            path = [node]
            while came[path[-1]] is not None:
                path.append(came[path[-1]])
            return path[::-1]
        expanded += 1
        if expanded > limit:
            return None
        for nxt, step in neighbours(grid, node):
            if prefer and nxt in prefer:
                step *= PREFERRED_COST
            elif avoid and nxt in avoid:
                step *= AVOIDED_COST
            new = cost + step
            if new < best.get(nxt, new + 1) and grid.free_for(net_id, nxt):
                best[nxt] = new
                came[nxt] = node
                heapq.heappush(queue, (new + estimate(nxt), new, count, nxt))
                count += 1
    return None


def terminal_span(grid, terminal):
    nodes = list(terminal.stubs)
    return (min(n[1] for n in nodes), max(n[1] for n in nodes), min(n[2] for n in nodes), max(n[2] for n in nodes))


def span_distance(a, b):
    dc = max(0, b[0] - a[1], a[0] - b[1])
    dr = max(0, b[2] - a[3], a[2] - b[3])
    return dc * PITCH_X + dr * PITCH_Y


def beside(paths):
    """Nodes where a wire of another net runs next to the paths: met3 two rows off, met2 a column off."""
    nodes = set()
    for path in paths:
        for layer, column, row in path:
            if layer == MET3:
                nodes |= {(MET3, column, row - 2), (MET3, column, row + 2)}
            else:
                nodes |= {(MET2, column - 1, row), (MET2, column + 1, row)}
    return nodes


class Router:
    """Routes nets over a grid, in the order given, and draws what it routed."""

    def __init__(self, grid, limit=150_000):
        self.grid = grid
        self.limit = limit
        self.routes = {}

    def reserve(self, terminals):
        """Keep every terminal's own metal for its net before any net is routed."""
        for terminal in terminals:
            for layer_name, box in terminal.owned + terminal.keep:
                if layer_name in LAYERS:
                    self.grid.block(LAYERS.index(layer_name), box, terminal.net)

    def route(self, net, terminals, prefer=None, avoid=None):
        """Join the terminals of one net, preferring the nodes in prefer and avoiding those in avoid.

        RouteError names the net when it cannot be done.
        """
        grid = self.grid
        net_id = grid.net_id(net)
        if len(terminals) < 2:
            raise RouteError(f"net {net}: {len(terminals)} terminal, nothing to join")
        route = Route(net)
        spans = [terminal_span(grid, t) for t in terminals]
        connected, tree = [0], set()
        tree_sources = set(terminals[0].stubs)
        remaining = list(range(1, len(terminals)))
        used = set()
        while remaining:
            # the nearest terminal to what is joined already, the first in the list on a tie
            nearest = min(remaining, key=lambda k: (min(span_distance(spans[k], spans[j]) for j in connected), k))
            target = terminals[nearest]
            path = search(grid, net_id, tree_sources | tree, list(target.stubs), self.limit, prefer, avoid)
            if path is None:
                raise RouteError(f"net {net}: no route to {target.name} from "
                                 f"{', '.join(terminals[j].name for j in connected)}")
            for node in path:
                grid.take(net_id, node)
                tree.add(node)
            for node in (path[0], path[-1]):
                for terminal in terminals:
                    if node in terminal.stubs and node not in used:
                        used.add(node)
                        route.stubs.extend(terminal.stubs[node])
            route.paths.append(path)
            connected.append(nearest)
            remaining.remove(nearest)
            tree_sources |= set(target.stubs)
        self.routes[net] = route
        return route

    def connect(self, net, terminal, targets):
        """Join one terminal to nodes that its net holds already, such as a supply strap; the path.

        RouteError names the net and the terminal when no path is found.
        """
        grid = self.grid
        net_id = grid.net_id(net)
        route = self.routes.setdefault(net, Route(net))
        path = search(grid, net_id, set(terminal.stubs), targets, self.limit)
        if path is None:
            raise RouteError(f"net {net}: no route from {terminal.name} to its strap")
        for node in path:
            grid.take(net_id, node)
        route.stubs.extend(terminal.stubs[path[0]])
        route.paths.append(path)
        return path

    def route_mirrored(self, net, terminals, partner, axis_column_sum):
        """Draw net as the mirror image of partner's route where every mirrored node is free; else route it."""
        grid = self.grid
        original = self.routes[partner]
        net_id = grid.net_id(net)

        def flip(node):
            return (node[0], axis_column_sum - node[1], node[2])

        stubs = {}
        for terminal in terminals:
            stubs.update(terminal.stubs)
        paths = [[flip(node) for node in path] for path in original.paths]
        ends = {flip(node) for path in original.paths for node in (path[0], path[-1])}
        reached = {node for node in ends if node in stubs}
        covers = all(any(node in reached for node in t.stubs) for t in terminals)
        if covers and all(grid.free_for(net_id, node) for path in paths for node in path):
            route = Route(net, mirrored=True)
            for path in paths:
                for node in path:
                    grid.take(net_id, node)
                route.paths.append(path)
            for node in sorted(reached):
                route.stubs.extend(stubs[node])
            self.routes[net] = route
            return route
        return self.route(net, terminals)

    def beside(self, net):
        """Nodes where a wire of another net runs next to net's own."""
        return beside(self.routes[net].paths)

    def shapes(self, net):
        """The metal and vias of one routed net, as (layer name, Box)."""
        grid, route = self.grid, self.routes[net]
        shapes = list(route.stubs)
        met3_nodes, via_nodes = set(), set()
        for path in route.paths:
            for a, b in zip(path, path[1:]):
                if a[0] != b[0]:
                    via_nodes.add((a[1], a[2]))
                    continue
                lo, hi = min(a, b), max(a, b)
                if a[0] == MET2 and lo[2] == hi[2]:
                    box = Box(grid.x(lo[1]) - M2_HALF, grid.y(lo[2]) - M2_HALF,
                              grid.x(hi[1]) + M2_HALF, grid.y(hi[2]) + M2_HALF)
                elif a[0] == MET2:
                    box = Box(grid.x(lo[1]) - M2_HALF, grid.y(lo[2]) - M2_END,
                              grid.x(hi[1]) + M2_HALF, grid.y(hi[2]) + M2_END)
                else:
                    box = Box(grid.x(lo[1]) - M3_HALF, grid.y(lo[2]) - M3_HALF,
                              grid.x(hi[1]) + M3_HALF, grid.y(hi[2]) + M3_HALF)
                shapes.append((LAYERS[a[0]], box))
            for node in path:
                if node[0] == MET3:
                    met3_nodes.add((node[1], node[2]))
        for column, row in sorted(via_nodes):
            x, y = grid.x(column), grid.y(row)
            shapes.append(("via2", Box(x - VIA // 2, y - VIA // 2, x + VIA // 2, y + VIA // 2)))
            shapes.append(("met2", grid.wire_box(MET2, column, row)))
            shapes.append(("met3", grid.wire_box(MET3, column, row)))
        # a met3 pad with no met3 neighbour of its own net is drawn long enough for the area rule
        for column, row in sorted(met3_nodes):
            if not any(n in met3_nodes for n in ((column - 1, row), (column + 1, row), (column, row - 1), (column, row + 1))):
                x, y = grid.x(column), grid.y(row)
                shapes.append(("met3", Box(x - M3_AREA_HALF, y - M3_HALF, x + M3_AREA_HALF, y + M3_HALF)))
        return shapes
