import heapq
import math
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db
import numpy as np

from . import cmim, kit, mos, npn, rppd, spacing, tiles, wiring
from .tiles import VIA_IN_METAL, VIA_SIZE, VIA_SPACE
from .wiring import RATING, Wiring, cuts_for

TILERS = {"nmos": mos.tile, "pmos": mos.tile, "npn13g2": npn.tile, "rppd": rppd.tile, "cmim": cmim.tile}

# FLOORPLAN
# Shelves from the bottom, each filled left to right. An entry is a role, or (role, turn, anchor): the
# turn (in quarters, anticlockwise) is for a cmim, whose plates then leave sideways, and the anchor
# (edge, role, offset) puts the array's left or right edge, or its centre, at that offset from the
# anchor's centre, never further left than the shelf has reached.
# The npn13G2 pins leave downwards (b and e) and upwards (c), and a cmim's plates at its bottom and top, so
# the core is drawn round them. C_1's bottom plate, R_b and C_4's bottom plate land beside Q2's emitter,
# below their shelf, which keeps X short; Q1 stands over C_1, so its base lands beside C_1's top plate.
# M4 and M3 stand over Q1 with node M's landings in the gap between them, over Q1's collector, and C_2
# stands over that gap. Each load stands over its driver.
SHELVES = (
    ("cd1", "cd2", "cd4", "cq1r"),
    ("q1r", "rq1r", "q2r", "rq2rb", "rq2re", "rb1", "rb2", "rb4", "m3r", "rm1", "rm2"),
    ("c4", "c1", "q2", "rb"),
    (("q1", 0, ("centre", "c1", 0)), ("rl1", 0, ("centre", "q2", 0)), "ct"),
    (("m4", 0, ("right", "q1", -8000)), ("m3", 0, ("left", "q1", 8000)), "rl2"),
    (("c2", 0, ("centre", "q1", 0)), "cg3", "m4r", "nref", "npf", "n4"),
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
    "outp": (("q2", "c"), ("rl1", "b"), ("ct", "top")),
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
            ("cd1", "bot"), ("cd2", "bot"), ("cg3", "bot"), ("ct", "bot")),
}
# An nMOS CG device and its replica have a drain, gate and source where the npn has c, b and e.
MOS_TERMINALS = {"c": "d", "b": "g", "e": "s"}
# the block's ports, each labelled on the landing of one array terminal
PORTS = {"in": ("q2", "e"), "outp": ("rl1", "b"), "outn": ("rl2", "b"), "iref": ("nref", "d"), "vdd": ("rl2", "a"),
         "vss": ("q1", "e")}
# Magic joins an npn13G2's terminals to its net's named node, so each inner net of Q1 and Q2 is named on the
# landing of that terminal; unnamed, the node falls wherever Magic puts it (on b1, at R_B1's far end).
NAMED = {"b1": ("q1", "b"), "m": ("q1", "c"), "b2": ("q2", "b")}
CLOSED = ("c1", "c2", "c4")  # RF coupling capacitors, which no route passes under
ROUTE_ORDER = ("in", "m", "b2", "outp", "outn", "b1", "g4", "g3", "vb1", "b1r", "vb2", "b2r", "e2r", "mr", "vb4",
               "pg", "iref", "vdd", "vss")

# ROUTING
# X, Q1's base and node M carry the signal at low impedance, where a route's resistance adds noise in series
# with the source or with Q1's r_b (9.8 ohm for 14 units), so they are wide; the outputs, where capacitance
# costs more than resistance, stay narrow. M3's gate is wide from M3 to its decoupler, which sits beside M3:
# the gate follows M3's drain and source through c_gd and c_gs, and resistance between gate and decoupler
# lags the CS path (a 90 ohm route took the phase error at 2.4 GHz, tt, from 10.5 to 21.4 degrees).
WIDTHS = {"in": 4000, "b1": 4000, "m": 4000, "g3": 4000, "b2": 2000, "g4": 2000, "vdd": 2000, "vss": 2000}
# A bias resistor's end joins its wide net with a narrow route, which adds less capacitance.
BIAS_FEEDS = {("rb1", "b"), ("rb2", "b"), ("rb4", "b"), ("pm3", "d"), ("m3r", "d"), ("m3r", "g")}
PITCH = 1000  # nm, the router's grid
SPACE = 500  # nm between wires of two nets, over twice Mn.e
NARROW = 1000  # nm, a signal or bias route
WIDE = 2000  # nm, a route whose net carries more than two thirds of a narrow route's rating
STUB = 600  # nm, width of a Metal2 escape from a Metal1 or gate pin
LATERAL = 3000  # nm sideways for each landing of a pair that leaves one side a segment pitch apart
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
    metal: tuple = None  # the escape's own metal at the point
    width: int = NARROW  # nm, of the pad and the route that joins it
    bars: list = field(default_factory=list)  # (metal, Box) the escape drew on the pin's own metal


