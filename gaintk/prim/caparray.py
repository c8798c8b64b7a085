# CapArray

import math
from dataclasses import dataclass

import klayout.db as kdb

from gaintk.layout import Box
from gaintk.layout.mim import PAD_NM, draw_unit
from gaintk.pdk import sky130
from gaintk.pdk.sky130 import rule
from gaintk.prim.base import ParameterError, Primitive, check_name, is_integer

TRACK_NM = 400          # tracks, shields and buses
SPACE_NM = 300          # between tracks and shields
MARGIN_NM = 300         # SH met3 beyond the outer shields of a channel
ROW_MESH_NM = 600       # SH met3 between rows of units
WIDE_SPACE_NM = rule("m3.3cd")  # met3 beside the wide SH mesh and plane
ISLAND_NM = 500         # met3 under a via3 on a via2, large enough for m3.6
BUS_SPACE_NM = 500      # between the top-plate buses, so that plane holes at neighbouring buses stay apart
PIN_NM = 2000           # bus run-out beyond the array, where the pins sit
END_NM = 1000           # SH plane and shields beyond the last bus
# "all" shields every track and bus; "top" shields the top plates' tracks and buses only, for a
# block whose bottom plates are all driven nodes, where shields would only load them
SHIELDS = ("all", "top")


def parse_groups(groups):
    """Unit counts per capacitor, from a tuple or from text such as "1,4"."""
    if isinstance(groups, str):
        try:
            values = tuple(int(word) for word in groups.split(","))
        except ValueError:
            raise ParameterError("groups", f"must be unit counts separated by commas, not {groups!r}") from None
    elif isinstance(groups, (list, tuple)):
        values = tuple(groups)
    else:
        raise ParameterError("groups", f"must be unit counts such as 1,4, not {groups!r}")
    if not values or not all(is_integer(v) and v >= 1 for v in values):
        raise ParameterError("groups", f"must be one or more unit counts of at least 1, not {groups!r}")
    return values


def unit_side(dev, unit_pf):
    """Side in nm of the square unit nearest to unit_pf, on 10 nm so that the unit stays centred."""
    if not isinstance(unit_pf, (int, float)) or isinstance(unit_pf, bool) or not unit_pf > 0:
        raise ParameterError("unit_pf", f"must be a capacitance in pF above 0, not {unit_pf!r}")
    smallest, largest = sky130.mim_limits(dev)
    exact = sky130.mim_side(unit_pf)
    if not smallest - 1e-9 <= exact <= largest + 1e-9:
        low, high = sky130.mim_fF(smallest) / 1000, sky130.mim_fF(largest) / 1000
        raise ParameterError("unit_pf", f"{unit_pf} pF needs a side of {exact:.3f} um, and one unit holds "
                                        f"{low:.6f} to {high:.6f} pF ({smallest:g} to {largest:g} um)")
    side = round(exact * 100) * 10
    return min(max(side, round(smallest * 1000)), round(largest * 1000))


def grid_shape(count):
    """Rows and columns with no spare position: rows the largest divisor not above the square root."""
    rows = max(d for d in range(1, math.isqrt(count) + 1) if count % d == 0)
    return rows, count // rows


