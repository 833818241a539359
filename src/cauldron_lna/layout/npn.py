import klayout.db as db

from . import kit, tiles
from .wiring import width_for

PITCH = 5800  # unit to unit: the PCells' Activ rings coincide on the shared wall
ROW_PITCH = 6210  # row to row, the same for the rings' top and bottom walls

# the PCell's own metal, about its origin (checked against the drawn variant in draw())
EMITTER_M2 = db.Box(-925, -785, 925, 770)
EMITTER_M1 = db.Box(-350, -785, 350, 770)
COLLECTOR_M1 = db.Box(-925, 1010, 925, 1250)
BASE_M1 = db.Box(-975, -1260, 975, -1020)

# Each terminal climbs from its row bar to a layer of its own through a via stack at every unit, so no
# feed via carries a whole row: bases to Metal3, collectors to Metal4, emitters to Metal5.
BASE_BAND = (-2400, -1400)  # the base's Metal2 bar and Metal3 strap, 615 nm below the emitter's bar
COLLECTOR_BAND = (1010, 2510)  # the collector's Metal1 bar and Metal4 strap
EMITTER_PAD = db.Box(-900, -785, 900, 545)  # each unit's stack from its emitter up to Metal5
EMITTER_STRIP = (-1200, 800)  # the emitters' Metal5 strip of a row, clear of the base and collector straps
COLLECTOR_PAD = (-925, 925, 1260)  # left, right and bottom of each unit's collector stack, which runs to the band's top
SPINE = 1500  # least width of the base's Metal3, the collector's Metal4 and the emitters' Metal5 spine
SPINE_GAP = 250  # between the base and the collector spine, which stand on either side of the middle wall
UNIT_RB_RE = 136.5  # ohm, rbx + rbi + re of one Nx=1 unit in the kit's typical HBT model
DUMMY_REACH = 250  # a dummy's plate stops this far past its centre, short of the emitter window
RING_OVERLAP = 300  # a dummy's plate runs this far into the ring's Metal1


def check_unit(layout, unit):
    """Refuse a PCell variant whose metal is not where the wiring expects it."""
    def boxes(spec):
        region = db.Region(unit.begin_shapes_rec(layout.layer(*spec))).merged()
        return sorted((poly.bbox() for poly in region.each()), key=lambda box: box.bottom)

    metal1, metal2 = boxes(kit.METAL1), boxes(kit.METAL2)
    if metal2 != [EMITTER_M2] or metal1 != [BASE_M1, EMITTER_M1, COLLECTOR_M1]:
        raise RuntimeError(f"the kit's npn13G2 PCell drew Metal1 {metal1} and Metal2 {metal2}, not the expected unit")


def spine_share(array):
    """The most of a terminal's current that one half of a spine carries: the rows on one side of the feed."""
    rows = array.rows
    below = sum(count for row, count in enumerate(rows) if 2 * row < len(rows) - 1)
    above = sum(count for row, count in enumerate(rows) if 2 * row > len(rows) - 1)
    return max(below, above) / array.units


