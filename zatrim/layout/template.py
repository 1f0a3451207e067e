# ============================================================================
# template.py  Row template and drawing helpers for zatrim cells
# ============================================================================

import contextlib
import math

import klayout.db as db

# ----------------------------------------------------------------------------
# Row template
# ----------------------------------------------------------------------------
# All lengths in um. The cell origin is the lower left corner of the
# boundary. Rails are centred on the top and bottom edges, so half of each
# lies outside the boundary and is shared with the flipped row beyond it.

SITE_NAME     = "zt_cml"
SITE_WIDTH    = 0.48
HEIGHT        = 30.24

RAIL_WIDTH    = 3.60
VBIAS_BOTTOM  = 2.40
VBIAS_WIDTH   = 2.40

PIN_WIDTH     = 1.44
PAIR_PITCH    = 2.88
PIN_BOTTOM    = 7.20
PIN_TOP       = 25.20

ISLAND_WIDTH  = 0.96
ISLAND_PITCH  = 4.80
ISLAND_EDGE   = 1.20

TAP_WIDTH     = 0.78
TAP_SPACE     = 1.00

DBU           = 0.001

# ----------------------------------------------------------------------------
# Kit layers
# ----------------------------------------------------------------------------

LAYERS = {
    "Activ":       (1, 0),
    "GatPoly":     (5, 0),
    "Cont":        (6, 0),
    "Metal1":      (8, 0),
    "Metal1.pin":  (8, 2),
    "Metal1.text": (8, 25),
    "Metal2":      (10, 0),
    "Metal2.pin":  (10, 2),
    "Metal2.text": (10, 25),
    "pSD":         (14, 0),
    "ThickGateOx": (44, 0),
    "Via1":        (19, 0),
    "Via2":        (29, 0),
    "Metal3":      (30, 0),
    "Metal3.pin":  (30, 2),
    "Metal3.text": (30, 25),
    "prBoundary":  (189, 4),
}

METAL_OF_PIN = {"Metal1": "Metal1.pin", "Metal2": "Metal2.pin", "Metal3": "Metal3.pin"}
TEXT_OF_PIN = {"Metal1": "Metal1.text", "Metal2": "Metal2.text", "Metal3": "Metal3.text"}

# cut size, spacing and metal enclosure (end, side)
CUTS = {
    "Via1": (0.19, 0.22, 0.05, 0.01),
    "Via2": (0.19, 0.22, 0.05, 0.005),
    "Cont": (0.16, 0.18, 0.07, 0.07),
}

ARRAY_SPACE = 0.29
CUT_GRID    = 0.48

GRID = 0.005


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def um(value):
    return int(round(value / DBU))


