import heapq
import math
from dataclasses import dataclass, field

import klayout.db as db
import numpy as np

from . import cmim, kit, mos, npn, rppd, tiles
from .tiles import VIA_IN_METAL, VIA_SIZE, VIA_SPACE
from .wiring import CUT_RATING, RATING

TILERS = {"nmos": mos.tile, "pmos": mos.tile, "npn13g2": npn.tile, "rppd": rppd.tile, "cmim": cmim.tile}

# FLOORPLAN
# Shelves from the bottom, each filled left to right. The core shelf keeps X (in) and M short: C_4, C_1
# and R_b beside Q2's emitter, C_2 between Q2's base and Q1.
SHELVES = (
    ("cg3", "cd1", "cd2", "cd4", "cq1r"),
    ("q1r", "rq1r", "q2r", "rq2rb", "rq2re", "rb1", "rb2", "rb4", "m3r", "rm1", "rm2"),
    ("c4", "c1", "rb", "q2", "c2", "q1"),
    ("rl1", "rl2", "m3", "m4", "m4r"),
    ("nref", "npf", "n4"),
    ("pm3", "pref"),
    ("pq2",),
    ("pq1",),
)
GAP = 16000  # nm between neighbouring arrays and between shelves, for the landings and the routes
MARGIN = 8000  # routing room around the floorplan

# CONNECTIONS
# Each net of the LNA and the array terminals it joins, as (role, terminal). Every array's vss is its
# substrate ring, and a pMOS array's vdd its n-well tie.
NETS = {
    "in": (("q2", "e"), ("rb", "a"), ("c1", "bot"), ("c4", "bot")),
    "m": (("q1", "c"), ("m3", "s"), ("m4", "d"), ("c2", "bot")),
    "outp": (("q2", "c"), ("rl1", "b")),
    "outn": (("m3", "d"), ("rl2", "b")),
    "b1": (("q1", "b"), ("c1", "top"), ("rb1", "b")),
    "b2": (("q2", "b"), ("c2", "top"), ("rb2", "b")),
    "g4": (("m4", "g"), ("c4", "top"), ("rb4", "b")),
    "g3": (("m3", "g"), ("pm3", "d"), ("m3r", "d"), ("m3r", "g"), ("cg3", "top")),
    "vb1": (("rb1", "a"), ("pq1", "d"), ("q1r", "c"), ("rq1r", "a"), ("cq1r", "top"), ("cd1", "top")),
    "b1r": (("q1r", "b"), ("rq1r", "b"), ("cq1r", "bot")),
    "vb2": (("rb2", "a"), ("pq2", "d"), ("q2r", "c"), ("rq2rb", "a"), ("cd2", "top")),
    "b2r": (("q2r", "b"), ("rq2rb", "b")),
    "e2r": (("q2r", "e"), ("rq2re", "a")),
    "mr": (("m3r", "s"), ("rm1", "b"), ("rm2", "a")),
    "vb4": (("rb4", "a"), ("n4", "d"), ("m4r", "d"), ("m4r", "g"), ("cd4", "top")),
    "pg": (("npf", "d"), ("pref", "d"), ("pref", "g"), ("pq1", "g"), ("pq2", "g"), ("pm3", "g")),
    "iref": (("nref", "d"), ("nref", "g"), ("npf", "g"), ("n4", "g")),
    "vdd": (("m4", "s"), ("rl1", "a"), ("rl2", "a"), ("pref", "s"), ("pq1", "s"), ("pq2", "s"), ("pm3", "s"),
            ("m4r", "s"), ("rm1", "a"), ("cd4", "bot")),
    "vss": (("q1", "e"), ("q1r", "e"), ("rb", "b"), ("nref", "s"), ("npf", "s"), ("n4", "s"), ("rq2re", "b"), ("rm2", "b"),
            ("cd1", "bot"), ("cd2", "bot"), ("cg3", "bot")),
}
# An nMOS CG device and its replica have a drain, gate and source where the npn has c, b and e.
MOS_TERMINALS = {"c": "d", "b": "g", "e": "s"}
# the block's ports, each labelled on the landing of one array terminal
PORTS = {"in": ("q2", "e"), "outp": ("rl1", "b"), "outn": ("rl2", "b"), "iref": ("nref", "d"), "vdd": ("rl2", "a"),
         "vss": ("q1", "e")}
