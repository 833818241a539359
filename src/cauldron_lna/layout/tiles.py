import klayout.db as db

from . import kit
from .wiring import Wiring, cuts_for

# rule values and every length here in nm
CONT_SIZE, CONT_SPACE = 160, 200
CONT_IN_POLY, CONT_IN_METAL = 70, 50
VIA_SIZE, VIA_SPACE, VIA_IN_METAL = 190, 290, 50
METALS = [kit.METAL1, kit.METAL2, kit.METAL3, kit.METAL4, kit.METAL5]
VIAS = [kit.VIA1, kit.VIA2, kit.VIA3, kit.VIA4]
ACTIV_SPACE = 210
NWELL_OVER_PACTIV = 310
NWELL_TO_PTAP = 310  # NWell to an outer pSD-Activ tie, with margin
RING_WIDTH = 1000
PSD_OVER_ACTIV = 30
TAP_WIDTH = 1000  # an ntap1 under 1 um breaks NBL.a
RING_GAP = 1200  # from the content to the ring's inner edge


def grid(value, step=5):
    return step * round(value / step)


class Sheet:
    """The top cell of an array, with the drawing helpers the tilers share."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.wiring = {}  # terminal: Wiring

    def layer(self, spec):
        return self.layout.layer(*spec)

    def box(self, spec, x1, y1, x2, y2):
        box = db.Box(grid(min(x1, x2)), grid(min(y1, y2)), grid(max(x1, x2)), grid(max(y1, y2)))
        self.cell.shapes(self.layer(spec)).insert(box)
        return box

    def place(self, child, x, y, turn=db.Trans.R0):
        self.cell.insert(db.CellInstArray(child.cell_index(), db.Trans(turn, grid(x), grid(y))))

    def cuts(self, spec, box, size, space, inset):
        """An array of square cuts of one size, centred in box shrunk by inset; none if it does not fit."""
        inner = box.enlarged(-inset, -inset)
        if inner.width() < size or inner.height() < size:
            return 0
        pitch = size + space
        nx, ny = (inner.width() - size) // pitch + 1, (inner.height() - size) // pitch + 1
        x0 = inner.left + (inner.width() - (nx - 1) * pitch - size) // 2
        y0 = inner.bottom + (inner.height() - (ny - 1) * pitch - size) // 2
        for i in range(nx):
            for j in range(ny):
                self.box(spec, x0 + i * pitch, y0 + j * pitch, x0 + i * pitch + size, y0 + j * pitch + size)
        return nx * ny

    def vias(self, box, lower, upper, least=1):
        """Metal from index lower to index upper (1 is Metal1) over box, with at least least cuts at each step."""
        for index in range(lower, upper + 1):
            self.box(METALS[index - 1], box.left, box.bottom, box.right, box.top)
        for index in range(lower, upper):
            made = self.cuts(VIAS[index - 1], box, VIA_SIZE, VIA_SPACE, VIA_IN_METAL)
            if made < least:
                raise ValueError(f"room for {made} via cuts in {box}, not the {least} its current needs")

    def pin(self, name, spec, x1, y1, x2, y2):
        """A pin shape and its net label over drawn metal of the top cell; the label is the terminal's feed."""
        box = self.bar(name, spec, x1, y1, x2, y2)
        self.box((spec[0], kit.PIN), x1, y1, x2, y2)
        self.cell.shapes(self.layout.layer(spec[0], kit.LABEL)).insert(db.Text(name, db.Trans(box.center().to_v())))
        self.route(name).feed = (spec, box.center())

    # TERMINAL WIRING
    def route(self, terminal):
        return self.wiring.setdefault(terminal, Wiring(terminal))

    def bar(self, terminal, spec, x1, y1, x2, y2):
        """Metal that carries a terminal's current."""
        box = self.box(spec, x1, y1, x2, y2)
        self.route(terminal).bars.append((spec, box))
        return box

    def tap(self, terminal, spec, x, y):
        """Where one unit draws its share of the terminal's current."""
        self.route(terminal).taps.append((spec, db.Point(grid(x), grid(y))))

    def stack(self, terminal, box, lower, upper, current=0.0):
        """vias() for a terminal's current: each metal is a bar, each cut array holds current mA."""
        self.vias(box, lower, upper, cuts_for(current))
        route = self.route(terminal)
        for index in range(lower, upper + 1):
            route.bars.append((METALS[index - 1], box))
        for index in range(lower, upper):
            route.vias.append((VIAS[index - 1], box))

    def ptap_ring(self, inner=None, width=RING_WIDTH):
        """A ring of ptap1 bars around inner (by default RING_GAP outside all drawn so far), joined on Metal1,
        with the pin vss. Returns inner."""
        if inner is None:
            inner = self.cell.bbox().enlarged(RING_GAP, RING_GAP)
        outer = inner.enlarged(width, width)
        span = outer.width()
        # Bars meet at the corners with an Activ gap, so no two bars' contacts come closer than the rule.
        side = inner.height() - 2 * ACTIV_SPACE
        bars = [(outer.left, outer.bottom, span, width), (outer.left, inner.top, span, width),
                (outer.left, inner.bottom + ACTIV_SPACE, width, side), (inner.right, inner.bottom + ACTIV_SPACE, width, side)]
        for x, y, w, h in bars:
            self.place(kit.pcell(self.layout, "ptap1", w=w / 1000, l=h / 1000), x, y)
        implant = db.Region(outer.enlarged(PSD_OVER_ACTIV, PSD_OVER_ACTIV)) - db.Region(inner.enlarged(-PSD_OVER_ACTIV, -PSD_OVER_ACTIV))
        self.cell.shapes(self.layer(kit.PSD)).insert(implant)
        metal = db.Region(outer) - db.Region(inner)
        self.cell.shapes(self.layer(kit.METAL1)).insert(metal.sized(-80))
        self.pin("vss", kit.METAL1, outer.left + 80, outer.bottom + 80, outer.right - 80, outer.bottom + width - 80)
        return inner
