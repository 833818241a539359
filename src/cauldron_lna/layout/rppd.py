import klayout.db as db

from . import kit, tiles
from .wiring import width_for

POLYRES = (128, 0)  # the resistor body, as the kit's PCell marks it
SALBLOCK = (28, 0)
EXTBLOCK = (111, 0)

# Between neighbouring segments (SG13G2 layout rules, nm). Each segment's own SalBlock, pSD and
# EXTBlock stand apart, so the pitch is the widest of them plus its space rule.
SAL_SPACE = 420  # Sal.b
PSD_SPACE = 310  # pSD.b
EXTBLOCK_SPACE = 310  # EXTB.b, and EXTB.c to the neighbour's pSD
POLY_SPACE = 180  # Gat.b
BAR_REACH = 300  # a joining bar runs this far beyond its heads, away from the bodies


def segment(layout, array):
    """The kit's rppd for one segment, with its heads as (bottom, top) Metal1 boxes."""
    unit = kit.pcell(layout, "rppd", w=array.width, l=array.length, b=0, Calculate="R")
    bodies = list(db.Region(unit.begin_shapes_rec(layout.layer(*POLYRES))).merged().each())
    width, length = round(array.width * 1000), round(array.length * 1000)
    if len(bodies) != 1 or (bodies[0].bbox().width(), bodies[0].bbox().height()) != (width, length):
        drawn = ", ".join(f"{body.bbox().width()} x {body.bbox().height()} nm" for body in bodies)
        raise RuntimeError(f"{array.name}: the kit's rppd PCell drew a body of {drawn or 'nothing'}, "
                           f"not {width} x {length} nm")
    heads = sorted((poly.bbox() for poly in db.Region(unit.begin_shapes_rec(layout.layer(*kit.METAL1))).merged().each()),
                   key=lambda box: box.bottom)
    body = bodies[0].bbox()
    if len(heads) != 2 or not (heads[0].top <= body.bottom and heads[1].bottom >= body.top):
        raise RuntimeError(f"{array.name}: the kit's rppd PCell drew {len(heads)} Metal1 heads, not one at each end")
    return unit, heads


def pitch_of(layout, unit):
    """The least centre to centre step at which neighbours' layers keep their spaces."""
    def box(spec):
        return unit.bbox_per_layer(layout.layer(*spec))

    sal, psd, ext, poly = box(SALBLOCK), box(kit.PSD), box(EXTBLOCK), box(kit.GATPOLY)
    return max(sal.width() + SAL_SPACE, psd.width() + PSD_SPACE, ext.width() + EXTBLOCK_SPACE,
               poly.width() + POLY_SPACE, ext.right - psd.left + EXTBLOCK_SPACE, psd.right - ext.left + EXTBLOCK_SPACE)


def tile(layout, array):
    sheet = tiles.Sheet(layout, array.name)
    unit, (bottom, top) = segment(layout, array)
    pitch = pitch_of(layout, unit)
    total = array.units + array.dummies
    for slot in range(total):
        sheet.place(unit, slot * pitch, 0)

    def head(slot, end):
        box = top if end == "top" else bottom
        return box.moved(slot * pitch, 0)

    current = max(array.current_of("a"), array.current_of("b"))
    reach = max(BAR_REACH, width_for(kit.METAL1, current) - (top.top - top.bottom))

    def bar(first, last, end):
        """Metal1 joining the heads at one end of slots first..last, widened away from the bodies."""
        left, right = head(first, end), head(last, end)
        if end == "top":
            return db.Box(left.left, left.bottom, right.right, left.top + reach)
        return db.Box(left.left, left.bottom - reach, right.right, left.top)

    first, last = 1, array.units  # the units' slots; the dummies stand at 0 and total - 1
    if array.connection == "parallel":
        for name, end in (("a", "top"), ("b", "bottom")):
            box = bar(first, last, end)
            sheet.pin(name, kit.METAL1, box.left, box.bottom, box.right, box.top)
            for slot in range(first, last + 1):
                sheet.tap(name, kit.METAL1, head(slot, end).center().x, head(slot, end).center().y)
    else:
        # netlist.py's a, n1, n2, ..., b: the first segment runs up from a, and each segment's far
        # head meets the next one's, alternately at the top and at the bottom
        for k in range(array.units - 1):
            end = "top" if k % 2 == 0 else "bottom"
            box = bar(first + k, first + k + 1, end)
            node = f"n{k + 1}"
            sheet.bar(node, kit.METAL1, box.left, box.bottom, box.right, box.top)
            sheet.route(node).carries = "a"
            sheet.route(node).feed = (kit.METAL1, head(first + k, end).center())
            sheet.tap(node, kit.METAL1, head(first + k + 1, end).center().x, head(first + k + 1, end).center().y)
        box = bar(first, first, "bottom")
        sheet.pin("a", kit.METAL1, box.left, box.bottom, box.right, box.top)
        sheet.tap("a", kit.METAL1, head(first, "bottom").center().x, head(first, "bottom").center().y)
        far = "top" if (array.units - 1) % 2 == 0 else "bottom"
        box = bar(last, last, far)
        sheet.pin("b", kit.METAL1, box.left, box.bottom, box.right, box.top)
        sheet.tap("b", kit.METAL1, head(last, far).center().x, head(last, far).center().y)

    # the substrate ring, then each dummy's heads out to its side of the ring on Metal1
    inner = sheet.ptap_ring()
    reach = tiles.RING_WIDTH // 2
    for slot, edge in ((0, inner.left - reach), (total - 1, inner.right + reach)):
        for end in ("bottom", "top"):
            box = head(slot, end)
            sheet.box(kit.METAL1, min(box.left, edge), box.bottom, max(box.right, edge), box.top)
    return sheet