CLOSED = ("c1", "c2", "c4")  # RF coupling capacitors, which no route passes under
ROUTE_ORDER = ("in", "m", "b2", "outp", "outn", "b1", "g4", "g3", "vb1", "b1r", "vb2", "b2r", "e2r", "mr", "vb4",
               "pg", "iref", "vdd", "vss")

# ROUTING
PITCH = 1000  # nm, the router's grid
SPACE = 500  # nm between wires of two nets, over twice Mn.e
NARROW = 1000  # nm, a signal or bias route
WIDE = 2000  # nm, a supply route or one of a net carrying over CURRENT_MA_NARROW
REACH = 3000  # nm from an array's edge to the centre of a landing
STUB = 600  # nm, width of a Metal2 escape from a Metal1 or gate pin
EMITTER_DROP = 4000
LATERAL = 3000  # nm sideways for each landing of a pair that leaves one side a segment pitch apart  # nm further out for an npn emitter's landing, past the base's
TOP_VIA = (125, 0)  # TopVia1
TV_SIZE, TV_SPACE, TV_IN_TM1 = 420, 420, 420
ROUTER_LAYERS = (kit.METAL3, kit.METAL4)
METALS = (kit.METAL1, kit.METAL2, kit.METAL3, kit.METAL4, kit.METAL5)
VIAS = (kit.VIA1, kit.VIA2, kit.VIA3, kit.VIA4)


class LayoutError(ValueError):
    pass


@dataclass
class Landing:
    """Where a terminal's escape reaches the router: a point just outside its array, on a router layer."""
    net: str
    role: str
    terminal: str
    layer: int  # index into ROUTER_LAYERS
    point: db.Point
    current: float  # mA


@dataclass
class Route:
    net: str
    width: int
    current: float
    paths: list = field(default_factory=list)  # each a list of (layer, j, i)
    ends: list = field(default_factory=list)  # the node of each landing


# DRAWING

class Top:
    """The lna top cell and its drawing helpers."""

    def __init__(self, layout):
        self.layout = layout
        self.cell = layout.create_cell("lna")
        self.net = None  # the net whose escape is being drawn
        self.owned = []  # (router layer, Box, net) drawn by escapes

    def box(self, spec, x1, y1, x2, y2):
        box = db.Box(tiles.grid(min(x1, x2)), tiles.grid(min(y1, y2)), tiles.grid(max(x1, x2)), tiles.grid(max(y1, y2)))
        self.cell.shapes(self.layout.layer(*spec)).insert(box)
        if self.net and spec in ROUTER_LAYERS:
            self.owned.append((ROUTER_LAYERS.index(spec), box, self.net))
        return box

    def cuts(self, spec, box, size, space, inset, least=1):
        inner = box.enlarged(-inset, -inset)
        pitch = size + space
        nx = (inner.width() - size) // pitch + 1 if inner.width() >= size else 0
        ny = (inner.height() - size) // pitch + 1 if inner.height() >= size else 0
        if nx * ny < least:
            raise LayoutError(f"room for {max(nx, 0) * max(ny, 0)} cuts of {spec} in {box}, not {least}")
        x0 = inner.left + (inner.width() - (nx - 1) * pitch - size) // 2
        y0 = inner.bottom + (inner.height() - (ny - 1) * pitch - size) // 2
        for i in range(nx):
            for k in range(ny):
                self.box(spec, x0 + i * pitch, y0 + k * pitch, x0 + i * pitch + size, y0 + k * pitch + size)
        return nx * ny

    def stack(self, box, lower, upper, current=0.0):
        """Metal from index lower to upper (1 is Metal1) over box, with cuts for current mA at each step."""
        least = max(1, math.ceil(current / CUT_RATING - 1e-9))
        for index in range(lower, upper + 1):
            self.box(METALS[index - 1], box.left, box.bottom, box.right, box.top)
        for index in range(lower, upper):
            self.cuts(VIAS[index - 1], box, VIA_SIZE, VIA_SPACE, VIA_IN_METAL, least)

    def label(self, name, spec, box):
        self.box((spec[0], kit.PIN), box.left, box.bottom, box.right, box.top)
        self.cell.shapes(self.layout.layer(spec[0], kit.LABEL)).insert(db.Text(name, db.Trans(box.center().to_v())))