def spine(array):
    """The wall nearest the middle of the widest row, and the width of the spines beside it."""
    middle = (2 * (max(array.rows) // 2) + 1) * PITCH // 2
    share = spine_share(array)
    width = max(SPINE, width_for(kit.METAL4, share * array.current_of("c")), width_for(kit.METAL3, share * array.current_of("b")),
                width_for(kit.METAL5, share * array.current_of("e")))
    # Each spine must keep the wide-metal space Mn.e from the neighbouring units' pads on its layer.
    if SPINE_GAP // 2 + width + kit.rule("Mn_e") > PITCH // 2 + COLLECTOR_PAD[0]:
        raise ValueError(f"{array.name}: a spine of {width / 1000:g} um does not fit between the units' pads")
    return middle, width


def draw(sheet, array):
    """Units, dummies, row bars, straps and spines; returns each row's (y, left dummy x, right dummy x)."""
    layout = sheet.layout
    unit = kit.pcell(layout, "npn13G2", Nx=1)
    check_unit(layout, unit)
    rows = array.rows
    middle, width = spine(array)
    spans = {"b": (middle - SPINE_GAP // 2 - width, middle - SPINE_GAP // 2),
             "c": (middle + SPINE_GAP // 2, middle + SPINE_GAP // 2 + width),
             "e": (middle - width // 2, middle + width // 2)}
    share = {terminal: array.current_of(terminal) / array.units for terminal in ("b", "c", "e")}
    placed = []

    def reach(terminal, left, right):
        """A row's strap, run on where it must to meet its spine (a row of one unit ends short of any wall)."""
        return min(left, spans[terminal][0]), max(right, spans[terminal][1])

    for row, count in enumerate(rows):
        y = row * ROW_PITCH
        total = count + 2

        def x0(slot):
            return slot * PITCH

        # Never turn or mirror the PCell: Magic loses an npn13G2 whose base starts at a slanted edge.
        for slot in range(total):
            sheet.place(unit, x0(slot), y)
        first, last = x0(1), x0(total - 2)

        # bases: each base strip stretched down under the row's Metal2 bar and Metal3 strap
        low, high = y + BASE_BAND[0], y + BASE_BAND[1]
        for slot in range(1, total - 1):
            left, right = x0(slot) + BASE_M1.left, x0(slot) + BASE_M1.right
            sheet.bar("b", kit.METAL1, left, low, right, y + BASE_M1.top)
            sheet.stack("b", db.Box(left, low, right, high), 1, 3, share["b"])
            sheet.tap("b", kit.METAL1, x0(slot), y + BASE_M1.center().y)
        left, right = reach("b", first + BASE_M1.left, last + BASE_M1.right)
        for spec in (kit.METAL2, kit.METAL3):
            sheet.bar("b", spec, left, low, right, high)

        # emitters: the row's Metal2 bar over the units' own, and each unit's stack up to Metal5
        sheet.bar("e", kit.METAL2, first + EMITTER_M2.left, y + EMITTER_M2.bottom, last + EMITTER_M2.right, y + EMITTER_M2.top)
        for slot in range(1, total - 1):
            sheet.stack("e", EMITTER_PAD.moved(x0(slot), y), 2, 5, share["e"])
            sheet.tap("e", kit.METAL2, x0(slot), y)

        # collectors: the row's Metal1 bar and Metal4 strap, joined at each unit
        low, high = y + COLLECTOR_BAND[0], y + COLLECTOR_BAND[1]
        left, right = reach("c", first + COLLECTOR_M1.left, last + COLLECTOR_M1.right)
        for spec in (kit.METAL1, kit.METAL4):
            sheet.bar("c", spec, left, low, right, high)
        for slot in range(1, total - 1):
            left, right, bottom = COLLECTOR_PAD
            sheet.stack("c", db.Box(x0(slot) + left, y + bottom, x0(slot) + right, high), 1, 4, share["c"])
            sheet.tap("c", kit.METAL1, x0(slot), y + COLLECTOR_M1.center().y)
        left, right = reach("e", first + EMITTER_PAD.left, last + EMITTER_PAD.right)
        sheet.bar("e", kit.METAL5, left, y + EMITTER_STRIP[0], right, y + EMITTER_STRIP[1])
        placed.append((y, x0(0), x0(total - 1)))

    # Spines join the rows, with the pins and so the feeds at their middles. The base and the collector
    # spine stand on either side of the middle wall, so neither lies over the other.
    top = (len(rows) - 1) * ROW_PITCH
    sheet.pin("b", kit.METAL3, spans["b"][0], BASE_BAND[0], spans["b"][1], top + BASE_BAND[1])
    sheet.pin("c", kit.METAL4, spans["c"][0], COLLECTOR_BAND[0], spans["c"][1], top + COLLECTOR_BAND[1])
    sheet.pin("e", kit.METAL5, spans["e"][0], EMITTER_STRIP[0], spans["e"][1], top + EMITTER_STRIP[1])
    return placed


def wiring_limit(array):
    """The most effective wiring resistance a terminal may add: a tenth of the array's own r_b + r_e, in ohm."""
    return UNIT_RB_RE / array.units / 10


def tile(layout, array):
    if array.dummies != 2 * len(array.rows):
        raise ValueError(f"{array.name}: the npn tiler draws one dummy at each end of a row")
    sheet = tiles.Sheet(layout, array.name)
    placed = draw(sheet, array)
    inner = sheet.ptap_ring()
    # dummies: collector and emitter under one Metal1 plate, out to the ring's side, with the base left open
    for y, left_dummy, right_dummy in placed:
        low, high = y + EMITTER_M1.bottom, y + COLLECTOR_M1.top
        sheet.box(kit.METAL1, inner.left - RING_OVERLAP, low, left_dummy - DUMMY_REACH, high)
        sheet.box(kit.METAL1, right_dummy + DUMMY_REACH, low, inner.right + RING_OVERLAP, high)
    return sheet