class Box:
    """An axis-aligned box in um."""

    def __init__(self, left, bottom, right, top):
        self.left, self.bottom, self.right, self.top = left, bottom, right, top

    @classmethod
    def of(cls, box):
        return cls(box.left * DBU, box.bottom * DBU, box.right * DBU, box.top * DBU)

    @property
    def width(self):
        return self.right - self.left

    @property
    def height(self):
        return self.top - self.bottom

    @property
    def centre(self):
        return ((self.left + self.right) / 2, (self.bottom + self.top) / 2)

    def grown(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Box(self.left - dx, self.bottom - dy, self.right + dx, self.top + dy)

    def joined(self, other):
        return Box(min(self.left, other.left), min(self.bottom, other.bottom),
                   max(self.right, other.right), max(self.top, other.top))

    def dbox(self):
        return db.Box(um(self.left), um(self.bottom), um(self.right), um(self.top))

    def __repr__(self):
        return f"Box({self.left:.3f}, {self.bottom:.3f}, {self.right:.3f}, {self.top:.3f})"


class Device:
    """A placed kit PCell and its terminals in the frame it was placed in."""

    def __init__(self, name, instance, terminals, bbox):
        self.name = name
        self.instance = instance
        self.terminals = terminals
        self.bbox = bbox

    def __getitem__(self, terminal):
        return self.terminals[terminal]


class CellLayout:
    """One cell drawn on the row template."""

    def __init__(self, name, sites):
        self.name = name
        self.sites = sites
        self.width = round(sites * SITE_WIDTH, 4)
        self.layout = db.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = DBU
        self.top = self.layout.create_cell(name)
        self.index = {key: self.layout.layer(*pair) for key, pair in LAYERS.items()}
        self.devices = {}
        self.pins = []
        self.frame = db.Trans()

    # ------------------------------------------------------------------------
    # Frames
    # ------------------------------------------------------------------------
    # A part drawn inside framed() is given in its own coordinates, and every
    # shape, device and label is moved, and mirrored in x if asked, into the
    # cell. Device terminals stay in the part's coordinates, so a drawing
    # helper can be used unchanged at any place and in either mirror.

    @contextlib.contextmanager
    def framed(self, x, mirror=False):
        outer = self.frame
        inner = db.Trans(db.Trans.M90 if mirror else db.Trans.R0, um(x), 0)
        self.frame = outer * inner
        try:
            yield
        finally:
            self.frame = outer

    def to_cell(self, box):
        """BOX of the current frame in cell coordinates."""
        return Box.of(box.dbox().transformed(self.frame))

    # ------------------------------------------------------------------------
    # Primitives
    # ------------------------------------------------------------------------

    def rect(self, layer, box):
        self.top.shapes(self.index[layer]).insert(box.dbox().transformed(self.frame))
        return box

    def label(self, layer, text, x, y):
        point = self.frame * db.Point(um(x), um(y))
        self.top.shapes(self.index[layer]).insert(db.Text(text, db.Trans(point.x, point.y)))

    def region(self, layer):
        return db.Region(self.top.begin_shapes_rec(self.index[layer]))

    def cuts(self, via, box):
        """Fill BOX of the lower metal with an array of VIA cuts."""
        size, space, end, side = CUTS[via]
        inner = box.grown(-end, -end)
        if inner.width < size - 1e-6 or inner.height < size - 1e-6:
            raise ValueError(f"{via} does not fit in {box}")

        def count(length, pitch):
            return int(math.floor((length - size) / pitch + 1e-6)) + 1

        pitch = size + space
        columns, rows = count(inner.width, pitch), count(inner.height, pitch)
        # arrays above 3 x 3 need the wider array spacing (V1.b1, V2.b1)
        if columns > 3 and rows > 3:
            pitch = size + ARRAY_SPACE
            columns, rows = count(inner.width, pitch), count(inner.height, pitch)

        span_x = (columns - 1) * pitch + size
        span_y = (rows - 1) * pitch + size
        x0 = snap(box.centre[0] - span_x / 2)
        y0 = snap(box.centre[1] - span_y / 2)
        for i in range(columns):
            for j in range(rows):
                x = round(x0 + i * pitch, 4)
                y = round(y0 + j * pitch, 4)
                self.rect(via, Box(x, y, x + size, y + size))
        return columns * rows

    def stub(self, layer, x1, y1, x2, y2):
        """A rectangle between two corners given in any order."""
        return self.rect(layer, Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def via12(self, box):
        self.rect("Metal1", box)
        self.rect("Metal2", box)
        return self.cuts("Via1", box)

    def via23(self, box):
        self.rect("Metal2", box)
        self.rect("Metal3", box)
        return self.cuts("Via2", box)

    def pin(self, net, metal, box, shared=False):
        """Draw a port: metal, pin shape and one text label in the top cell."""
        self.rect(metal, box)
        self.rect(METAL_OF_PIN[metal], box)
        x, y = box.centre
        self.label(TEXT_OF_PIN[metal], net, x, y)
        self.pins.append((net, metal, self.to_cell(box), shared))
        return box

    # ------------------------------------------------------------------------
    # Kit devices
    # ------------------------------------------------------------------------

    def place(self, name, pcell, parameters, x, y, turn=False):
        """Place a SG13_dev PCell with its origin at (x, y).

        TURN rotates by 90 degrees, which is allowed for resistors only:
        extractors misread a turned npn13G2.
        """
        if turn and pcell.startswith("npn"):
            raise ValueError(f"{name}: an npn13G2 must not be turned")
        cell = self.layout.create_cell(pcell, "SG13_dev", parameters)
        if cell is None:
            raise RuntimeError(f"SG13_dev has no PCell {pcell}: is KLAYOUT_PATH set?")
        trans = db.Trans(db.Trans.R90 if turn else db.Trans.R0, um(x), um(y))
        instance = self.top.insert(db.CellInstArray(cell.cell_index(), self.frame * trans))

        pins1 = [Box.of(item.shape().bbox().transformed(item.trans()).transformed(trans))
                 for item in cell.begin_shapes_rec(self.index["Metal1.pin"]).each()]
        pins2 = [Box.of(item.shape().bbox().transformed(item.trans()).transformed(trans))
                 for item in cell.begin_shapes_rec(self.index["Metal2.pin"]).each()]
        pins1.sort(key=lambda b: (b.bottom, b.left))

        if pcell == "npn13G2":
            terminals = {"B": pins1[0], "C": pins1[-1], "E": pins2[0]}
        elif pcell in ("rppd", "rsil"):
            terminals = {"P": pins1[0], "M": pins1[-1]}
        elif pcell == "ptap1":
            terminals = {"T": pins1[0]}
        else:
            terminals = {"pins": pins1}
        device = Device(name, instance, terminals, Box.of(cell.bbox().transformed(trans)))
        self.devices[name] = device
        return device

    def rppd(self, name, w, l, x, y, turn=False):
        """An rppd of W by L um with no bends."""
        return self.place(name, "rppd", {"w": f"{w}u", "l": f"{l}u", "b": 0}, x, y, turn=turn)

    def mos(self, name, kind, w, fingers, l, x, y):
        """An nmos or nmosHV of FINGERS gates, W um in all, its Activ from (x, y).

        The gates are joined by a poly bar above the Activ, contacted to a
        Metal1 strip (terminal G). The outer and every second stripe are
        joined by a Metal1 bar below the Activ (terminal S), and the others
        by a Metal2 bar across the middle (terminal D).
        """
        pcell = {"sg13_lv_nmos": "nmos", "sg13_hv_nmos": "nmosHV"}[kind]
        device = self.place(name, pcell, {"w": f"{w:g}u", "l": f"{l:g}u", "ng": fingers}, x, y)
        cell = self.layout.cell(device.instance.cell_index)
        trans = db.Trans(um(x), um(y))

        def shapes(layer):
            region = db.Region(cell.begin_shapes_rec(self.index[layer])).transformed(trans)
            return sorted((Box.of(box.bbox()) for box in region.merged().each()),
                          key=lambda b: b.left)

        activ = shapes("Activ")[0]
        gates = shapes("GatPoly")
        stripes = shapes("Metal1")
        sources, drains = stripes[0::2], stripes[1::2]

        # gate bar
        size, space, end, side = CUTS["Cont"]
        top = gates[0].top
        bar = Box(min(gates[0].left, gates[0].centre[0] - 0.20), top,
                  max(gates[-1].right, gates[-1].centre[0] + 0.20), top + 0.36)
        self.rect("GatPoly", bar)
        count = max(1, int((bar.width - 2 * end + space) // (size + space)))
        span = count * size + (count - 1) * space
        first = snap(bar.centre[0] - span / 2)
        y0 = snap(bar.centre[1] - size / 2)
        for i in range(count):
            left = round(first + i * (size + space), 4)
            self.rect("Cont", Box(left, y0, left + size, y0 + size))
        strip = Box(first - 0.05, top + 0.02, first + span + 0.05, top + 0.36)
        strip = Box(min(strip.left, strip.right - 0.30), strip.bottom, strip.right, strip.top)
        self.rect("Metal1", strip)

        # source bar
        low = Box(sources[0].left, activ.bottom - 0.56, sources[-1].right, activ.bottom - 0.20)
        self.rect("Metal1", low)
        for stripe in sources:
            self.rect("Metal1", Box(stripe.left, low.top - 0.01, stripe.right, activ.bottom + 0.01))

        # drain bar
        middle = activ.centre[1]
        for stripe in drains:
            pad = Box(stripe.centre[0] - 0.13, middle - 0.20, stripe.centre[0] + 0.13, middle + 0.20)
            self.rect("Metal1", pad)
            self.rect("Via1", Box(stripe.centre[0] - 0.095, middle - 0.095,
                                  stripe.centre[0] + 0.095, middle + 0.095))
        high = Box(drains[0].centre[0] - 0.13, middle - 0.20, drains[-1].centre[0] + 0.13, middle + 0.20)
        self.rect("Metal2", high)

        if kind == "sg13_hv_nmos":
            oxide = shapes("ThickGateOx")[0]
            self.rect("ThickGateOx", oxide.joined(bar.grown(0.3)))

        device.terminals = {"G": strip, "S": low, "D": high, "Activ": activ}
        return device

    def npn(self, name, nx, x, y):
        return self.place(name, "npn13G2", {"Nx": nx}, x, y)

    # ------------------------------------------------------------------------
    # Template parts
    # ------------------------------------------------------------------------

    def boundary(self):
        self.rect("prBoundary", Box(0, 0, self.width, HEIGHT))

    def rails(self):
        """VEE at the bottom and VCC at the top, Metal1 with a joined Metal3 copy.

        The two are joined by Via1/Via2 stacks on short Metal2 islands, so
        that Metal2 can still cross a rail. A cell keeps its own Metal2 out
        of the rails, where a neighbour's islands may lie.
        """
        half = RAIL_WIDTH / 2
        for net, centre in (("VEE", 0.0), ("VCC", HEIGHT)):
            box = Box(0, centre - half, self.width, centre + half)
            self.pin(net, "Metal1", box, shared=True)
            self.pin(net, "Metal3", box, shared=True)
            for x in self.island_positions():
                island = Box(x - ISLAND_WIDTH / 2, centre - half + 0.2,
                             x + ISLAND_WIDTH / 2, centre + half - 0.2)
                self.rect("Metal2", island)
                self.grid_cuts("Via1", island)
                self.grid_cuts("Via2", island)

    def grid_cuts(self, via, box):
        """Cuts on the row grid, for vias that a flipped or shifted neighbour may share.

        Centres lie at (0.24 + 0.48 i, 0.24 + 0.48 j), which every flip and
        every site offset maps onto itself, so the cuts of two abutting cells
        coincide or keep the array spacing.
        """
        size, space, end, side = CUTS[via]
        inner = box.grown(-end - size / 2, -end - size / 2)
        first_x = math.ceil((inner.left - CUT_GRID / 2) / CUT_GRID - 1e-6)
        first_y = math.ceil((inner.bottom - CUT_GRID / 2) / CUT_GRID - 1e-6)
        count = 0
        i = first_x
        while CUT_GRID / 2 + i * CUT_GRID <= inner.right + 1e-6:
            j = first_y
            while CUT_GRID / 2 + j * CUT_GRID <= inner.top + 1e-6:
                x = round(CUT_GRID / 2 + i * CUT_GRID, 4)
                y = round(CUT_GRID / 2 + j * CUT_GRID, 4)
                self.rect(via, Box(x - size / 2, y - size / 2, x + size / 2, y + size / 2))
                count += 1
                j += 1
            i += 1
        if count == 0:
            raise ValueError(f"no {via} fits on the row grid in {box}")
        return count

    def island_positions(self):
        positions = []
        x = ISLAND_PITCH / 2
        while x + ISLAND_WIDTH / 2 <= self.width - ISLAND_EDGE + 1e-6:
            positions.append(x)
            x = round(x + ISLAND_PITCH, 4)
        return positions

    def vbias_track(self):
        box = Box(0, VBIAS_BOTTOM, self.width, VBIAS_BOTTOM + VBIAS_WIDTH)
        return self.pin("VBIAS", "Metal3", box, shared=True)

    def guard_ring(self, column_top):
        """ptap1 band under VEE and ptap1 columns at both sides up to COLUMN_TOP."""
        band = self.place("tap_band", "ptap1", {"w": f"{self.width:.3f}u", "l": f"{TAP_WIDTH:.3f}u"},
                          0, -TAP_WIDTH / 2)
        length = column_top - TAP_WIDTH / 2
        left = self.place("tap_left", "ptap1", {"w": f"{TAP_WIDTH:.3f}u", "l": f"{length:.3f}u"},
                          0, TAP_WIDTH / 2)
        right = self.place("tap_right", "ptap1", {"w": f"{TAP_WIDTH:.3f}u", "l": f"{length:.3f}u"},
                           self.width - TAP_WIDTH, TAP_WIDTH / 2)
        return band, left, right

    def template(self, column_top=27.40):
        """Boundary, rails, VBIAS track and guard ring of the row template."""
        self.boundary()
        self.rails()
        self.vbias_track()
        self.guard_ring(column_top)

    def write(self, path):
        self.layout.write(str(path))