@dataclass
class Route:
    net: str
    width: int
    current: float
    paths: list = field(default_factory=list)  # each (a list of (layer, j, i), its width)
    ends: list = field(default_factory=list)  # the node of each landing


@dataclass
class Drawn:
    """The lna cell and what drew it."""
    layout: db.Layout
    cell: db.Cell
    found: dict  # role: Array
    sheets: dict  # role: the array's Sheet
    origins: dict  # role: Trans of its placement
    landings: dict  # net: [Landing]
    routes: dict  # net: Route

    def joins(self):
        """(landing, its npn wiring in the lna cell, the array's limit) of every npn terminal."""
        found = []
        for landings in self.landings.values():
            for landing in landings:
                array = self.found[landing.role]
                if array.kind == "npn13g2" and landing.terminal in ("b", "c", "e"):
                    wired = npn_wiring(self.sheets[landing.role], self.origins[landing.role], landing)
                    found.append((landing, wired, npn.wiring_limit(array)))
        return found


# DRAWING

class Top(tiles.Sheet):
    """The lna top cell: an array sheet's drawing helpers, which also note what each escape draws on the
    router's metals."""

    def __init__(self, layout):
        super().__init__(layout, "lna")
        self.net = None  # the net whose escape is being drawn
        self.owned = []  # (router layer, Box, net) drawn by escapes

    def box(self, spec, x1, y1, x2, y2):
        box = super().box(spec, x1, y1, x2, y2)
        if self.net and spec in ROUTER_LAYERS:
            self.owned.append((ROUTER_LAYERS.index(spec), box, self.net))
        return box

    def cuts(self, spec, box, size, space, inset, least=1):
        made = super().cuts(spec, box, size, space, inset)
        if made < least:
            raise LayoutError(f"room for {made} cuts of {spec} in {box}, not {least}")
        return made

    def stack(self, box, lower, upper, current=0.0):
        """Metal from index lower to upper (1 is Metal1) over box, with cuts for current mA at each step."""
        self.vias(box, lower, upper, cuts_for(current))

    def label(self, name, spec, box, pin=True):
        if pin:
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

def entries(shelf):
    """(role, turn, anchor) of each entry of a shelf."""
    return [(entry, 0, None) if isinstance(entry, str) else entry for entry in shelf]


