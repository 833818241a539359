import math
from dataclasses import dataclass, field

import klayout.db as db
import numpy as np

from ..arrays import CARRIERS
from . import kit

# high-end extraction corner of the kit's Magic rules (ihp-sg13g2-extract.tech)
SHEET = {kit.METAL1: 0.135, kit.METAL2: 0.103, kit.METAL3: 0.103, kit.METAL4: 0.103, kit.METAL5: 0.103}  # ohm/sq
CUT = {kit.VIA1: 20.0, kit.VIA2: 20.0, kit.VIA3: 20.0, kit.VIA4: 20.0}  # ohm a cut

# the kit's DC current ratings
RATING = {kit.METAL1: 1.0, kit.METAL2: 2.0, kit.METAL3: 2.0, kit.METAL4: 2.0, kit.METAL5: 2.0}  # mA/um
CUT_RATING = 0.4  # mA a Via cut

BELOW = {kit.VIA1: kit.METAL1, kit.VIA2: kit.METAL2, kit.VIA3: kit.METAL3, kit.VIA4: kit.METAL4}
ABOVE = {kit.VIA1: kit.METAL2, kit.VIA2: kit.METAL3, kit.VIA3: kit.METAL4, kit.VIA4: kit.METAL5}
NAMES = {kit.METAL1: "Metal1", kit.METAL2: "Metal2", kit.METAL3: "Metal3", kit.METAL4: "Metal4", kit.METAL5: "Metal5",
         kit.VIA1: "Via1", kit.VIA2: "Via2", kit.VIA3: "Via3", kit.VIA4: "Via4"}


class WiringError(ValueError):
    pass


@dataclass
class Wiring:
    """What a terminal's current flows through: metal bars, via arrays, one tap a unit and the feed point."""
    terminal: str
    bars: list = field(default_factory=list)  # (metal, Box)
    vias: list = field(default_factory=list)  # (via layer, Box)
    taps: list = field(default_factory=list)  # (metal, Point)
    feed: tuple = None  # (metal, Point)
    carries: str = ""  # the terminal whose stated current this net carries, if not its own


@dataclass
class Solution:
    resistance: float  # ohm, mean drop at the taps for 1 A into the feed, each tap drawing an equal share
    segments: list  # (metal, Box of the bar, width in nm, share of the terminal current)
    cuts: list  # (via layer, Box, cuts, share of the terminal current)
    network: list  # (node, node, ohm) of every resistor, nodes numbered from 1, the feed 0
    taps: list  # the node of each tap, in the order of Wiring.taps


def count_cuts(cell, spec, box):
    """Cut shapes of one via layer wholly inside box, over the cell and everything placed in it."""
    layout = cell.layout()
    shapes = db.Region(cell.begin_shapes_rec(layout.layer(*spec)))
    return shapes.inside(db.Region(box)).count()


def drawn(cell, spec, box):
    """Whether the cell's own and placed shapes of one layer cover box."""
    layout = cell.layout()
    covered = db.Region(cell.begin_shapes_rec(layout.layer(*spec))).merged()
    return (db.Region(box) - covered).is_empty()