def pins(layout, cell):
    """Each labelled pin of an array's top cell: terminal -> (metal, Box)."""
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype != kit.LABEL:
            continue
        shapes = list(cell.shapes(layout.layer(info.layer, kit.PIN)).each())
        for text in cell.shapes(index).each():
            if not text.is_text():
                continue
            point = db.Point(text.text.x, text.text.y)
            for shape in shapes:
                if shape.box.contains(point):
                    found[text.text.string] = ((info.layer, 0), shape.box)
    return found


# FLOORPLAN

def placement(found, sheets):
    """The origin of each array's cell, shelf by shelf, so that its bounding box stands in its slot."""
    known = {role for shelf in SHELVES for role in shelf}
    unplaced = set(found) - known
    if unplaced:
        raise LayoutError(f"the floorplan has no place for {', '.join(sorted(unplaced))}")
    shelves = [[role for role in shelf if role in found] for shelf in SHELVES]
    shelves = [shelf for shelf in shelves if shelf]
    widths = [sum(sheets[role].cell.bbox().width() for role in shelf) + GAP * (len(shelf) - 1) for shelf in shelves]
    widest = max(widths)
    origins, y = {}, 0
    for shelf, width in zip(shelves, widths):
        x = (widest - width) // 2
        height = max(sheets[role].cell.bbox().height() for role in shelf)
        for role in shelf:
            box = sheets[role].cell.bbox()
            origins[role] = db.Vector(tiles.grid(x - box.left), tiles.grid(y - box.bottom))
            x += box.width() + GAP
        y += height + GAP
    return origins


# ESCAPES