def placement(found, sheets):
    """The placement (Trans) of each array's cell, shelf by shelf, with its bounding box in its slot."""
    known = {role for shelf in SHELVES for role, _, _ in entries(shelf)}
    unplaced = set(found) - known
    if unplaced:
        raise LayoutError(f"the floorplan has no place for {', '.join(sorted(unplaced))}")
    placed, y = {}, 0
    for shelf in SHELVES:
        shelf = [entry for entry in entries(shelf) if entry[0] in found]
        if not shelf:
            continue
        x, height = 0, 0
        for role, turn, anchor in shelf:
            if turn and found[role].kind != "cmim":
                raise LayoutError(f"{found[role].name}: only a cmim array may be turned")
            box = sheets[role].cell.bbox().transformed(db.Trans(turn, False, 0, 0))
            left = x
            if anchor and anchor[1] in placed:
                edge, other, offset = anchor
                centre = placed[other][1].center().x + offset
                left = max(x, {"left": centre, "right": centre - box.width(), "centre": centre - box.width() // 2}[edge])
            trans = db.Trans(turn, False, tiles.grid(left - box.left), tiles.grid(y - box.bottom))
            placed[role] = (trans, sheets[role].cell.bbox().transformed(trans))
            x = placed[role][1].right + GAP
            height = max(height, box.height())
        y += height + GAP
    return {role: trans for role, (trans, _) in placed.items()}


# ESCAPES

def escape(top, array, role, terminal, pin, bbox, net, width, current, turned=False):
    """Draw the terminal's way out of its array and return its Landing. bbox is the placed array's box, and
    turned says whether the array stands turned."""
    spec, box = pin
    kind = array.kind
    layer = METALS.index(spec) + 1 if spec in METALS else 6
    center = box.center()
    half = width // 2
    reach = landing_reach(width)

    def land_m2(x, y):
        """A Metal2 landing at (x, y): its pad, Via2 and the router's Metal3."""
        pad = db.Box(x - half, y - half, x + half, y + half)
        top.stack(pad, 2, 3, current)
        return Landing(net, role, terminal, 0, db.Point(x, y), current, kit.METAL2)

    def m1_pin_up_or_down(x, upward, stub=STUB):
        """A Metal1 pin: Via1 at x on the pin, then Metal2 out through the ring."""
        y = center.y
        cut = db.Box(x - stub // 2, box.bottom, x + stub // 2, box.top)
        top.cuts(kit.VIA1, cut, VIA_SIZE, VIA_SPACE, VIA_IN_METAL, cuts_for(current))
        end = bbox.top + reach if upward else bbox.bottom - reach
        top.box(kit.METAL2, x - stub // 2, box.bottom if upward else box.top, x + stub // 2, end)
        return land_m2(x, end)

    if terminal == "vss":
        # The ring leaves on a side that no other pin of the array uses: below a MOS row or a turned cmim,
        # else on the left at mid-height. Its Via1 sits on the middle of the ring's bar.
        ring = tiles.RING_WIDTH // 2
        if kind in ("nmos", "pmos") or turned:
            x, y = bbox.center().x, bbox.bottom + ring
            top.cuts(kit.VIA1, db.Box(x - STUB, y - STUB // 2, x + STUB, y + STUB // 2), VIA_SIZE, VIA_SPACE, VIA_IN_METAL)
            end = bbox.bottom - reach
            top.box(kit.METAL2, x - STUB // 2 - 250, end, x + STUB // 2 + 250, y + STUB // 2)
            return land_m2(x, end)
        x, y = bbox.left + ring, bbox.center().y
        top.cuts(kit.VIA1, db.Box(x - STUB // 2, y - STUB, x + STUB // 2, y + STUB), VIA_SIZE, VIA_SPACE, VIA_IN_METAL)
        end = bbox.left - reach
        top.box(kit.METAL2, end, y - STUB // 2 - 250, x + STUB // 2, y + STUB // 2 + 250)
        return land_m2(end, y)
    if kind in ("nmos", "pmos"):
        if terminal in ("d", "s"):
            # the Metal2 bus, run out through the ring's side
            rightward = terminal == "d"
            end = bbox.right + reach if rightward else bbox.left - reach
            top.box(kit.METAL2, box.right if not rightward else box.left, box.bottom, end, box.top)
            return land_m2(end, center.y)
        if terminal == "g":
            # Up from the strap's middle. A cut is only 35 nm inside the strap, so its Metal2 keeps the least
            # enclosure there and clears the drain bus.
            x, y = center.x, center.y
            top.box(kit.VIA1, x - VIA_SIZE // 2, y - VIA_SIZE // 2, x + VIA_SIZE // 2, y + VIA_SIZE // 2)
            top.box(kit.METAL2, x - STUB // 2, y - VIA_SIZE // 2 - 5, x + STUB // 2, bbox.top + reach)
            return land_m2(x, bbox.top + reach)
        if terminal == "vdd":
            # the n-well tie, out leftwards beside the source, which is vdd too
            x, y = box.left + STUB, center.y
            top.cuts(kit.VIA1, db.Box(x - STUB // 2, box.bottom, x + STUB // 2, box.top), VIA_SIZE, VIA_SPACE, VIA_IN_METAL)
            end = bbox.left - reach
            top.box(kit.METAL2, end, box.bottom, x + STUB // 2, box.top)
            return land_m2(end, y)
    if kind == "rppd":
        upward = center.y > bbox.center().y
        stub = max(STUB, cut_row_width(current))
        if array.connection == "series" and array.units % 2 == 0:
            # Both ends of an even series chain sit at the bottom, a segment pitch apart, so each landing
            # moves out sideways, a to the left and b to the right.
            x, y = center.x, bbox.bottom - reach
            lateral = -LATERAL if terminal == "a" else LATERAL
            top.cuts(kit.VIA1, db.Box(x - stub // 2, box.bottom, x + stub // 2, box.top), VIA_SIZE, VIA_SPACE,
                     VIA_IN_METAL, cuts_for(current))
            top.box(kit.METAL2, x - stub // 2, y - stub // 2, x + stub // 2, box.top)
            top.box(kit.METAL2, min(x, x + lateral), y - stub // 2, max(x, x + lateral), y + stub // 2)
            return land_m2(x + lateral, y)
        return m1_pin_up_or_down(center.x, upward, stub)
    if kind == "npn13g2":
        # Each terminal leaves through a plate joined to the first or last row's strap along its length, so its
        # added wiring stays small against the array's own r_b + r_e at any unit count: the base on Metal3 and
        # the emitters on Metal5 below the first row, the collector on Metal4 above the last. Nothing else
        # inside the ring uses those metals there.
        x = (box.left + box.right) // 2
        inset = tiles.RING_WIDTH + tiles.RING_GAP
        left, right = bbox.left + inset, bbox.right - inset
        # The base's and collector's plates span the middle half of the rows, which keeps them inside their
        # limit to 23 units with less capacitance on Q1's base and node M than the whole width.
        spread = max((right - left) // 4, (box.right - box.left) // 2)  # half the plate
        if terminal == "b":
            end = bbox.bottom - reach
            bars = [(kit.METAL3, top.box(kit.METAL3, x - spread, end - half, x + spread, box.bottom)),
                    (kit.METAL3, top.box(kit.METAL3, x - half, end - half, x + half, end + half))]
            return Landing(net, role, terminal, 0, db.Point(x, end), current, kit.METAL3, bars=bars)
        if terminal == "c":
            end = bbox.top + reach
            bars = [(kit.METAL4, top.box(kit.METAL4, x - spread, box.top, x + spread, end + half)),
                    (kit.METAL4, top.box(kit.METAL4, x - half, end - half, x + half, end + half))]
            return Landing(net, role, terminal, 1, db.Point(x, end), current, kit.METAL4, bars=bars)
        if terminal == "e":
            # Fed at its middle, like the base, whose landing lies on Metal3 under this one's Metal4.
            end = bbox.bottom - reach
            pad = db.Box(x - half, end - half, x + half, end + half)
            bars = [(kit.METAL5, top.box(kit.METAL5, left, end - half, right, box.bottom)), (kit.METAL5, pad)]
            top.stack(pad, 4, 5, current)
            return Landing(net, role, terminal, 1, db.Point(x, end), current, kit.METAL5, bars=bars)
    if kind == "cmim" and terminal in ("top", "bot"):
        # out through the nearest side of the ring, the array turned or not
        end, across = outward(box, bbox, reach)
        stub = max(width, kit.rule("TM1_a") + 360)
        run = db.Box(center, end).enlarged(*((0, stub // 2) if across == "y" else (stub // 2, 0)))
        pad = db.Box(end.x - stub // 2, end.y - stub // 2, end.x + stub // 2, end.y + stub // 2)
        if terminal == "bot":
            top.box(kit.METAL5, run.left, run.bottom, run.right, run.top)
        else:
            top.box(kit.TOPMETAL1, run.left, run.bottom, run.right, run.top)
            top.box(kit.TOPMETAL1, pad.left, pad.bottom, pad.right, pad.top)
            top.box(kit.METAL5, pad.left, pad.bottom, pad.right, pad.top)
            top.cuts(TOP_VIA, pad, TV_SIZE, TV_SPACE, TV_IN_TM1)
        top.stack(db.Box(end.x - half, end.y - half, end.x + half, end.y + half), 4, 5, current)
        return Landing(net, role, terminal, 1, end, current, kit.METAL5)
    raise LayoutError(f"{array.name}: no way out for terminal {terminal!r} of kind {kind} (pin on layer {layer})")


def landing_reach(width):
    """How far beyond its array a landing of a route of width nm stands, so that legal() leaves its node free of
    the array: the array's claim, then the route's own reach and one node more, on the half-pitch grid."""
    return SPACE + PITCH // 2 + (Grid.reach(width) + 1) * PITCH + PITCH // 2


def outward(box, bbox, reach):
    """The landing reach beyond the side of bbox that a pin box faces, and the axis the run to it crosses."""
    centre, middle = box.center(), bbox.center()
    dx, dy = centre.x - middle.x, centre.y - middle.y
    if abs(dy) * bbox.width() >= abs(dx) * bbox.height():
        return db.Point(centre.x, bbox.top + reach if dy > 0 else bbox.bottom - reach), "x"
    return db.Point(bbox.right + reach if dx > 0 else bbox.left - reach, centre.y), "y"


def cut_row_width(current):
    """Width of a Metal2 stub whose single row of Via1 cuts holds current mA."""
    cuts = cuts_for(current)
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

    @staticmethod
    def reach(width):
        """Nodes on each side of a route of width nm that must hold no other net's metal."""
        return math.ceil(SPACE / PITCH + 0.5 + width / (2 * PITCH)) - 1

    def legal(self, number, width):
        """Nodes where a route of net number and width keeps SPACE from every other net's metal."""
        reach = self.reach(width)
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
    """A net's route width: its own where WIDTHS names one, else wide enough for its current with room."""
    if net in WIDTHS:
        return WIDTHS[net]
    return WIDE if current > RATING[kit.METAL3] * NARROW / 1000 / 1.5 else NARROW


class RoutingError(LayoutError):
    def __init__(self, net, message):
        super().__init__(f"net {net}: {message}")
        self.net = net


ATTEMPTS = 12


def route_net(grid, net, number, width, current, landings):
    """Join every landing of one net on the grid, each at its own width, claiming its nodes as it goes."""
    route = Route(net, width, current)
    route.ends = [(landing.layer, *grid.node(landing.point)) for landing in landings]
    legal = {}

    def allowed(at):
        if at not in legal:
            legal[at] = grid.legal(number, at)
        return legal[at]

    for end, landing in zip(route.ends, landings):
        if not allowed(landing.width)[end]:
            raise RoutingError(net, f"the landing at {grid.point(end[1], end[2])} is boxed in by another net")
    first = route.ends[0]
    tree = {first}
    # the net's own width first, then its narrow feeds, each from the nearest
    order = sorted(zip(route.ends[1:], landings[1:]),
                   key=lambda pair: (pair[1].width < width, abs(pair[0][1] - first[1]) + abs(pair[0][2] - first[2])))
    for end, landing in order:
        if end in tree:
            continue
        path = search(grid, allowed(landing.width), [end], list(tree))
        if path is None:
            raise RoutingError(net, f"no route from {grid.point(end[1], end[2])} to the rest of the net")
        route.paths.append((path, landing.width))
        tree |= set(path)
        half = landing.width // 2
        for layer, j, i in path:
            p = grid.point(j, i)
            grid.claim(layer, db.Box(p.x - half, p.y - half, p.x + half, p.y + half), number, grow=0)
        legal.clear()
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
        top.cell.insert(db.CellInstArray(sheet.cell.cell_index(), origins[role]))
        placed[role] = sheet.cell.bbox().transformed(origins[role])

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
            found_pins = {name: (spec, box.transformed(origins[role])) for name, (spec, box) in pins(layout, sheet.cell).items()}
            if terminal not in found_pins:
                raise LayoutError(f"{found[role].name}: no pin {terminal!r}")
            pin = found_pins[terminal]
            current = found[role].current_of(terminal)
            own = NARROW if (role, terminal) in BIAS_FEEDS else width
            top.net = net
            landing = escape(top, found[role], role, terminal, pin, placed[role], net, own, current,
                             origins[role].rot % 2 == 1)
            landing.width = own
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
                drawn = db.Region(sheets[role].cell.begin_shapes_rec(layout.layer(*spec))).transformed(origins[role])
                for polygon in drawn.merged().each():
                    grid.claim(layer, polygon.bbox().enlarged(SPACE, SPACE), -1)
        for layer, box, net in top.owned:
            grid.claim(layer, box, numbers[net])
        for net, found_landings in landings.items():
            for landing in found_landings:
                # a pitch more than the pad, so that no other route boxes the landing in
                reserve = landing.width // 2 + PITCH
                p = landing.point
                grid.claim(landing.layer, db.Box(p.x - reserve, p.y - reserve, p.x + reserve, p.y + reserve), numbers[net])
        try:
            routes = {net: route_net(grid, net, numbers[net], widths[net], currents[net], landings[net]) for net in order}
            break
        except RoutingError as error:
            if attempt == ATTEMPTS - 1:
                failure = LayoutError(f"{error}, after {ATTEMPTS} orders of the nets")
                failure.cell = top.cell  # placed and escaped, for a look at what blocked it
                raise failure from None
            order.remove(error.net)
            order.insert(0, error.net)

    for net, route in routes.items():
        for landing, (layer, j, i) in zip(landings[net], route.ends):
            half = landing.width // 2
            # a short jog from the landing to its node, on the landing's layer
            node = grid.point(j, i)
            top.box(ROUTER_LAYERS[layer], min(node.x, landing.point.x) - half, min(node.y, landing.point.y) - half,
                    max(node.x, landing.point.x) + half, max(node.y, landing.point.y) + half)
        for path, width in route.paths:
            draw_path(top, grid, path, width, route.current)

    # the block's ports, and the named inner nets
    for names, pin in ((PORTS, True), (NAMED, False)):
        for name, (role, terminal) in names.items():
            if found[role].kind == "nmos":
                terminal = MOS_TERMINALS.get(terminal, terminal)
            for landing in landings.get(name, []):
                if (landing.role, landing.terminal) == (role, terminal):
                    half = landing.width // 2
                    p = landing.point
                    top.label(name, landing.metal, db.Box(p.x - half, p.y - half, p.x + half, p.y + half), pin)
                    break
            else:
                raise LayoutError(f"{'port' if pin else 'net'} {name}: no landing of {role}.{terminal}")
    return Drawn(layout, top.cell, found, sheets, origins, landings, routes)


def npn_wiring(sheet, origin, landing):
    """An npn terminal's wiring in the lna cell: the array's own, moved to its place, and its escape, fed at the
    landing."""
    own = sheet.route(landing.terminal)
    moved = Wiring(landing.terminal)
    moved.bars = [(spec, box.transformed(origin)) for spec, box in own.bars] + list(landing.bars)
    moved.vias = [(spec, box.transformed(origin)) for spec, box in own.vias]
    moved.taps = [(spec, origin * point) for spec, point in own.taps]
    moved.feed = (landing.metal, landing.point)
    return moved


def check(drawn):
    """Refuse a cell that breaks a wide-metal space, an array bar or via short of its current, or an npn
    terminal whose wiring with its escape reaches a tenth of the array's r_b + r_e."""
    close = spacing.check(drawn.cell)
    if close:
        rule, pair = close[0]
        raise LayoutError(f"lna: {len(close)} wide-metal space errors, first {rule} at {pair}")
    for role, sheet in drawn.sheets.items():
        short = [row for row in wiring.check(drawn.found[role], sheet) if not row.ok]
        if short:
            raise LayoutError(f"{drawn.found[role].name}: {short[0].what} on '{short[0].terminal}' has "
                              f"{short[0].drawn:g} {short[0].unit}, needs {short[0].needed:g}")
    for landing, wired, limit in drawn.joins():
        resistance = wiring.solve(drawn.cell, wired).resistance
        if resistance >= limit:
            raise LayoutError(f"{drawn.found[landing.role].name}: terminal {landing.terminal} with its escape has "
                              f"{resistance:.3f} ohm of wiring, a tenth of r_b + r_e is {limit:.3f} ohm")


def write(found, folder):
    drawn = build(found)
    check(drawn)
    path = Path(folder) / "lna.gds"
    path.parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.select_cell(drawn.cell.cell_index())
    drawn.layout.write(str(path), options)
    return path
