import klayout.db as db

from . import kit, tiles
from .tiles import CONT_IN_METAL, CONT_IN_POLY, CONT_SIZE, VIA_IN_METAL, VIA_SIZE
from .wiring import width_for

UNIT_GAP = 600  # Activ to Activ between units
POLY_TO_ACTIV = 220  # gate strap above the Activ
STRAP = CONT_SIZE + 2 * CONT_IN_POLY  # gate strap height
BUS_GAP = 300  # between the drain and source buses on Metal2
MIN_FINGER = 1000  # room for both buses over the Activ
PSD_OVER_ACTIV = 300
# A Metal2 bar over the gate strap, joined to its Metal1 at every unit, so that the gate's own resistance
# stays small from the middle, where the gate leaves, to the row's ends: 41 units of the strap's Metal1
# alone put about 13 ohm between M3's gate and its decoupler.
GATE_BAR = 2000  # height
GATE_BAR_TO_RAIL = 250  # Metal2 space to the row's rail, where a pMOS row's n-well tie leaves on Metal2


def columns(layout, unit):
    """Metal1 strips of the unit's diffusion contacts, left to right (source, drain, source)."""
    region = db.Region(unit.begin_shapes_rec(layout.layer(*kit.METAL1))).merged()
    return sorted((box.left, box.right) for box in (poly.bbox() for poly in region.each()))


def fingers(layout, unit):
    region = db.Region(unit.begin_shapes_rec(layout.layer(*kit.GATPOLY))).merged()
    return sorted((box.left, box.right) for box in (poly.bbox() for poly in region.each()))


