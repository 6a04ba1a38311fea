import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "build" / "gds" / "vco_core.gds"

# device sizes, as in spice/vco_core.spice, each MOS width that of one finger (w/nf)
PAIR = dict(fingers=32, width=3.0, length=0.15)
TAIL = dict(fingers=36, width=7.0, length=0.35)
TAIL_ROWS = 2  # folded to the pair's width
VARACTOR = dict(fingers=100, width=2.0, length=0.5)
VARACTOR_ROWS = 4  # folded under the coupling capacitor
REFERENCE = dict(fingers=1, width=8.0, length=1.0)
REFERENCE_CASCODE = dict(fingers=1, width=16.0, length=0.5)
COPY = dict(fingers=4, width=8.0, length=1.0)
COPY_CASCODE = dict(fingers=4, width=16.0, length=0.5)
CASCODE_COPY = dict(fingers=2, width=8.0, length=1.0)
CASCODE_COPY_CASCODE = dict(fingers=2, width=16.0, length=0.5)
CASCODE_DIODE = dict(fingers=1, width=8.0, length=0.5)
SOURCE_DIODE = dict(fingers=4, width=14.0, length=0.7)
SOURCE_DIODE_CASCODE = dict(fingers=4, width=28.0, length=0.35)
SOURCE = dict(fingers=78, width=14.0, length=0.7)
SOURCE_CASCODE = dict(fingers=78, width=28.0, length=0.35)
CASCODE_PARTS = 3  # parts of each half, with n-tap columns between them
BANK_SWITCH = dict(fingers=20, width=2.0, length=0.15)
BANK_CAP = 7.6
BANK_FEED = dict(width=0.35, length=12.1)
COUPLING_CAP = 30.0
VARACTOR_FEED = dict(width=0.7, length=1.8)
FIXED_CAP = 12.8
DECAP = 20.0
REST = dict(width=0.35, length=22.0)
# binary weights interleaved about the middle unit, from the bottom of the column up
BANK_ORDER = ("band2", "band1", "band2", "band0", "band2", "band1", "band2")

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "rpm": (86, 20),
    "polyres": (66, 13),
    "met2pin": (69, 16), "met2label": (69, 5), "met3pin": (70, 16), "met3label": (70, 5),
    "met4pin": (71, 16), "met4label": (71, 5),
}

# cut size and spacing
CUTS = {
    "licon": (0.17, 0.17), "mcon": (0.17, 0.19), "via1": (0.15, 0.17), "via2": (0.2, 0.2), "via3": (0.2, 0.2),
}
# metals below and above each via, and the margin its cuts keep inside them
STACK = {
    "via1": ("met1", "met2", 0.09), "via2": ("met2", "met3", 0.1), "via3": ("met3", "met4", 0.1),
}
SD = 0.29
GATE_GAP = 0.21
BAR = 0.33
HEAD = 2.08