def escape(top, array, role, terminal, pin, bbox, net, width, current, pins_of_array):
    """Draw the terminal's way out of its array and return its Landing. bbox is the placed array's box, and
    pins_of_array all its placed pins."""
    spec, box = pin
    kind = array.kind
    layer = METALS.index(spec) + 1 if spec in METALS else 6
    center = box.center()
    half = width // 2

    def land_m2(x, y):
        """A Metal2 landing at (x, y): its pad, Via2 and the router's Metal3."""
        pad = db.Box(x - half, y - half, x + half, y + half)
        top.stack(pad, 2, 3, current)
        return Landing(net, role, terminal, 0, db.Point(x, y), current)

    def m1_pin_up_or_down(x, upward, stub=STUB):
        """A Metal1 pin: Via1 at x on the pin, then Metal2 out through the ring."""
        y = center.y
        cut = db.Box(x - stub // 2, box.bottom, x + stub // 2, box.top)
        top.cuts(kit.VIA1, cut, VIA_SIZE, VIA_SPACE, VIA_IN_METAL, max(1, math.ceil(current / CUT_RATING - 1e-9)))
        end = bbox.top + REACH if upward else bbox.bottom - REACH
        top.box(kit.METAL2, x - stub // 2, box.bottom if upward else box.top, x + stub // 2, end)
        return land_m2(x, end)

    if terminal == "vss":
        if kind in ("nmos", "pmos"):
            # the ring's bottom bar, out downwards below the row
            return m1_pin_up_or_down(bbox.center().x, False)
        # the ring's left bar at mid-height, out leftwards; nothing else leaves these kinds on the left
        y = bbox.center().y
        x = bbox.left + tiles.RING_WIDTH // 2
        top.cuts(kit.VIA1, db.Box(x - STUB // 2, y - STUB, x + STUB // 2, y + STUB), VIA_SIZE, VIA_SPACE, VIA_IN_METAL)
        end = bbox.left - REACH
        top.box(kit.METAL2, end, y - STUB // 2 - 250, x + STUB // 2, y + STUB // 2 + 250)
        return land_m2(end, y)
    if kind in ("nmos", "pmos"):
        if terminal in ("d", "s"):
            # the Metal2 bus, run out through the ring's side
            rightward = terminal == "d"
            end = bbox.right + REACH if rightward else bbox.left - REACH
            top.box(kit.METAL2, box.right if not rightward else box.left, box.bottom, end, box.top)
            return land_m2(end, center.y)
        if terminal == "g":
            # Up from the strap's middle. A cut is only 35 nm inside the strap, so its Metal2 keeps the least
            # enclosure there and clears the drain bus.
            x, y = center.x, center.y
            top.box(kit.VIA1, x - VIA_SIZE // 2, y - VIA_SIZE // 2, x + VIA_SIZE // 2, y + VIA_SIZE // 2)
            top.box(kit.METAL2, x - STUB // 2, y - VIA_SIZE // 2 - 5, x + STUB // 2, bbox.top + REACH)
            return land_m2(x, bbox.top + REACH)
        if terminal == "vdd":
            # the n-well tie, out leftwards beside the source, which is vdd too
            x, y = box.left + STUB, center.y
            top.cuts(kit.VIA1, db.Box(x - STUB // 2, box.bottom, x + STUB // 2, box.top), VIA_SIZE, VIA_SPACE, VIA_IN_METAL)
            end = bbox.left - REACH
            top.box(kit.METAL2, end, box.bottom, x + STUB // 2, box.top)
            return land_m2(end, y)
    if kind == "rppd":
        upward = center.y > array_middle(bbox)
        stub = max(STUB, cut_row_width(current))
        if array.connection == "series" and array.units % 2 == 0:
            # Both ends of an even series chain sit at the bottom, a segment pitch apart, so each landing
            # moves out sideways, a to the left and b to the right.
            x, y = center.x, bbox.bottom - REACH
            lateral = -LATERAL if terminal == "a" else LATERAL
            top.cuts(kit.VIA1, db.Box(x - stub // 2, box.bottom, x + stub // 2, box.top), VIA_SIZE, VIA_SPACE,
                     VIA_IN_METAL, max(1, math.ceil(current / CUT_RATING - 1e-9)))
            top.box(kit.METAL2, x - stub // 2, y - stub // 2, x + stub // 2, box.top)
            top.box(kit.METAL2, min(x, x + lateral), y - stub // 2, max(x, x + lateral), y + stub // 2)
            return land_m2(x + lateral, y)
        return m1_pin_up_or_down(center.x, upward, stub)
    if kind == "npn13g2":
        if terminal == "b":
            end = bbox.bottom - REACH
            top.box(kit.METAL3, box.left, end - half, box.right, box.bottom)
            x = (box.left + box.right) // 2
            top.box(kit.METAL3, x - half, end - half, x + half, end + half)
            return Landing(net, role, terminal, 0, db.Point(x, end), current)
        if terminal == "c":
            end = bbox.top + REACH
            top.box(kit.METAL4, box.left, box.top, box.right, end + half)
            x = (box.left + box.right) // 2
            top.box(kit.METAL4, x - half, end - half, x + half, end + half)
            return Landing(net, role, terminal, 1, db.Point(x, end), current)
        if terminal == "e":
            end = bbox.bottom - REACH - EMITTER_DROP
            top.box(kit.METAL5, box.left, end - half, box.right, box.bottom)
            x = (box.left + box.right) // 2
            top.stack(db.Box(x - half, end - half, x + half, end + half), 4, 5, current)
            return Landing(net, role, terminal, 1, db.Point(x, end), current)
    if kind == "cmim":
        x = center.x
        stub = max(width, kit.rule("TM1_a") + 360)
        if terminal == "bot":
            end = bbox.bottom - REACH
            top.box(kit.METAL5, x - stub // 2, end - half, x + stub // 2, box.top)
            top.stack(db.Box(x - half, end - half, x + half, end + half), 4, 5, current)
            return Landing(net, role, terminal, 1, db.Point(x, end), current)
        if terminal == "top":
            end = bbox.top + REACH
            pad = db.Box(x - stub // 2, end - stub // 2, x + stub // 2, end + stub // 2)
            top.box(kit.TOPMETAL1, x - stub // 2, box.bottom, x + stub // 2, pad.top)
            top.box(kit.METAL5, pad.left, pad.bottom, pad.right, pad.top)
            top.cuts(TOP_VIA, pad, TV_SIZE, TV_SPACE, TV_IN_TM1)
            top.stack(db.Box(x - half, end - half, x + half, end + half), 4, 5, current)
            return Landing(net, role, terminal, 1, db.Point(x, end), current)
    raise LayoutError(f"{array.name}: no way out for terminal {terminal!r} of kind {kind} (pin on layer {layer})")


def array_middle(bbox):
    return (bbox.bottom + bbox.top) // 2


def cut_row_width(current):
    """Width of a Metal2 stub whose single row of Via1 cuts holds current mA."""
    cuts = max(1, math.ceil(current / CUT_RATING - 1e-9))
    return tiles.grid(cuts * VIA_SIZE + (cuts - 1) * VIA_SPACE + 2 * VIA_IN_METAL, 10)


# ROUTER

class Grid:
    """Occupancy of the router's layers: 0 free, -1 foreign to every net, else a net's number."""

    def __init__(self, area):
        self.origin = db.Point(area.left, area.bottom)
        self.nx = area.width() // PITCH + 1
        self.ny = area.height() // PITCH + 1
        self.owner = np.zeros((len(ROUTER_LAYERS), self.ny, self.nx), dtype=np.int32)

    def node(self, point):
        return (round((point.y - self.origin.y) / PITCH), round((point.x - self.origin.x) / PITCH))

    def point(self, j, i):
        return db.Point(self.origin.x + i * PITCH, self.origin.y + j * PITCH)

    def claim(self, layer, box, owner, grow=PITCH // 2):
        """Mark every node whose centre lies within box grown by grow. Grown by half a pitch, every point of
        the box lies within half a pitch of a marked node, as legal() assumes."""
        grown = box.enlarged(grow, grow)
        j0 = max(0, math.ceil((grown.bottom - self.origin.y) / PITCH))
        j1 = min(self.ny - 1, math.floor((grown.top - self.origin.y) / PITCH))
        i0 = max(0, math.ceil((grown.left - self.origin.x) / PITCH))
        i1 = min(self.nx - 1, math.floor((grown.right - self.origin.x) / PITCH))
        if j0 > j1 or i0 > i1:
            return
        region = self.owner[layer, j0:j1 + 1, i0:i1 + 1]
        if owner < 0:
            region[...] = owner
        else:
            region[region == 0] = owner

    def legal(self, number, width):
        """Nodes where a route of net number and width keeps SPACE from every other net's metal."""
        reach = math.ceil(SPACE / PITCH + 0.5 + width / (2 * PITCH)) - 1
        foreign = (self.owner != 0) & (self.owner != number)
        blocked = foreign.copy()
        for layer in range(len(ROUTER_LAYERS)):
            plane = foreign[layer]
            grown = np.zeros_like(plane)
            padded = np.pad(plane, reach)
            for dj in range(2 * reach + 1):
                for di in range(2 * reach + 1):
                    grown |= padded[dj:dj + self.ny, di:di + self.nx]
            blocked[layer] = grown
        return ~blocked


STEP = {0: (3, 1), 1: (1, 3)}  # cost of a step along x and along y: Metal3 runs up, Metal4 across
VIA_COST = 6


def search(grid, allowed, starts, goals):
    """A* from the start nodes to any goal node over the allowed nodes; the path of (layer, j, i), or None."""
    goal_set = set(goals)
    js = [g[1] for g in goals]
    is_ = [g[2] for g in goals]
    box = (min(js), max(js), min(is_), max(is_))

    def guess(j, i):
        dj = max(box[0] - j, 0, j - box[1])
        di = max(box[2] - i, 0, i - box[3])
        return dj + di

    heap, cost, came = [], {}, {}
    for start in starts:
        cost[start] = 0
        came[start] = None
        heapq.heappush(heap, (guess(start[1], start[2]), 0, start))
    while heap:
        _, spent, node = heapq.heappop(heap)
        if node in goal_set:
            path = [node]
            while came[path[-1]] is not None:
                path.append(came[path[-1]])
            return path[::-1]
        if spent > cost[node]:
            continue
        layer, j, i = node
        along_x, along_y = STEP[layer]
        moves = ((layer, j, i + 1, along_x), (layer, j, i - 1, along_x), (layer, j + 1, i, along_y),
                 (layer, j - 1, i, along_y), (1 - layer, j, i, VIA_COST))
        for other, nj, ni, step in moves:
            if not (0 <= nj < grid.ny and 0 <= ni < grid.nx) or not allowed[other, nj, ni]:
                continue
            nxt = (other, nj, ni)
            total = spent + step
            if total < cost.get(nxt, math.inf):
                cost[nxt] = total
                came[nxt] = node
                heapq.heappush(heap, (total + guess(nj, ni), total, nxt))
    return None


def draw_path(top, grid, path, width, current):
    half = width // 2
    for (layer, j, i), (other, nj, ni) in zip(path, path[1:]):
        a, b = grid.point(j, i), grid.point(nj, ni)
        if layer == other:
            top.box(ROUTER_LAYERS[layer], min(a.x, b.x) - half, min(a.y, b.y) - half, max(a.x, b.x) + half, max(a.y, b.y) + half)
        else:
            pad = db.Box(a.x - half, a.y - half, a.x + half, a.y + half)
            top.stack(pad, 3, 4, current)
    if len(path) == 1:
        layer, j, i = path[0]
        a = grid.point(j, i)
        top.box(ROUTER_LAYERS[layer], a.x - half, a.y - half, a.x + half, a.y + half)


def route_width(net, current):
    return WIDE if net in ("vdd", "vss") or current > RATING[kit.METAL3] * NARROW / 1000 / 1.5 else NARROW


class RoutingError(LayoutError):
    def __init__(self, net, message):
        super().__init__(f"net {net}: {message}")
        self.net = net


ATTEMPTS = 12


def route_net(grid, net, number, width, current, landings):
    """Join every landing of one net on the grid, claiming its nodes as it goes."""
    route = Route(net, width, current)
    allowed = grid.legal(number, width)
    route.ends = [(landing.layer, *grid.node(landing.point)) for landing in landings]
    for end in route.ends:
        if not allowed[end]:
            raise RoutingError(net, f"the landing at {grid.point(end[1], end[2])} is boxed in by another net")
    first = route.ends[0]
    tree = {first}
    for end in sorted(route.ends[1:], key=lambda e: abs(e[1] - first[1]) + abs(e[2] - first[2])):
        if end in tree:
            continue
        path = search(grid, allowed, [end], list(tree))
        if path is None:
            raise RoutingError(net, f"no route from {grid.point(end[1], end[2])} to the rest of the net")
        route.paths.append(path)
        tree |= set(path)
        half = width // 2
        for layer, j, i in path:
            p = grid.point(j, i)
            grid.claim(layer, db.Box(p.x - half, p.y - half, p.x + half, p.y + half), number, grow=0)
        allowed = grid.legal(number, width)
    return route


# THE CELL

def nets_of(found):
    """Each net's (role, terminal) pairs for the arrays of this sizing, rings and n-well ties included."""
    nets = {net: list(terminals) for net, terminals in NETS.items()}
    for role in ("q2", "q2r"):
        if role in found and found[role].kind == "nmos":
            for terminals in nets.values():
                terminals[:] = [(r, MOS_TERMINALS.get(t, t) if r == role else t) for r, t in terminals]
    if "q2r" in found and found["q2r"].kind == "nmos":
        # a MOS replica draws no gate current, so its gate is its drain
        nets["b2r"] = [(r, t) for r, t in nets["b2r"] if r != "q2r"]
        nets["vb2"].append(("q2r", "g"))
    nets["vss"] += [(role, "vss") for role in found]
    nets["vdd"] += [(role, "vdd") for role, array in found.items() if array.kind == "pmos"]
    kept = {net: tuple(t for t in terminals if t[0] in found) for net, terminals in nets.items()}
    return {net: terminals for net, terminals in kept.items() if len(terminals) > 1}


def supply_current(found):
    """The most current a supply route may carry: every stated drain, collector and source current."""
    return sum(array.current_of("s") for array in found.values() if array.kind == "pmos") + \
        sum(array.current_of("a") for role, array in found.items() if role in ("rl1", "rl2", "rm1"))


def build(found):
    """The lna cell from the arrays of a sizing (role: Array): (layout, top cell, routes, landings)."""
    for role, array in found.items():
        if array.kind not in TILERS:
            raise LayoutError(f"{array.name}: the tiler has no layout for device kind {array.kind!r}")
    layout = kit.new_layout()
    sheets = {role: TILERS[array.kind](layout, array) for role, array in found.items()}
    origins = placement(found, sheets)
    top = Top(layout)
    placed = {}
    for role, sheet in sheets.items():
        top.cell.insert(db.CellInstArray(sheet.cell.cell_index(), db.Trans(origins[role])))
        placed[role] = sheet.cell.bbox().moved(origins[role])

    nets = nets_of(found)
    total = supply_current(found)
    currents = {}
    for net, terminals in nets.items():
        flows = [found[role].current_of(terminal) for role, terminal in terminals]
        currents[net] = total if net in ("vdd", "vss") else max(flows + [0.0])
    numbers = {net: n + 1 for n, net in enumerate(nets)}

    # escapes and landings
    landings = {}
    for net, terminals in nets.items():
        width = route_width(net, currents[net])
        for role, terminal in terminals:
            sheet = sheets[role]
            found_pins = {name: (spec, box.moved(origins[role])) for name, (spec, box) in pins(layout, sheet.cell).items()}
            if terminal not in found_pins:
                raise LayoutError(f"{found[role].name}: no pin {terminal!r}")
            pin = found_pins[terminal]
            current = found[role].current_of(terminal)
            top.net = net
            landing = escape(top, found[role], role, terminal, pin, placed[role], net, width, current, found_pins)
            landings.setdefault(net, []).append(landing)
    top.net = None

    area = top.cell.bbox().enlarged(MARGIN, MARGIN)
    widths = {net: route_width(net, currents[net]) for net in nets}
    order = [net for net in ROUTE_ORDER if net in nets] + sorted(set(nets) - set(ROUTE_ORDER))
    # On a failure the net that failed goes first and every net is routed again, a bounded number of times.
    for attempt in range(ATTEMPTS):
        grid = Grid(area)
        for role, box in placed.items():
            for layer, spec in enumerate(ROUTER_LAYERS):
                if role in CLOSED or found[role].kind == "npn13g2":
                    grid.claim(layer, box.enlarged(SPACE, SPACE), -1)
                    continue
                # routes may pass over an array on a metal it does not use
                drawn = db.Region(sheets[role].cell.begin_shapes_rec(layout.layer(*spec))).moved(origins[role])
                for polygon in drawn.merged().each():
                    grid.claim(layer, polygon.bbox().enlarged(SPACE, SPACE), -1)
        for layer, box, net in top.owned:
            grid.claim(layer, box, numbers[net])
        for net, found_landings in landings.items():
            # a pitch more than the pad, so that no other route boxes the landing in
            reserve = widths[net] // 2 + PITCH
            for landing in found_landings:
                p = landing.point
                grid.claim(landing.layer, db.Box(p.x - reserve, p.y - reserve, p.x + reserve, p.y + reserve), numbers[net])
        try:
            routes = {net: route_net(grid, net, numbers[net], widths[net], currents[net], landings[net]) for net in order}
            break
        except RoutingError as error:
            if attempt == ATTEMPTS - 1:
                raise LayoutError(f"{error}, after {ATTEMPTS} orders of the nets") from None
            order.remove(error.net)
            order.insert(0, error.net)

    for net, route in routes.items():
        half = route.width // 2
        for landing, (layer, j, i) in zip(landings[net], route.ends):
            # a short jog from the landing to its node, on the landing's layer
            node = grid.point(j, i)
            top.box(ROUTER_LAYERS[layer], min(node.x, landing.point.x) - half, min(node.y, landing.point.y) - half,
                    max(node.x, landing.point.x) + half, max(node.y, landing.point.y) + half)
        for path in route.paths:
            draw_path(top, grid, path, route.width, route.current)

    # the block's ports
    for name, (role, terminal) in PORTS.items():
        for landing in landings.get(name, []):
            if (landing.role, landing.terminal) == (role, terminal):
                half = route_width(name, currents[name]) // 2
                p = landing.point
                top.label(name, ROUTER_LAYERS[landing.layer], db.Box(p.x - half, p.y - half, p.x + half, p.y + half))
                break
        else:
            raise LayoutError(f"port {name}: no landing of {role}.{terminal}")
    return layout, top.cell, routes, landings, sheets


def write(found, folder):
    layout, cell, routes, landings, sheets = build(found)
    path = tiles_path(folder)
    options = db.SaveLayoutOptions()
    options.select_cell(cell.cell_index())
    layout.write(str(path), options)
    return path


def tiles_path(folder):
    from pathlib import Path

    path = Path(folder) / "lna.gds"
    path.parent.mkdir(parents=True, exist_ok=True)
    return path
