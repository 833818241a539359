import math

import klayout.db as db

from . import kit, tiles

MIM = (36, 0)
VMIM = (129, 0)

# MIM rules (the kit's rule values Mim_a to Mim_g; the DRC decks run a to h)
MIM_SPACE = 600  # Mim.b; the squares' own Metal5 (Mim.c, 0.6 um) then overlaps, so the sheet is whole
MIM_IN_METAL5 = 600  # Mim.c
MIM_AREA_MIN = 1.3  # Mim.f, um2
MIM_AREA_MAX = 5625.0  # Mim.g, um2
PIN_DEPTH = 2000  # each pin strip beyond the Metal5 sheet; more than TM1.a (1.64 um)


def grid_shape(units):
    """(columns, rows) of the block: as square as the count allows."""
    columns = math.ceil(math.sqrt(units))
    return columns, math.ceil(units / columns)


def unit_cell(layout, array):
    """The kit's cmim for one square, checked to be drawn exactly side x side."""
    side = round(array.side * 1000)
    # The PCell draws from w and l alone (setupParams); Calculate only steers the CDF callbacks, which a script does not
    # run. 'w&l' says so, and is the kit's default.
    unit = kit.pcell(layout, "cmim", w=array.side, l=array.side, Calculate="w&l")
    mim = db.Region(unit.begin_shapes_rec(layout.layer(*MIM))).merged()
    if mim.count() != 1 or not mim.is_box() or mim.bbox() != db.Box(0, 0, side, side):
        raise RuntimeError(f"{array.name}: the kit's cmim drew MIM {mim.bbox()}, not a {array.side:g} um square at the origin")
    area = array.side**2
    if not MIM_AREA_MIN <= area <= MIM_AREA_MAX:
        raise ValueError(f"{array.name}: a {array.side:g} um square has {area:g} um2 of MIM, outside Mim.f/Mim.g "
                         f"({MIM_AREA_MIN:g} to {MIM_AREA_MAX:g} um2)")
    metal5 = unit.bbox_per_layer(layout.layer(*kit.METAL5))
    if metal5 != db.Box(0, 0, side, side).enlarged(MIM_IN_METAL5, MIM_IN_METAL5):
        raise RuntimeError(f"{array.name}: the kit's cmim drew Metal5 {metal5}, not the MIM grown by {MIM_IN_METAL5} nm")
    if db.Region(unit.begin_shapes_rec(layout.layer(*VMIM))).is_empty():
        raise RuntimeError(f"{array.name}: the kit's cmim drew no Vmim")
    return unit, side


def draw(sheet, array):
    layout = sheet.layout
    unit, side = unit_cell(layout, array)
    top_metal = unit.bbox_per_layer(layout.layer(*kit.TOPMETAL1))  # the square's top-plate TopMetal1 over its Vmim
    columns, rows = grid_shape(array.units)
    pitch = side + MIM_SPACE

    # Rows fill from the bottom; only the top row may be short, and it is left-aligned.
    counts = [min(columns, array.units - row * columns) for row in range(rows)]
    for row, count in enumerate(counts):
        for column in range(count):
            sheet.place(unit, column * pitch, row * pitch)

    def right(count):  # the MIM's right edge of a row of count squares
        return (count - 1) * pitch + side

    # Bottom plates: one Metal5 sheet, a box a row; neighbouring rows overlap, as the MIM space is under 2 Mim.c.
    for row, count in enumerate(counts):
        sheet.box(kit.METAL5, -MIM_IN_METAL5, row * pitch - MIM_IN_METAL5,
                  right(count) + MIM_IN_METAL5, row * pitch + side + MIM_IN_METAL5)

    # Top plates: one TopMetal1 sheet over every square's TopMetal1 and the gaps between them, so no slot under TM1.b
    # is left. Its edges run inside the MIM or cross MIM edges square on (Mim.e).
    for row, count in enumerate(counts):
        bottom = row * pitch + top_metal.bottom if row == 0 else (row - 1) * pitch + top_metal.top
        sheet.box(kit.TOPMETAL1, top_metal.left, bottom, (count - 1) * pitch + top_metal.right, row * pitch + top_metal.top)

    # Pins: bot on a Metal5 strip below the sheet, top on a TopMetal1 strip above it, each as wide as its row.
    sheet_bottom = -MIM_IN_METAL5
    sheet_top = (rows - 1) * pitch + side + MIM_IN_METAL5
    sheet.pin("bot", kit.METAL5, -MIM_IN_METAL5, sheet_bottom - PIN_DEPTH, right(counts[0]) + MIM_IN_METAL5, sheet_bottom)
    top_left, top_right = top_metal.left, (counts[-1] - 1) * pitch + top_metal.right
    sheet.box(kit.TOPMETAL1, top_left, (rows - 1) * pitch + top_metal.top, top_right, sheet_top)
    sheet.pin("top", kit.TOPMETAL1, top_left, sheet_top, top_right, sheet_top + PIN_DEPTH)


def tile(layout, array):
    if array.kind != "cmim":
        raise ValueError(f"{array.name}: the cmim tiler can't draw kind {array.kind!r}")
    sheet = tiles.Sheet(layout, array.name)
    draw(sheet, array)
    sheet.ptap_ring()
    return sheet