class Box:
    def __init__(self, x1, y1, x2, y2):
        self.x1, self.x2 = min(x1, x2), max(x1, x2)
        self.y1, self.y2 = min(y1, y2), max(y1, y2)

    @property
    def cx(self):
        return (self.x1 + self.x2) / 2

    @property
    def cy(self):
        return (self.y1 + self.y2) / 2

    def grow(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Box(self.x1 - dx, self.y1 - dy, self.x2 + dx, self.y2 + dy)

    def join(self, other):
        return Box(min(self.x1, other.x1), min(self.y1, other.y1), max(self.x2, other.x2), max(self.y2, other.y2))

    def span_x(self, x1, x2):
        return Box(x1, self.y1, x2, self.y2)

    def span_y(self, y1, y2):
        return Box(self.x1, y1, self.x2, y2)


def snap(value):
    return round(value * 200) / 200


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.index = {name: self.layout.layer(*pair) for name, pair in LAYERS.items()}

    def rect(self, layer, box):
        self.cell.shapes(self.index[layer]).insert(
            db.DBox(snap(box.x1), snap(box.y1), snap(box.x2), snap(box.y2)))
        return box

    def cuts(self, layer, box):
        size, space = CUTS[layer]
        pitch = size + space
        columns = max(1, int((box.x2 - box.x1 - size) / pitch + 1e-6) + 1)
        rows = max(1, int((box.y2 - box.y1 - size) / pitch + 1e-6) + 1)
        if box.x2 - box.x1 < size - 1e-6 or box.y2 - box.y1 < size - 1e-6:
            raise ValueError(f"no room for {layer} in {box.x2 - box.x1:.3f} by {box.y2 - box.y1:.3f}")
        # the origin goes on the grid before the pitch is added, so no cut loses width to rounding
        x0 = snap(box.cx - (columns * size + (columns - 1) * space) / 2)
        y0 = snap(box.cy - (rows * size + (rows - 1) * space) / 2)
        for i in range(columns):
            for j in range(rows):
                x, y = x0 + i * pitch, y0 + j * pitch
                self.rect(layer, Box(x, y, x + size, y + size))

    def via(self, cut, box, narrow=None, thin=None):
        """A via array filling box, with both metals drawn over the box.

        narrow and thin give smaller margins across x or y, which the rules allow where the other sides keep
        the full one.
        """
        lower, upper, margin = STACK[cut]
        self.rect(lower, box)
        self.rect(upper, box)
        self.cuts(cut, box.grow(-(margin if narrow is None else narrow), -(margin if thin is None else thin)))

    def stack(self, box, low, high):
        order = ["met1", "met2", "met3", "met4"]
        for level in range(order.index(low), order.index(high)):
            self.via(["via1", "via2", "via3"][level], box)

    def label(self, net, layer, box):
        self.rect(layer + "pin", box)
        self.rect(layer, box)
        self.cell.shapes(self.index[layer + "label"]).insert(
            db.DText(net, db.DTrans(db.DVector(snap(box.cx), snap(box.cy)))))

    def mos(self, x0, y0, fingers, width, length, kind="n", lvt=False):
        """A multi-finger MOS from the lower left corner of its diffusion.

        Sources are the even strips on a met2 bus over the lower half, drains the odd strips on a bus over
        the upper half, and the gates share a poly bar above with a met1 and met2 strap.
        """
        pitch = SD + length
        extent = fingers * length + (fingers + 1) * SD
        diff = self.rect("diff", Box(x0, y0, x0 + extent, y0 + width))
        self.rect("nsdm" if kind == "n" else "psdm", diff.grow(0.125))
        if lvt:
            self.rect("lvtn", diff.grow(0.18))

        bar_y = y0 + width + GATE_GAP
        for k in range(fingers):
            x = x0 + SD + k * pitch
            self.rect("poly", Box(x, y0 - 0.13, x + length, bar_y))
        bar = Box(x0 + SD, bar_y, x0 + extent - SD, bar_y + BAR)
        if bar.x2 - bar.x1 < 0.6:
            bar = bar.grow((0.6 - (bar.x2 - bar.x1)) / 2, 0)
        self.rect("poly", bar)
        self.rect("npc", bar.grow(0.02))
        self.rect("li", bar)
        self.cuts("licon", bar.grow(-0.08))
        self.cuts("mcon", bar.grow(-0.08))
        gate = bar
        self.via("via1", gate)

        half = width / 2
        source = Box(x0, y0, x0 + extent, y0 + half - 0.15)
        drain = Box(x0, y0 + half + 0.15, x0 + extent, y0 + width - 0.1)
        self.rect("met2", source)
        self.rect("met2", drain)
        for j in range(fingers + 1):
            x = x0 + j * pitch
            centre = x + SD / 2
            self.cuts("licon", Box(x + 0.06, y0 + 0.06, x + 0.23, y0 + width - 0.06))
            self.rect("li", Box(x + 0.06, y0 - 0.02, x + 0.23, y0 + width + 0.02))
            self.cuts("mcon", Box(x + 0.06, y0 + 0.1, x + 0.23, y0 + width - 0.1))
            self.rect("met1", Box(centre - 0.13, y0, centre + 0.13, y0 + width))
            bus = source if j % 2 == 0 else drain
            self.cuts("via1", Box(centre - 0.075, bus.y1 + 0.09, centre + 0.075, bus.y2 - 0.09))
        outline = Box(x0 - 0.2, y0 - 0.3, x0 + extent + 0.2, bar.y2 + 0.1).join(bar.grow(0.1))
        return dict(s=source, d=drain, g=gate, box=outline)

    def ring(self, inner, kind="p", width=0.41):
        """A tap ring around inner: p-tap with psdm, or n-tap with nsdm in an nwell."""
        outer = inner.grow(width)
        sides = [Box(outer.x1, outer.y1, outer.x2, inner.y1), Box(outer.x1, inner.y2, outer.x2, outer.y2),
                 Box(outer.x1, inner.y1, inner.x1, inner.y2), Box(inner.x2, inner.y1, outer.x2, inner.y2)]
        implant = "psdm" if kind == "p" else "nsdm"
        for index, side in enumerate(sides):
            self.rect("tap", side)
            self.rect("li", side)
            self.rect("met1", side)
            # the side strips keep their cuts clear of the corner squares
            trimmed = side if index < 2 else side.span_y(side.y1 + 0.3, side.y2 - 0.3)
            self.cuts("licon", trimmed.grow(-0.12))
            self.cuts("mcon", trimmed.grow(-0.12))
        self.rect(implant, Box(outer.x1 - 0.125, outer.y1 - 0.125, outer.x2 + 0.125, inner.y1 + 0.125))
        self.rect(implant, Box(outer.x1 - 0.125, inner.y2 - 0.125, outer.x2 + 0.125, outer.y2 + 0.125))
        self.rect(implant, Box(outer.x1 - 0.125, inner.y1, inner.x1 + 0.125, inner.y2))
        self.rect(implant, Box(inner.x2 - 0.125, inner.y1, outer.x2 + 0.125, inner.y2))
        if kind == "n":
            self.rect("nwell", outer.grow(0.18))
        return outer

    def tap_strip(self, box, cut_box, kind="p"):
        """A tap strip with its contacts inside cut_box, to be merged with a ring."""
        self.rect("tap", box)
        self.rect("nsdm" if kind == "n" else "psdm", box.grow(0.125))
        self.rect("li", box)
        self.rect("met1", box)
        self.cuts("licon", cut_box)
        self.cuts("mcon", cut_box)

    def resistor(self, x0, y0, width, length, horizontal=False):
        """A res_high_po from the lower left corner of its body, with met1 on each head.

        A vertical one runs along y; a horizontal one along x, its low head on the left.
        """
        def frame(along1, across1, along2, across2):
            if horizontal:
                return Box(x0 + along1, y0 + across1, x0 + along2, y0 + across2)
            return Box(x0 + across1, y0 + along1, x0 + across2, y0 + along2)

        body = self.rect("polyres", frame(0, 0, length, width))
        poly = self.rect("poly", frame(-HEAD, 0, length + HEAD, width))
        marker = frame(-HEAD - 0.2, -0.46, length + HEAD + 0.2, width + 0.46)
        self.rect("rpm", marker)
        self.rect("psdm", marker)
        self.rect("npc", poly.grow(0.095))
        middle = width / 2
        half_metal = 0.295 if width > 0.6 else 0.145
        half_mcon = 0.265 if width > 0.6 else 0.085
        heads = []
        for low, high in ((-2.0, 0.0), (length, length + 2.0)):
            self.rect("licon", frame(low, middle - 0.095, high, middle + 0.095))
            self.rect("li", frame(low - 0.08, 0, high + 0.08, width))
            self.cuts("mcon", frame(low + 0.05, middle - half_mcon, high - 0.05, middle + half_mcon))
            heads.append(self.rect("met1", frame(low + 0.02, middle - half_metal, high - 0.02, middle + half_metal)))
        return dict(low=heads[0], high=heads[1], box=marker, body=body)

    def mim(self, x0, y0, size):
        """A square cap_mim_m3_1 from the lower left corner of its capm: met3 bottom and met4 top."""
        capm = self.rect("capm", Box(x0, y0, x0 + size, y0 + size))
        bottom = self.rect("met3", capm.grow(0.3))
        top = self.rect("met4", capm.grow(-0.195))
        self.cuts("via3", capm.grow(-0.3))
        return dict(top=top, bottom=bottom, capm=capm)


def extent(size):
    return size["fingers"] * size["length"] + (size["fingers"] + 1) * SD


def rows(size, count):
    if size["fingers"] % count:
        raise ValueError(f"{size['fingers']} fingers do not split into {count} rows")
    return dict(size, fingers=size["fingers"] // count)


def mirror(box):
    return Box(-box.x2, box.y1, -box.x1, box.y2)


def strap(d, x1, x2, boxes, bottom=None, top=None):
    """A vertical met3 strap from x1 to x2 with a via2 onto each met2 box in boxes."""
    low = min(box.y1 for box in boxes) if bottom is None else bottom
    high = max(box.y2 for box in boxes) if top is None else top
    d.rect("met3", Box(x1, low, x2, high))
    for box in boxes:
        region = Box(x1, box.y1, x2, box.y2)
        d.via("via2", region, thin=0.065 if box.y2 - box.y1 < 0.45 else None)


def straps(d, x1, x2, count, width, boxes, **extra):
    """count straps of width spread evenly between x1 and x2."""
    step = (x2 - x1 - width) / max(count - 1, 1)
    lefts = [x1 + k * step for k in range(count)]
    for left in lefts:
        strap(d, left, left + width, boxes, **extra)
    return lefts


def tie(d, ring_side, bus):
    """A met2 bus carried onto one side of a tap ring with a via1 array."""
    d.rect("met2", bus.join(Box(ring_side.x1, bus.y1, ring_side.x2, bus.y2)))
    d.via("via1", Box(ring_side.x1, bus.y1, ring_side.x2, bus.y2))


def ring_sides(outer, width=0.41):
    return dict(left=Box(outer.x1, outer.y1, outer.x1 + width, outer.y2),
                right=Box(outer.x2 - width, outer.y1, outer.x2, outer.y2),
                bottom=Box(outer.x1, outer.y1, outer.x2, outer.y1 + width),
                top=Box(outer.x1, outer.y2 - width, outer.x2, outer.y2))


def current_source(d):
    """The pfet source, its cascode and their diodes in one nwell, from y = 0 up."""
    half = rows(SOURCE, 2)
    part = rows(SOURCE_CASCODE, 2 * CASCODE_PARTS)
    gap = 6.0
    part_gap = 2.2
    source_x = -(gap + extent(half))
    span = CASCODE_PARTS * extent(part) + (CASCODE_PARTS - 1) * part_gap
    cascode_x = source_x + (extent(half) - span) / 2
    cascode_y = SOURCE["width"] + 2.6
    left = d.mos(source_x, 0, kind="p", lvt=True, **half)
    right = d.mos(-source_x - extent(half), 0, kind="p", lvt=True, **half)
    parts = {-1: [], 1: []}
    for k in range(CASCODE_PARTS):
        x = cascode_x + k * (extent(part) + part_gap)
        parts[-1].append(d.mos(x, cascode_y, kind="p", lvt=True, **part))
        parts[1].insert(0, d.mos(-x - extent(part), cascode_y, kind="p", lvt=True, **part))
    diode = d.mos(-3.3, 0, kind="p", lvt=True, **SOURCE_DIODE)
    diode_cascode = d.mos(-3.3 + (extent(SOURCE_DIODE) - extent(SOURCE_DIODE_CASCODE)) / 2, cascode_y,
                          kind="p", lvt=True, **SOURCE_DIODE_CASCODE)
    cascode_diode = d.mos(3.41, 0, kind="p", lvt=True, **CASCODE_DIODE)
    devices = [left, right, diode, diode_cascode, cascode_diode] + parts[-1] + parts[1]
    inner = devices[0]["box"]
    for device in devices[1:]:
        inner = inner.join(device["box"])
    outer = d.ring(inner.grow(0.6), "n")
    sides = ring_sides(outer)

    # n-tap strips between the rows, between the cascode parts and beside the centre devices, because a
    # 28 um cascode finger otherwise has its middle about 15 um from a tap (Magic's LU.3)
    strip = Box(outer.x1, left["box"].y2 + 0.45, outer.x2, cascode_y - 0.6)
    d.tap_strip(strip, Box(inner.x1 - 0.3, strip.y1, inner.x2 + 0.3, strip.y2).grow(0, -0.12), "n")
    columns = [-7.0, 6.2]
    for side in (-1, 1):
        for first, second in zip(parts[side], parts[side][1:]):
            columns.append((first["s"].x2 + second["s"].x1) / 2 - 0.3)
    top = outer.y2 - 0.41
    for x in columns:
        width = 0.8 if x in (-7.0, 6.2) else 0.6
        column = Box(x, strip.y2, x + width, top)
        d.tap_strip(column, column.span_y(strip.y2 + 0.3, top - 0.3).grow(-(width - 0.17) / 2, 0), "n")

    # supply along the source buses
    supply = Box(outer.x1, 0, outer.x2, cascode_diode["s"].y2)
    d.rect("met2", supply)
    for side in ("left", "right"):
        d.via("via1", Box(sides[side].x1, supply.y1, sides[side].x2, supply.y2))
    d.label("vdd", "met2", Box(outer.x1, supply.y1, outer.x1 + 0.41, supply.y2))

    # gate lines
    source_gate = Box(left["g"].x1, left["g"].y1, right["g"].x2, left["g"].y2)
    cascode_gate = Box(parts[-1][0]["g"].x1, parts[-1][0]["g"].y1, parts[1][-1]["g"].x2, parts[-1][0]["g"].y2)
    d.rect("met2", source_gate)
    d.rect("met2", cascode_gate)

    # source to cascode, both halves joined over the centre
    inner_straps = []
    for side, source in ((-1, left), (1, right)):
        found = [straps(d, upper["s"].x1 + 0.5, upper["s"].x2 - 0.5, 3, 1.5, [source["d"], upper["s"]])
                 for upper in parts[side]]
        inner_straps.append(found[-1][-1] if side < 0 else found[0][0])
    level = (cascode_y + 1.0, cascode_y + 3.0)
    for x in inner_straps:
        d.via("via3", Box(x, level[0], x + 1.5, level[1]))
    d.rect("met4", Box(inner_straps[0], level[0], inner_straps[1] + 1.5, level[1]))
    straps(d, diode["d"].x1 + 2.3, diode["d"].x1 + 3.1, 1, 0.8, [diode["d"], diode_cascode["s"]])
    return dict(source_gate=source_gate, cascode_gate=cascode_gate, diode_cascode=diode_cascode,
                cascode_diode=cascode_diode, cascodes=parts[-1] + parts[1], ring=outer)


def bias_mirror(d, base, source_gate_x, cascode_gate_x):
    """The nfet mirrors from IB, lower devices in one row and their cascodes above, in a p-tap ring."""
    lower_y = base
    upper_y = base + REFERENCE["width"] + 2.6
    columns = (
        (REFERENCE, REFERENCE_CASCODE, -6.5),
        (COPY, COPY_CASCODE, -1.9),
        (CASCODE_COPY, CASCODE_COPY_CASCODE, 3.5),
    )
    lower, upper = [], []
    for low_size, high_size, centre in columns:
        lower.append(d.mos(centre - extent(low_size) / 2, lower_y, **low_size))
        upper.append(d.mos(centre - extent(high_size) / 2, upper_y, **high_size))
    reference, copy, cascode_copy = lower
    reference_cascode, copy_cascode, cascode_copy_cascode = upper

    # ib: every gate and the reference diode
    ib_x = (reference["box"].x1 - 1.3, reference["box"].x1 - 0.5)
    low_gate = Box(ib_x[0], reference["g"].y1, cascode_copy["g"].x2, reference["g"].y2)
    high_gate = Box(ib_x[0], reference_cascode["g"].y1, cascode_copy_cascode["g"].x2, reference_cascode["g"].y2)
    d.rect("met2", low_gate)
    d.rect("met2", high_gate)
    diode = reference_cascode["d"].span_x(ib_x[0], reference_cascode["d"].x2)
    d.rect("met2", diode)
    strap(d, *ib_x, [low_gate, diode, high_gate])
    d.label("ib", "met3", Box(ib_x[0], diode.y1, ib_x[1], diode.y1 + 0.8))

    # lower drains to cascode sources
    for (low, high), offset in zip(zip(lower, upper), (0.0, -1.2, -0.6)):
        centre = high["s"].cx + offset
        strap(d, centre - 0.3, centre + 0.3, [low["d"], high["s"]])

    inner = Box(ib_x[0], lower_y, ib_x[1], upper_y)
    for device in lower + upper:
        inner = inner.join(device["box"])
    outer = d.ring(inner.grow(0.6), "p")
    sides = ring_sides(outer)
    ground = Box(outer.x1, lower_y, outer.x2, reference["s"].y2)
    d.rect("met2", ground)
    for side in ("left", "right"):
        d.via("via1", Box(sides[side].x1, ground.y1, sides[side].x2, ground.y2))
    return dict(source_gate=copy_cascode["d"], cascode_gate=cascode_copy_cascode["d"], ring=outer)


def core_pair(d, base):
    """Left half of the pair and its split tail; the right half is its mirror image."""
    tail = rows(TAIL, TAIL_ROWS)
    pair_x = -(2.5 + extent(PAIR))
    tail_x = pair_x + (extent(PAIR) - extent(tail)) / 2
    pitch = tail["width"] + 2.4
    halves = {}
    for side in (-1, 1):
        def x0(x, size):
            return x if side < 0 else -x - extent(size)
        tails = [d.mos(x0(tail_x, tail), base + k * pitch, lvt=True, **tail) for k in range(TAIL_ROWS)]
        pair = d.mos(x0(pair_x, PAIR), base + TAIL_ROWS * pitch, **PAIR)
        halves[side] = dict(tails=tails, pair=pair)
    return halves


def varactor(d, base, side, top):
    """One varactor split into rows, its gates on a vctrl strap at the outer end."""
    size = rows(VARACTOR, VARACTOR_ROWS)
    inner_edge = 24.0
    x = -(inner_edge + extent(size)) if side < 0 else inner_edge
    pitch = size["width"] + 1.6
    devices = [d.mos(x, base + k * pitch, **size) for k in range(VARACTOR_ROWS)]
    buses = [bus for device in devices for bus in (device["s"], device["d"])]
    straps(d, x + 1.0, x + extent(size) - 1.0, 6, 1.2, buses, top=top)
    gate_x = (x - 1.6, x - 0.8) if side < 0 else (x + extent(size) + 0.8, x + extent(size) + 1.6)
    gates = []
    for device in devices:
        line = device["g"].join(Box(gate_x[0], device["g"].y1, gate_x[1], device["g"].y2))
        d.rect("met2", line)
        gates.append(line)
    inner = Box(gate_x[0], base, gate_x[1], base)
    for device in devices:
        inner = inner.join(device["box"])
    outer = d.ring(inner.grow(0.6), "p")
    return dict(gates=gates, gate_x=gate_x, ring=outer, x=x, extent=extent(size))


def bank_unit(d, base):
    """Two MIMs, their switch between them and the two feed resistors under them, from y = base."""
    feed = BANK_FEED["length"] + 2 * HEAD
    inner_gap = 0.7
    left_feed = d.resistor(-inner_gap - feed + HEAD, base + 0.46, BANK_FEED["width"], BANK_FEED["length"],
                           horizontal=True)
    right_feed = d.resistor(inner_gap + HEAD, base + 0.46, BANK_FEED["width"], BANK_FEED["length"],
                            horizontal=True)
    switch_x = -extent(BANK_SWITCH) / 2
    switch = d.mos(switch_x, base + 3.5, **BANK_SWITCH)
    ring = d.ring(switch["box"].grow(0.6), "p")
    cap_edge = ring.x2 + 3.2
    cap_y = base + 0.6
    left_cap = d.mim(-cap_edge - BANK_CAP, cap_y, BANK_CAP)
    right_cap = d.mim(cap_edge, cap_y, BANK_CAP)

    # x lands on the left plate and y on the right, each through a via2 pad on a tongue of the plate,
    # because Magic keeps via2 0.1 um clear of capm
    for cap, bus, head in ((left_cap, switch["d"], left_feed["high"]), (right_cap, switch["s"], right_feed["low"])):
        capm = cap["capm"]
        pad_x = (capm.x2 + 0.2, capm.x2 + 1.0) if cap is left_cap else (capm.x1 - 1.0, capm.x1 - 0.2)
        d.rect("met3", Box(pad_x[0], cap["bottom"].y1, pad_x[1], cap["bottom"].y2))
        d.rect("met2", bus.join(Box(pad_x[0], bus.y1, pad_x[1], bus.y2)))
        d.via("via2", Box(pad_x[0], bus.y1, pad_x[1], bus.y2))
        d.via("via1", head, thin=0.07)
        route = Box(head.x1, head.cy - 0.25, head.x2, head.cy + 0.25)
        d.rect("met2", route.join(Box(pad_x[0], route.y1, pad_x[1], route.y2)))
        d.via("via2", Box(pad_x[0], route.y1, pad_x[1], route.y2))
    for head in (left_feed["low"], right_feed["high"]):
        d.via("via1", head, thin=0.07)
    return dict(switch=switch, ring=ring, caps=(left_cap, right_cap),
                feeds=(left_feed["low"], right_feed["high"]))


def draw():
    d = Drawing("vco_core")

    # top current source and ct
    source = current_source(d)
    cascodes = source["cascodes"]
    ct_bus = d.rect("met4", Box(cascodes[0]["d"].x1, source["ring"].y2 + 1.1,
                                cascodes[-1]["d"].x2, source["ring"].y2 + 3.1))
    d.label("ct", "met4", Box(-0.5, ct_bus.y1, 0.5, ct_bus.y2))
    for cascode in cascodes:
        drain = cascode["d"]
        for left in straps(d, drain.x1 + 0.5, drain.x2 - 0.5, 3, 1.5, [drain], top=ct_bus.y2):
            d.via("via3", Box(left, ct_bus.y1, left + 1.5, ct_bus.y2))

    # mirrors from ib
    bias_base = ct_bus.y2 + 3.0
    bias = bias_mirror(d, bias_base, (-2.3, -1.5), (3.6, 4.3))
    strap(d, -2.3, -1.5, [source["source_gate"], source["diode_cascode"]["d"], bias["source_gate"]])
    diode = source["cascode_diode"]
    strap(d, 3.6, 4.3, [diode["d"], diode["g"], source["cascode_gate"], bias["cascode_gate"]])
    bias_sides = ring_sides(bias["ring"])

    # centre tap decap and rest resistor
    decap = d.mim(bias["ring"].x1 - 3.3 - DECAP, bias_base, DECAP)
    d.rect("met4", Box(decap["capm"].cx - 1.0, ct_bus.y1, decap["capm"].cx + 1.0, decap["top"].y1 + 1.0))
    plate_link = Box(decap["bottom"].x2 - 0.5, bias_base + 5.0, bias_sides["left"].x2, bias_base + 7.0)
    d.rect("met3", plate_link)
    link = Box(bias_sides["left"].x1, plate_link.y1, bias_sides["left"].x2, plate_link.y2)
    d.via("via1", link)
    d.via("via2", link)
    rest = d.resistor(bias["ring"].x2 + 2.5, bias_base + 1.6, REST["width"], REST["length"])
    d.via("via1", rest["low"], narrow=0.07)
    d.via("via1", rest["high"], narrow=0.07)
    low = rest["low"]
    drop = Box(low.x1 - 0.3, ct_bus.y1, low.x2 + 0.3, ct_bus.y2)
    d.rect("met2", Box(drop.x1, drop.y1, drop.x2, low.y2))
    d.via("via2", drop)
    d.via("via3", drop)
    tie(d, bias_sides["right"], Box(bias_sides["right"].x1, rest["high"].y1, rest["high"].x2, rest["high"].y2))

    # pair, split tails and varactors
    core_base = bias["ring"].y2 + 3.5
    halves = core_pair(d, core_base)
    inner = None
    gate_straps = {}
    for side, half in halves.items():
        tails = half["tails"]
        edge = tails[0]["box"].x1 if side < 0 else tails[0]["box"].x2
        x = (edge - 1.0, edge - 0.2) if side < 0 else (edge + 0.2, edge + 1.0)
        lines = []
        for tail in tails:
            line = tail["g"].join(Box(x[0], tail["g"].y1, x[1], tail["g"].y2))
            d.rect("met2", line)
            lines.append(line)
        strap(d, *x, lines)
        gate_straps[side] = Box(x[0], lines[0].y1, x[1], lines[-1].y2)
        net = "gp" if side < 0 else "gn"
        d.label(net, "met3", Box(x[0], lines[0].y2 + 0.5, x[1], lines[0].y2 + 1.5))
        pair = half["pair"]
        source_boxes = [tail["d"] for tail in tails] + [pair["s"]]
        straps(d, tails[0]["d"].x1 + 0.5, tails[0]["d"].x2 - 0.5, 5, 1.2, source_boxes)
        for device in tails + [pair]:
            inner = device["box"] if inner is None else inner.join(device["box"])
        inner = inner.join(gate_straps[side])
    core_ring = d.ring(inner.grow(0.6), "p")
    core_sides = ring_sides(core_ring)
    for side, half in halves.items():
        for tail in half["tails"]:
            tie(d, core_sides["left" if side < 0 else "right"], tail["s"])
    ground = core_sides["left"]
    ground_label = Box(ground.x1, halves[-1]["tails"][0]["s"].y1, ground.x2, halves[-1]["tails"][0]["s"].y2)
    d.label("vss", "met2", ground_label)

    # bias and core rings share vss
    link = Box(4.5, bias["ring"].y2 - 0.41, 5.5, core_ring.y1 + 0.41)
    d.rect("met2", link)
    d.via("via1", link.span_y(bias["ring"].y2 - 0.41, bias["ring"].y2))
    d.via("via1", link.span_y(core_ring.y1, core_ring.y1 + 0.41))

    # tank nodes: drains onto the spines, gates crossed over
    spine_x = {-1: (-1.8, -0.2), 1: (0.2, 1.8)}
    cross_y = {1: (core_ring.y2 + 0.6, core_ring.y2 + 1.2), -1: (core_ring.y2 + 1.6, core_ring.y2 + 2.2)}
    for side, half in halves.items():
        pair = half["pair"]
        drain = pair["d"]
        spine = Box(spine_x[side][0], drain.y1, spine_x[side][1], drain.y2)
        d.rect("met2", drain.join(spine))
        d.via("via2", spine)
        d.via("via3", spine)
        gate = pair["g"]
        riser_x = (gate.x1, gate.x1 + 0.7) if side < 0 else (gate.x2 - 0.7, gate.x2)
        level = cross_y[side]
        d.via("via2", Box(riser_x[0], gate.y1, riser_x[1], gate.y2), thin=0.065)
        d.rect("met3", Box(riser_x[0], gate.y1, riser_x[1], level[1]))
        target = spine_x[-side]
        d.rect("met3", Box(riser_x[0], level[0], target[1] if side < 0 else target[0], level[1]))
        d.via("via3", Box(target[0], level[0], target[1], level[1]))

    # bank column
    arm_y = (core_ring.y2 + 2.6, core_ring.y2 + 3.6)
    bank_base = core_ring.y2 + 4.0
    band_x = {"band1": (-3.0, -2.4), "band0": (-0.3, 0.3), "band2": (2.4, 3.0)}
    units = []
    ring_link = (4.8, 5.4)
    previous_ring = core_ring
    for k, band in enumerate(BANK_ORDER):
        unit = bank_unit(d, bank_base + k * (BANK_CAP + 2.4))
        units.append((band, unit))
        d.rect("met1", Box(ring_link[0], previous_ring.y2 - 0.41, ring_link[1], unit["ring"].y1 + 0.41))
        previous_ring = unit["ring"]
        for cap, target in zip(unit["caps"], (spine_x[-1], spine_x[1])):
            top = cap["top"]
            arm = Box(top.x1, top.cy - 1.0, top.x2, top.cy + 1.0)
            d.rect("met4", arm.join(Box(target[0], arm.y1, target[1], arm.y2)))
    # every band line runs the whole column, so band1 and band2 load outp and outn alike
    lowest = units[0][1]["switch"]["g"].y1 - 1.0
    highest = units[-1][1]["switch"]["g"].y2
    for band, x in band_x.items():
        gates = [unit["switch"]["g"] for name, unit in units if name == band]
        strap(d, *x, gates, bottom=lowest, top=highest)
        d.label(band, "met3", Box(x[0], lowest, x[1], lowest + 1.0))
    bank_top = units[-1][1]["caps"][0]["capm"].y2

    # fixed capacitor on top of the column
    fixed = d.mim(-FIXED_CAP / 2, bank_top + 2.5, FIXED_CAP)
    capm = fixed["capm"]
    low_x = spine_x[-1]
    high_x = spine_x[1]
    spine_bottom = halves[-1]["pair"]["d"].y1
    d.rect("met4", Box(low_x[0], spine_bottom, low_x[1], capm.y1 + 1.0))
    d.rect("met4", Box(high_x[0], spine_bottom, high_x[1], capm.y1 - 0.6))
    landing = Box(high_x[0], capm.y1 - 1.6, high_x[1], capm.y1 - 0.6)
    d.rect("met3", landing.join(Box(high_x[0], landing.y1, high_x[1], fixed["bottom"].y1)))
    d.via("via3", landing)
    d.label("outp", "met4", Box(low_x[0], bank_base - 0.3, low_x[1], bank_base + 0.7))
    d.label("outn", "met4", Box(high_x[0], bank_base - 0.3, high_x[1], bank_base + 0.7))

    # coupling capacitors, varactors and their feeds
    unit_capm = units[0][1]["caps"][0]["capm"]
    feed_tops = {}
    vvar_x = {-1: (-19.2, -18.4), 1: (18.4, 19.2)}
    vctrl_y = (bias["ring"].y2 + 0.6, bias["ring"].y2 + 1.2)
    vctrl_ends = []
    for side in (-1, 1):
        edge = unit_capm.x1 - 2.5
        x0 = edge - COUPLING_CAP if side < 0 else -edge
        coupling = d.mim(x0, bank_base + 0.6, COUPLING_CAP)
        top = coupling["top"]
        riser = Box(top.x2 - 2.0, arm_y[0], top.x2, top.y1 + 1.0) if side < 0 else \
            Box(top.x1, arm_y[0], top.x1 + 2.0, top.y1 + 1.0)
        d.rect("met4", riser)
        target = spine_x[side]
        d.rect("met4", Box(riser.x1, arm_y[0], target[1] if side < 0 else target[0], arm_y[1]).join(
            Box(target[0], arm_y[0], target[1], arm_y[1])))

        var = varactor(d, core_base, side, top=coupling["bottom"].y1 + 1.0)
        strap(d, *var["gate_x"], var["gates"], bottom=vctrl_y[0])
        vctrl_ends.append(var["gate_x"])
        var_ring = var["ring"]
        ground = Box(var_ring.x2 - 0.41 if side < 0 else var_ring.x1, core_base + 1.0,
                     core_sides["left"].x2 if side < 0 else core_sides["right"].x1, core_base + 2.0)
        d.rect("met2", ground)
        # the core ring end lands on the tail's own tie, which already has its vias
        ring_end = Box(ground.x1, ground.y1, ground.x1 + 0.41, ground.y2) if side < 0 else \
            Box(ground.x2 - 0.41, ground.y1, ground.x2, ground.y2)
        d.via("via1", ring_end)

        # feed resistor between the varactor ring and the core ring
        inside = var_ring.x2 if side < 0 else var_ring.x1
        outside = core_ring.x1 if side < 0 else core_ring.x2
        centre = (inside + outside) / 2
        feed = d.resistor(centre - VARACTOR_FEED["width"] / 2, core_ring.y2 - 4.4,
                          VARACTOR_FEED["width"], VARACTOR_FEED["length"])
        d.via("via1", feed["low"])
        d.via("via1", feed["high"])
        last = var["x"] + var["extent"] - 1.0 - 1.2 if side < 0 else var["x"] + 1.0
        strap_x = (last, last + 1.2)
        vap = feed["low"]
        d.rect("met2", vap.join(Box(strap_x[0], vap.y1, strap_x[1], vap.y2)))
        d.via("via2", Box(strap_x[0], vap.y1, strap_x[1], vap.y2))
        vvar = feed["high"]
        spine = Box(vvar_x[side][0], vvar.y1, vvar_x[side][1], vvar.y2)
        d.rect("met2", vvar.join(spine))
        feed_tops[side] = vvar.y1

    vctrl = Box(vctrl_ends[0][0], vctrl_y[0], vctrl_ends[1][1], vctrl_y[1])
    d.rect("met3", vctrl)
    d.label("vctrl", "met3", Box(vctrl.cx - 0.5, vctrl.y1, vctrl.cx + 0.5, vctrl.y2))

    # vvar to every bank feed
    join = Box(vvar_x[-1][0], fixed["bottom"].y2 + 1.0, vvar_x[1][1], fixed["bottom"].y2 + 1.8)
    d.rect("met2", join)
    d.label("vvar", "met2", Box(-0.5, join.y1, 0.5, join.y2))
    for side in (-1, 1):
        d.rect("met2", Box(vvar_x[side][0], feed_tops[side], vvar_x[side][1], join.y2))
        for _, unit in units:
            head = unit["feeds"][0 if side < 0 else 1]
            route = Box(head.x1, head.cy - 0.25, head.x2, head.cy + 0.25)
            d.rect("met2", route.join(Box(vvar_x[side][0], route.y1, vvar_x[side][1], route.y2)))
    return d


def main():
    if len(sys.argv) > 2:
        sys.exit("usage: vco_core.py [output.gds]")
    output = Path(sys.argv[1]) if len(sys.argv) == 2 else OUTPUT
    output.parent.mkdir(parents=True, exist_ok=True)
    d = draw()
    d.layout.write(str(output))
    box = d.cell.dbbox()
    print(f"{output}: {box.width():.2f} by {box.height():.2f} um")


if __name__ == "__main__":
    main()