def draw(sheet, array):
    layout = sheet.layout
    width = round(array.finger_width * 1000)
    if width < MIN_FINGER:
        raise ValueError(f"{array.name}: the tiler needs fingers of at least {MIN_FINGER / 1000:g} um")
    unit = kit.pcell(layout, array.kind, w=array.unit_width, l=array.length, ng=array.FINGERS)
    activ = unit.bbox_per_layer(layout.layer(*kit.ACTIV))
    strips, gates = columns(layout, unit), fingers(layout, unit)
    if len(strips) != array.FINGERS + 1 or len(gates) != array.FINGERS:
        raise RuntimeError(f"{array.name}: the kit's {array.kind} PCell drew {len(strips)} strips and {len(gates)} fingers")
    pitch = activ.width() + UNIT_GAP
    total = array.units + array.dummies
    strap_bottom = width + POLY_TO_ACTIV
    strap_top = strap_bottom + STRAP
    gate_y = strap_bottom + CONT_IN_POLY - CONT_IN_METAL
    via_y = gate_y + CONT_IN_METAL + CONT_SIZE // 2  # a Via1 in the middle of the strap's Metal1
    bar_bottom = via_y - VIA_SIZE // 2 - 5
    rail_bottom = max(strap_top + 800, bar_bottom + GATE_BAR + GATE_BAR_TO_RAIL)
    half = width // 2

    def x0(slot):
        return slot * pitch

    # units and dummies
    for slot in range(total):
        sheet.place(unit, x0(slot), 0)
        for left, right in gates:
            sheet.box(kit.GATPOLY, x0(slot) + left, width, x0(slot) + right, strap_top)

    # gate straps: one across the units, one for each dummy
    middles = [(left + right) // 2 for left, right in gates]
    reach = CONT_SIZE // 2 + CONT_IN_POLY
    for first, last in ((0, 1), (1, total - 1), (total - 1, total)):
        left, right = x0(first) + middles[0] - reach, x0(last - 1) + middles[-1] + reach
        sheet.box(kit.GATPOLY, left, strap_bottom, right, strap_top)
        for slot in range(first, last):
            for middle in middles:
                sheet.box(kit.CONT, x0(slot) + middle - CONT_SIZE // 2, strap_bottom + CONT_IN_POLY,
                          x0(slot) + middle + CONT_SIZE // 2, strap_bottom + CONT_IN_POLY + CONT_SIZE)
        if last - first == 1:  # a dummy's strap also joins its strips
            left, right = x0(first) + strips[0][0], x0(first) + strips[-1][1]
        sheet.box(kit.METAL1, left, strap_bottom + CONT_IN_POLY - CONT_IN_METAL, right,
                  strap_bottom + CONT_IN_POLY + CONT_SIZE + CONT_IN_METAL)
    if array.kind == "pmos":
        # one pSD over the row, so the units' own pSD leaves no narrow notch
        implant = db.Box(0, 0, x0(total) - UNIT_GAP, width).enlarged(PSD_OVER_ACTIV, PSD_OVER_ACTIV)
        sheet.box(kit.PSD, implant.left, implant.bottom, implant.right, implant.top)

    # drain and source buses on Metal2 over the Activ
    drain = (half + BUS_GAP // 2, width)
    source = (0, half - BUS_GAP // 2)
    taps = {"d": array.units * (len(strips) // 2), "s": array.units * ((len(strips) + 1) // 2)}
    for terminal, (low, high) in (("d", drain), ("s", source)):
        if high - low < width_for(kit.METAL2, array.current_of(terminal)):
            raise ValueError(f"{array.name}: a {(high - low) / 1000:g} um Metal2 bus can't carry "
                             f"{array.current_of(terminal):g} mA on '{terminal}'; widen the fingers")
    for slot in range(1, total - 1):
        for n, (left, right) in enumerate(strips):
            terminal = "d" if n % 2 else "s"
            low, high = drain if n % 2 else source
            middle = x0(slot) + (left + right) // 2
            patch = db.Box(middle - VIA_SIZE // 2 - VIA_IN_METAL, low, middle + VIA_SIZE // 2 + VIA_IN_METAL, high)
            sheet.stack(terminal, patch, 1, 2, array.current_of(terminal) / taps[terminal])
            sheet.tap(terminal, kit.METAL1, middle, (low + high) // 2)
    row_left, row_right = x0(1), x0(total - 1) - UNIT_GAP
    sheet.pin("d", kit.METAL2, row_left, drain[0], row_right, drain[1])
    sheet.pin("s", kit.METAL2, row_left, source[0], row_right, source[1])
    # the gate bar: Via1 at each unit's middle, between its fingers
    bar_left, bar_right = x0(1) + middles[0] - reach, x0(total - 2) + middles[-1] + reach
    sheet.box(kit.METAL2, bar_left, bar_bottom, bar_right, bar_bottom + GATE_BAR)
    for slot in range(1, total - 1):
        x = x0(slot) + (middles[0] + middles[-1]) // 2
        sheet.box(kit.VIA1, x - VIA_SIZE // 2, via_y - VIA_SIZE // 2, x + VIA_SIZE // 2, via_y + VIA_SIZE // 2)
    sheet.pin("g", kit.METAL1, x0(1) + middles[0] - reach, gate_y, x0(total - 2) + middles[-1] + reach, gate_y + CONT_SIZE + 2 * CONT_IN_METAL)

    # dummies: strips joined to their strap, which runs out to the rail
    for slot, outward in ((0, -1), (total - 1, 1)):
        for left, right in strips:
            sheet.box(kit.METAL1, x0(slot) + left, 0, x0(slot) + right, strap_top)
        edge = x0(slot) + (strips[0][0] if outward < 0 else strips[-1][1])
        sheet.box(kit.METAL1, edge - outward * 160, gate_y, edge, rail_bottom + 200)
    return rail_bottom


def tile(layout, array):
    sheet = tiles.Sheet(layout, array.name)
    rail_bottom = draw(sheet, array)
    content = sheet.cell.bbox()
    if array.kind == "nmos":
        # The ring's top side is the dummies' rail.
        inner = db.Box(content.left - tiles.RING_GAP, content.bottom - tiles.RING_GAP, content.right + tiles.RING_GAP, rail_bottom)
        sheet.ptap_ring(inner)
    else:
        tap = kit.pcell(layout, "ntap1", w=(content.width()) / 1000, l=tiles.TAP_WIDTH / 1000)
        sheet.place(tap, content.left, rail_bottom)
        sheet.box(kit.METAL1, content.left, rail_bottom, content.right, rail_bottom + tiles.TAP_WIDTH)
        sheet.pin("vdd", kit.METAL1, content.left + 80, rail_bottom + 80, content.right - 80, rail_bottom + tiles.TAP_WIDTH - 80)
        well = sheet.cell.bbox().enlarged(tiles.NWELL_OVER_PACTIV, tiles.NWELL_OVER_PACTIV)
        sheet.box(kit.NWELL, well.left, well.bottom, well.right, well.top)
        sheet.ptap_ring(well.enlarged(tiles.NWELL_TO_PTAP + 300, tiles.NWELL_TO_PTAP + 300))
    return sheet