def solve(cell, wiring):
    """The terminal's network of bar segments and via arrays, solved for equal tap currents."""
    if wiring.feed is None:
        raise WiringError(f"terminal {wiring.terminal}: no feed point")
    if not wiring.taps:
        raise WiringError(f"terminal {wiring.terminal}: no taps")
    for spec, box in wiring.bars:
        if spec not in SHEET:
            raise WiringError(f"terminal {wiring.terminal}: no sheet resistance for layer {spec}")
        if not drawn(cell, spec, box):
            raise WiringError(f"terminal {wiring.terminal}: the {NAMES[spec]} bar {box} is not drawn")

    parent = {}

    def find(key):
        parent.setdefault(key, key)
        while parent[key] != key:
            parent[key] = parent[parent[key]]
            key = parent[key]
        return key

    def join(a, b):
        parent[find(a)] = find(b)

    # points on each bar: (position along its axis, node key)
    points = [[] for _ in wiring.bars]

    def attach(spec, point, key, what):
        found = False
        for index, (bar_spec, box) in enumerate(wiring.bars):
            if bar_spec == spec and box.contains(point):
                along = point.x if box.width() >= box.height() else point.y
                points[index].append((along, key))
                found = True
        if not found:
            raise WiringError(f"terminal {wiring.terminal}: {what} at {point} is on no {NAMES.get(spec, spec)} bar")

    for n, (spec, point) in enumerate(wiring.taps):
        attach(spec, point, ("tap", n), "tap")
    attach(wiring.feed[0], wiring.feed[1], ("feed",), "the feed")
    resistors = []  # (node, node, ohm, what)
    for n, (spec, box) in enumerate(wiring.vias):
        if spec not in CUT:
            raise WiringError(f"terminal {wiring.terminal}: layer {spec} is not a via")
        cuts = count_cuts(cell, spec, box)
        if cuts == 0:
            raise WiringError(f"terminal {wiring.terminal}: no {NAMES[spec]} cut in {box}")
        attach(BELOW[spec], box.center(), ("below", n), f"{NAMES[spec]} array")
        attach(ABOVE[spec], box.center(), ("above", n), f"{NAMES[spec]} array")
        resistors.append((("below", n), ("above", n), CUT[spec] / cuts, ("via", n, cuts)))
    # bars of one layer that touch meet at the middle of their common part
    for i, (spec_i, box_i) in enumerate(wiring.bars):
        for j in range(i + 1, len(wiring.bars)):
            spec_j, box_j = wiring.bars[j]
            if spec_i == spec_j and box_i.touches(box_j):
                middle = db.Point((max(box_i.left, box_j.left) + min(box_i.right, box_j.right)) // 2,
                                  (max(box_i.bottom, box_j.bottom) + min(box_i.top, box_j.top)) // 2)
                attach(spec_i, middle, ("meet", i, j), "a junction")

    for index, (spec, box) in enumerate(wiring.bars):
        width = min(box.width(), box.height())
        ordered = sorted(points[index], key=lambda item: item[0])
        for (a_at, a_key), (b_at, b_key) in zip(ordered, ordered[1:]):
            if b_at == a_at:
                join(a_key, b_key)
            else:
                ohms = SHEET[spec] * (b_at - a_at) / width
                resistors.append((a_key, b_key, ohms, ("bar", index, a_at, b_at)))
        for _, key in ordered:
            find(key)

    # nodes reached from the feed
    nodes = {find(key) for key in list(parent)}
    linked = {node: set() for node in nodes}
    for a, b, _, _ in resistors:
        linked[find(a)].add(find(b))
        linked[find(b)].add(find(a))
    feed = find(("feed",))
    reached, frontier = {feed}, [feed]
    while frontier:
        for other in linked[frontier.pop()]:
            if other not in reached:
                reached.add(other)
                frontier.append(other)
    taps = [find(("tap", n)) for n in range(len(wiring.taps))]
    if any(tap not in reached for tap in taps):
        raise WiringError(f"terminal {wiring.terminal}: a tap is not joined to the feed")

    # nodal analysis, the feed at 0 V, each tap drawing 1/N A
    index = {node: k for k, node in enumerate(sorted(reached - {feed}, key=str))}
    size = len(index)
    conductance = np.zeros((size, size))
    drawn_current = np.zeros(size)
    for a, b, ohms, _ in resistors:
        a, b = find(a), find(b)
        if a == b or a not in reached:
            continue
        for p, q in ((a, b), (b, a)):
            if p in index:
                conductance[index[p], index[p]] += 1 / ohms
                if q in index:
                    conductance[index[p], index[q]] -= 1 / ohms
    for tap in taps:
        if tap != feed:
            drawn_current[index[tap]] += 1 / len(taps)
    voltage = np.linalg.solve(conductance, drawn_current) if size else np.zeros(0)

    def volts(node):
        return 0.0 if node == feed else voltage[index[node]]

    resistance = float(np.mean([volts(tap) for tap in taps]))
    number = {node: k + 1 for k, node in enumerate(index)}
    number[feed] = 0
    segments, cuts, network = [], [], []
    for a, b, ohms, what in resistors:
        a, b = find(a), find(b)
        if a in reached and a != b:
            network.append((number[a], number[b], ohms))
        share = abs(volts(a) - volts(b)) / ohms if a in reached else 0.0
        if what[0] == "bar":
            spec, box = wiring.bars[what[1]]
            segments.append((spec, box, min(box.width(), box.height()), share))
        else:
            spec, box = wiring.vias[what[1]]
            cuts.append((spec, box, what[2], share))
    return Solution(resistance, segments, cuts, network, [number[tap] for tap in taps])


@dataclass
class Rating:
    terminal: str
    what: str  # the bar or via array
    drawn: float  # um of width, or cuts
    needed: float
    unit: str

    @property
    def ok(self):
        return self.drawn >= self.needed - 1e-9


def ratings(cell, wiring, current):
    """Each bar segment's width and each via array's cut count against the share of current mA that it carries."""
    if not isinstance(current, (int, float)) or isinstance(current, bool) or not math.isfinite(current) or current < 0:
        raise WiringError(f"terminal {wiring.terminal}: current {current!r} mA is not a number of at least 0")
    solution = solve(cell, wiring)
    rows = []
    for spec, box, width, share in solution.segments:
        needed = share * current / RATING[spec]
        rows.append(Rating(wiring.terminal, f"{NAMES[spec]} bar {box}", width / 1000, needed, "um"))
    for spec, box, count, share in solution.cuts:
        needed = math.ceil(share * current / CUT_RATING - 1e-9)
        rows.append(Rating(wiring.terminal, f"{NAMES[spec]} array {box}", count, needed, "cuts"))
    return rows


def cuts_for(current):
    """Least cuts for current mA."""
    return max(1, math.ceil(current / CUT_RATING - 1e-9))


def width_for(spec, current):
    """Least width in nm for current mA on one metal, on the 5 nm grid."""
    return 5 * math.ceil(current / RATING[spec] * 1000 / 5 - 1e-9)


def check(array, sheet):
    """Ratings of every net that carries a stated current; a current-carrying terminal with no wiring fails."""
    for terminal in CARRIERS[array.kind]:
        route = sheet.wiring.get(terminal)
        if route is None or not route.taps:
            raise WiringError(f"{array.name}: terminal {terminal} carries {array.current_of(terminal):g} mA "
                              f"but the tiler recorded no wiring for it")
    rows = []
    for terminal, route in sheet.wiring.items():
        if route.taps:
            rows += ratings(sheet.cell, route, array.current_of(route.carries or terminal))
    return rows


def tightest(rows, unit):
    """The row of one unit (um or cuts) with the least margin, drawn over needed; None where nothing is needed."""
    loaded = [row for row in rows if row.unit == unit and row.needed > 0]
    return min(loaded, key=lambda row: row.drawn / row.needed) if loaded else None


def summary(array, sheet):
    """A line a net: stated current, effective resistance and the tightest bar and via array."""
    rows = check(array, sheet)
    lines = []
    for terminal, route in sheet.wiring.items():
        if not route.taps:
            continue
        own = [row for row in rows if row.terminal == terminal]
        current = array.current_of(route.carries or terminal)
        bar, cut = tightest(own, "um"), tightest(own, "cuts")
        bar_text = f"{bar.drawn:.2f} um for {bar.needed:.2f}" if bar else "-"
        cut_text = f"{cut.drawn:g} cuts for {cut.needed:g}" if cut else "-"
        resistance = solve(sheet.cell, route).resistance
        lines.append(f"{array.name:10} {terminal:3} {current:6.3f} mA {resistance:7.3f} ohm  bar {bar_text:22} via {cut_text}")
    return lines