def common_centroid(groups, rows, columns):
    """Map each grid position (row, column) to its group, point-symmetric about the centre."""
    positions = [(r, c) for r in range(rows) for c in range(columns)]

    def mirror(position):
        return rows - 1 - position[0], columns - 1 - position[1]

    pairs = [(p, mirror(p)) for p in positions if p < mirror(p)]
    placement = {}
    odd = [g for g, count in enumerate(groups) if count % 2]

    # give the centre to the first odd group
    centre = [p for p in positions if p == mirror(p)]
    if centre:
        placement[centre[0]] = odd.pop(0)

    # pair the single units of the other odd groups, nearest the centre first
    middle = ((rows - 1) / 2, (columns - 1) / 2)
    nearest = sorted(pairs, key=lambda pair: (math.dist(pair[0], middle), pair))
    for first, second, pair in zip(odd[0::2], odd[1::2], nearest):
        placement[pair[0]], placement[pair[1]] = first, second
        pairs.remove(pair)

    # deal the remaining pairs round-robin in row order
    needs = [count // 2 for count in groups]
    queue = iter(pairs)
    while any(needs):
        for group, need in enumerate(needs):
            if need:
                p, q = next(queue)
                placement[p] = placement[q] = group
                needs[group] -= 1
    return placement


def in_order(groups, rows, columns):
    """Map each grid position to its group, the groups one after another row by row."""
    owners = [g for g, count in enumerate(groups) for _ in range(count)]
    return {(i // columns, i % columns): group for i, group in enumerate(owners)}


@dataclass
class CapArray(Primitive):
    dev: str = "cap_mim_m3_1"
    unit_pf: float = 0.5
    groups: tuple = (1, 4)
    centroid: bool = True
    name: str = "caparray"
    right: tuple = ()       # groups whose buses run out on the right side, the others on the left
    shields: str = "all"    # "top" keeps SH beside the top plates only

    primitive = "caparray"
    template = "caparray.spice.j2"

    def __post_init__(self):
        check_name(self.name)
        if self.dev not in sky130.MIM_DEVICES:
            raise ParameterError("dev", f"must be one of {', '.join(sky130.MIM_DEVICES)}, not {self.dev!r}")
        self.groups = parse_groups(self.groups)
        self.side_nm = unit_side(self.dev, self.unit_pf)
        if not isinstance(self.centroid, bool):
            raise ParameterError("centroid", f"must be true or false, not {self.centroid!r}")
        if not isinstance(self.right, (list, tuple)) or not all(
                is_integer(g) and 0 <= g < len(self.groups) for g in self.right) or len(set(self.right)) != len(self.right):
            raise ParameterError("right", f"must name groups 0 to {len(self.groups) - 1} once each, not {self.right!r}")
        self.right = tuple(sorted(self.right))
        if self.shields not in SHIELDS:
            raise ParameterError("shields", f"must be one of {', '.join(SHIELDS)}, not {self.shields!r}")

    def parameters(self):
        fields = {"dev": self.dev, "unit_pf": self.unit_pf, "groups": list(self.groups),
                  "centroid": self.centroid, "name": self.name}
        if self.right:
            fields["right"] = list(self.right)
        if self.shields != "all":
            fields["shields"] = self.shields
        return fields

    def declaration(self):
        return {"guard": "none", "dummies": 1}

    @property
    def ports(self):
        return tuple(f"{plate}{g}" for g in range(len(self.groups)) for plate in ("TOP", "BOT")) + ("SH",)

    @property
    def grid(self):
        return grid_shape(sum(self.groups))

    @property
    def dummies(self):
        rows, columns = self.grid
        return (rows + 2) * (columns + 2) - rows * columns

    def placement(self):
        place = common_centroid if self.centroid else in_order
        return place(self.groups, *self.grid)

    def netlist(self):
        return self.render(side=f"{self.side_nm / 1000:g}", dummies=self.dummies)

    def cell(self, canvas):
        return Drawing(self, canvas).draw()


class Drawing:
    """Units on a grid inside their dummy ring, with top plates routed up on met4 and bottom plates down on met2."""

    def __init__(self, array, canvas):
        self.array, self.canvas = array, canvas
        self.side = array.side_nm
        self.rows, self.columns = array.grid
        self.groups = len(array.groups)
        self.owner = {(r + 1, c + 1): g for (r, c), g in array.placement().items()}
        self.elements = 4 * self.rows + 1
        metal = self.elements * TRACK_NM + (self.elements - 1) * SPACE_NM
        self.channel = metal + 2 * MARGIN_NM
        # SH met3 keeps capm.11 from every capm and capm.2b from every bottom plate
        self.clear = max(rule("capm.11"), rule("capm.2b") + rule("capm.3"))
        self.pitch_x = self.side + 2 * self.clear + self.channel
        self.pitch_y = self.side + 2 * self.clear + ROW_MESH_NM
        self.breaks = {}        # (layer, channel, element): y ranges cut out for stubs
        self.tracks = []        # (layer, channel, element, group, y of the stub)

    # positions
    def x(self, column):
        return column * self.pitch_x

    def y(self, row):
        return -row * self.pitch_y

    def channel_x0(self, channel):
        return self.x(channel) - self.side // 2 - self.clear - self.channel

    def element(self, channel, index):
        x0 = self.channel_x0(channel) + MARGIN_NM + index * (TRACK_NM + SPACE_NM)
        return x0, x0 + TRACK_NM

    def row_mesh_y0(self, row):
        """Bottom of the SH met3 line above a row; row rows + 2 gives the bottom frame."""
        return self.y(row) + self.side // 2 + self.clear

    def draw(self):
        self.top = self.row_mesh_y0(0) + ROW_MESH_NM
        self.bottom = self.row_mesh_y0(self.rows + 2)
        self.left = self.channel_x0(0)
        self.right = self.channel_x0(self.columns + 2) + self.channel
        self.top_end = self.top + WIDE_SPACE_NM + (2 * self.groups + 1) * (TRACK_NM + BUS_SPACE_NM) + END_NM
        self.bottom_end = self.bottom - WIDE_SPACE_NM - 2 * self.groups * (TRACK_NM + SPACE_NM) - END_NM

        self.place_units()
        self.draw_mesh()
        self.draw_shields()
        self.draw_top_buses()
        self.draw_bottom_buses()
        return self

    def place_units(self):
        unit_canvas = self.canvas.child(f"{self.array.name}_unit")
        self.unit = draw_unit(unit_canvas, self.side)
        for row in range(self.rows + 2):
            for column in range(self.columns + 2):
                group = self.owner.get((row, column))
                self.canvas.place(unit_canvas, self.x(column), self.y(row), mirror=bool(column % 2))
                self.route_unit(row, column, group)

    def route_unit(self, row, column, group):
        """Draw the two stubs of a unit into its channels, and note its tracks and shield breaks."""
        even = column % 2 == 0
        cx, cy = self.x(column), self.y(row)
        last = self.elements - 1
        stub_y = (cy - TRACK_NM // 2, cy + TRACK_NM // 2)

        # route the top plate on met4 into the channel right of an even column, left of an odd one
        channel = column + 1 if even else column
        if group is None:
            target = 0 if even else last
        else:
            slot = row - 1 if even else 2 * self.rows - row
            target = 2 * slot + 1
        inner = self.unit.top_pad.x0
        self.stub("met4", channel, target, even, cx, inner, stub_y)
        if group is not None:
            self.tracks.append(("met4", channel, target, group, stub_y))

        # route the bottom plate on met2 into the channel on the other side
        channel = column if even else column + 1
        from_left = not even
        if group is None:
            target = 0 if from_left else last
        else:
            slot = self.rows - row if from_left else self.rows - 1 + row
            target = 2 * slot + 1
        inner = -self.unit.bottom_pad.x1
        self.stub("met2", channel, target, from_left, cx, inner, stub_y)
        if group is not None:
            self.tracks.append(("met2", channel, target, group, stub_y))

    def stub(self, layer, channel, target, from_left, cx, inner, stub_y):
        """A stub from a pad edge at inner (measured towards the channel) to a channel element."""
        x0, x1 = self.element(channel, target)
        if from_left:
            box = Box(cx + inner, stub_y[0], x1, stub_y[1])
            crossed = range(0, target)
        else:
            box = Box(x0, stub_y[0], cx - inner, stub_y[1])
            crossed = range(target + 1, self.elements)
        self.canvas.rect(layer, box)
        for index in crossed:
            if index % 2 == 0:
                self.breaks.setdefault((layer, channel, index), []).append(
                    (stub_y[0] - SPACE_NM, stub_y[1] + SPACE_NM))

    def draw_mesh(self):
        """SH met3 in every channel and between every two rows, closed by a frame."""
        for channel in range(self.columns + 3):
            x0 = self.channel_x0(channel)
            self.canvas.rect("met3", Box(x0, self.bottom, x0 + self.channel, self.top))
        for row in range(self.rows + 3):
            y0 = self.row_mesh_y0(row)
            self.canvas.rect("met3", Box(self.left, y0, self.right, y0 + ROW_MESH_NM))
        middle = (self.top + self.bottom) // 2
        middle -= middle % 5
        self.canvas.pin("met3", "SH", Box(self.left, middle - 500, self.left + self.channel, middle + 500))

    def draw_shields(self):
        """SH shields on each side of every track: met4 in top-plate channels, met2 in the others."""
        for channel in range(self.columns + 3):
            top_plates = channel % 2 == 1
            layer, via = ("met4", "via3") if top_plates else ("met2", "via2")
            y0 = self.bottom + 100 if top_plates else self.bottom_end
            y1 = self.top_end if top_plates else self.top - 100
            indices = range(0, self.elements, 2)
            if not top_plates and self.array.shields == "top":
                # keep the outer lines alone, which tie the dummy units' bottom plates
                y0, indices = self.bottom + 100, (0, self.elements - 1)
            for index in indices:
                x0, x1 = self.element(channel, index)
                for a, b in self.segments(y0, y1, self.breaks.get((layer, channel, index), [])):
                    self.canvas.rect(layer, Box(x0, a, x1, b))
                    ends = [a, b - PAD_NM] if b - a >= 2 * PAD_NM else [(a + b) // 2 - PAD_NM // 2]
                    for end in ends:
                        # tie each piece to SH met3 where the mesh or the plane lies under it
                        if self.bottom <= end and end + PAD_NM <= self.top or end >= self.top_end - END_NM:
                            self.via(via, (x0 + x1) // 2, end + PAD_NM // 2)

        # tie the bottom-plate shields also to the SH lines between the bottom buses
        if self.array.shields == "top":
            return
        for channel in range(0, self.columns + 3, 2):
            for index in range(0, self.elements, 2):
                x0, x1 = self.element(channel, index)
                for g in range(self.groups):
                    self.via("via2", (x0 + x1) // 2, self.bottom_line(2 * g + 1)[2])

    @staticmethod
    def segments(y0, y1, cuts):
        pieces, start = [], y0
        for a, b in sorted(cuts):
            if a > start:
                pieces.append((start, a))
            start = max(start, b)
        if y1 > start:
            pieces.append((start, y1))
        return pieces

    def via(self, cut, x, y):
        half = rule("via2.1a" if cut == "via2" else "via3.1") // 2
        self.canvas.rect(cut, Box(x - half, y - half, x + half, y + half))

    def top_line(self, index):
        """Element of the stack above the array: even indices SH met2, odd ones the top-plate buses."""
        y0 = self.top + WIDE_SPACE_NM + index * (TRACK_NM + BUS_SPACE_NM)
        return y0, y0 + TRACK_NM, y0 + TRACK_NM // 2

    def bottom_line(self, index):
        """Element of the stack below the array: even indices bottom-plate buses, odd ones SH met3."""
        y1 = self.bottom - WIDE_SPACE_NM - index * (TRACK_NM + SPACE_NM)
        return y1 - TRACK_NM, y1, y1 - TRACK_NM // 2

    def span(self, layer):
        """Left edge of the first track and right edge of the last track of each group on one layer."""
        spans = {}
        for track_layer, channel, index, group, _ in self.tracks:
            if track_layer == layer:
                x0, x1 = self.element(channel, index)
                first, last = spans.get(group, (x0, x1))
                spans[group] = (min(first, x0), max(last, x1))
        return spans

    def shield_end(self, inset):
        """Right end of the SH lines between the buses: as far out as the buses where some run out right."""
        return self.right + PIN_NM if self.array.right else self.right - inset

    def run_out(self, group, layer, y0, y1):
        """A group's bus from its tracks out past the array's side, with the pin at the bus's outer end."""
        first, last = self.span(layer)[group]
        if group in self.array.right:
            bus = Box(first, y0, self.right + PIN_NM, y1)
            pin = Box(self.right + PIN_NM - 1000, y0, self.right + PIN_NM, y1)
        else:
            bus = Box(self.left - PIN_NM, y0, last, y1)
            pin = Box(self.left - PIN_NM, y0, self.left - PIN_NM + 1000, y1)
        return bus, pin

    def draw_top_buses(self):
        """Top-plate buses on met2 under an SH met3 plane, reached from the met4 tracks by via stacks."""
        plane = kdb.Region(kdb.Box(self.left, self.top - ROW_MESH_NM, self.right, self.top_end))
        for index in range(2 * self.groups + 1):
            y0, y1, yc = self.top_line(index)
            if index % 2 == 0:
                self.canvas.rect("met2", Box(self.left - PIN_NM, y0, self.shield_end(MARGIN_NM), y1))
                for x in (self.left + MARGIN_NM, self.right - MARGIN_NM - PAD_NM):
                    self.via("via2", x + PAD_NM // 2, yc)
            else:
                # end each bus at its last track
                group = index // 2
                bus, pin = self.run_out(group, "met4", y0, y1)
                self.canvas.rect("met2", bus)
                self.canvas.pin("met2", f"TOP{group}", pin)

        island_half = ISLAND_NM // 2
        holes = kdb.Region()
        for layer, channel, index, group, stub_y in self.tracks:
            if layer != "met4":
                continue
            x0, x1 = self.element(channel, index)
            _, bus_y1, bus_yc = self.top_line(2 * group + 1)
            self.canvas.rect("met4", Box(x0, stub_y[0], x1, bus_y1))
            xc = (x0 + x1) // 2
            island = Box(xc - island_half, bus_yc - island_half, xc + island_half, bus_yc + island_half)
            self.canvas.rect("met3", island)
            self.via("via3", xc, bus_yc)
            self.via("via2", xc, bus_yc)
            hole = island.grow(WIDE_SPACE_NM)
            holes.insert(kdb.Box(hole.x0, hole.y0, hole.x1, hole.y1))
        # join holes closer than the plane's spacing, so that no sliver of met3 stays between them
        closed = holes.sized(WIDE_SPACE_NM // 2).sized(-WIDE_SPACE_NM // 2)
        self.canvas.region("met3", plane - closed)

    def draw_bottom_buses(self):
        """Bottom-plate buses on met3 below the array with SH met3 between, reached by met2 tracks."""
        for index in range(2 * self.groups):
            y0, y1, _ = self.bottom_line(index)
            if index % 2:
                if self.array.shields == "all":
                    self.canvas.rect("met3", Box(self.left - PIN_NM, y0, self.shield_end(0), y1))
            else:
                group = index // 2
                bus, pin = self.run_out(group, "met2", y0, y1)
                self.canvas.rect("met3", bus)
                self.canvas.pin("met3", f"BOT{group}", pin)

        for layer, channel, index, group, stub_y in self.tracks:
            if layer != "met2":
                continue
            x0, x1 = self.element(channel, index)
            bus_y0, _, bus_yc = self.bottom_line(2 * group)
            self.canvas.rect("met2", Box(x0, bus_y0, x1, stub_y[1]))
            self.via("via2", (x0 + x1) // 2, bus_yc)
