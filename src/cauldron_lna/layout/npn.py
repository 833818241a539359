import klayout.db as db

from . import kit, tiles

PITCH = 5800  # unit to unit: the PCells' Activ rings coincide on the shared wall

# the PCell's own metal, about its origin (checked against the drawn variant in draw())
EMITTER_M2 = db.Box(-925, -785, 925, 770)
COLLECTOR_M1 = db.Box(-925, 1010, 925, 1250)
BASE_M1 = db.Box(-975, -1260, 975, -1020)

COLLECTOR_TOP = 2510  # the collector bar is COLLECTOR_M1.bottom to here: 1.5 um of Metal1
BASE_BAR = (-2400, -1400)  # the base's Metal2 bar, 1.0 um wide and 615 nm below the emitter's, for little b-e coupling
DUMMY_REACH = 250  # a dummy's plate stops this far past its centre, short of the emitter window
RING_OVERLAP = 300  # a dummy's plate runs this far into the ring's Metal1


def check_unit(layout, unit):
    """Refuse a PCell variant whose metal is not where the wiring expects it."""
    def boxes(spec):
        region = db.Region(unit.begin_shapes_rec(layout.layer(*spec))).merged()
        return sorted((poly.bbox() for poly in region.each()), key=lambda box: box.bottom)

    metal1, metal2 = boxes(kit.METAL1), boxes(kit.METAL2)
    if metal2 != [EMITTER_M2] or len(metal1) != 3 or metal1[0] != BASE_M1 or metal1[2] != COLLECTOR_M1:
        raise RuntimeError(f"the kit's npn13G2 PCell drew Metal1 {metal1} and Metal2 {metal2}, not the expected unit")


def draw(sheet, array):
    """Units, dummies and the buses; returns the x of the left and the right dummy."""
    layout = sheet.layout
    unit = kit.pcell(layout, "npn13G2", Nx=1)
    check_unit(layout, unit)
    total = array.units + array.dummies

    def x0(slot):
        return slot * PITCH

    # Never turn or mirror the PCell: Magic loses an npn13G2 whose base starts at a slanted edge.
    for slot in range(total):
        sheet.place(unit, x0(slot), 0)

    first, last = x0(1), x0(total - 2)
    # bases: each base strip stretched down to a Via1 array under the Metal2 bar
    low, high = BASE_BAR
    for slot in range(1, total - 1):
        left, right = x0(slot) + BASE_M1.left, x0(slot) + BASE_M1.right
        sheet.box(kit.METAL1, left, low, right, BASE_M1.top)
        sheet.vias(db.Box(left, low, right, high), 1, 2)
    sheet.pin("b", kit.METAL2, first + BASE_M1.left, low, last + BASE_M1.right, high)
    sheet.pin("e", kit.METAL2, first + EMITTER_M2.left, EMITTER_M2.bottom, last + EMITTER_M2.right, EMITTER_M2.top)
    sheet.pin("c", kit.METAL1, first + COLLECTOR_M1.left, COLLECTOR_M1.bottom, last + COLLECTOR_M1.right, COLLECTOR_TOP)
    return x0(0), x0(total - 1)


def tile(layout, array):
    if array.dummies != 2:
        raise ValueError(f"{array.name}: the npn tiler draws one dummy at each end")
    sheet = tiles.Sheet(layout, array.name)
    left_dummy, right_dummy = draw(sheet, array)
    inner = sheet.ptap_ring()
    # dummies: collector, base and emitter under one Metal1 plate, out to the ring's side
    low, high = BASE_M1.bottom, COLLECTOR_M1.top
    sheet.box(kit.METAL1, inner.left - RING_OVERLAP, low, left_dummy - DUMMY_REACH, high)
    sheet.box(kit.METAL1, right_dummy + DUMMY_REACH, low, inner.right + RING_OVERLAP, high)
    return sheet
