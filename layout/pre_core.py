# ------------------------------------------------------------------------------
# pre_core.py    draws the preamplifier core in SKY130
# ------------------------------------------------------------------------------

import sys

import klayout.db as db

# ---- layers (GDS number, datatype) --------------------------------------------
LAYER = {
    "nwell":   (64, 20),
    "dnwell":  (64, 18),
    "diff":    (65, 20),
    "tap":     (65, 44),
    "poly":    (66, 20),
    "polyres": (66, 13),
    "licon":   (66, 44),
    "li":      (67, 20),
    "mcon":    (67, 44),
    "met1":    (68, 20),
    "via1":    (68, 44),
    "met2":    (69, 20),
    "via2":    (69, 44),
    "met3":    (70, 20),
    "via3":    (70, 44),
    "met4":    (71, 20),
    "via4":    (71, 44),
    "met5":    (72, 20),
    "rpm":     (86, 20),
    "capm":    (89, 44),
    "nsdm":    (93, 44),
    "psdm":    (94, 20),
    "npc":     (95, 20),
}
TEXT = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5), "met5": (72, 5)}

# ---- cuts: size, spacing, enclosure below, enclosure above (um) --------------
CUT = {
    "licon": (0.17, 0.17, 0.08, 0.08),
    "mcon":  (0.17, 0.19, 0.00, 0.06),
    "via1":  (0.15, 0.17, 0.085, 0.085),
    "via2":  (0.20, 0.20, 0.085, 0.085),
    "via3":  (0.20, 0.20, 0.09, 0.09),
    "via4":  (0.80, 0.80, 0.19, 0.31),
}
STACK = ["li", "met1", "met2", "met3", "met4", "met5"]
VIA_ABOVE = {"li": "mcon", "met1": "via1", "met2": "via2", "met3": "via3", "met4": "via4"}

# ---- device rules (um) -----------------------------------------------------------
STRIP      = 0.36    # source or drain strip between two gates
ENDCAP     = 0.13    # poly past the diffusion
PAD_GAP    = 0.17    # diffusion edge to a widened gate pad
PAD        = 0.33    # gate pad height
IMPLANT    = 0.125   # nsdm or psdm around diffusion
WELL       = 0.18    # nwell around p diffusion and n tap
EDGE       = 0.10    # diffusion edge to its first contact

# ---- capacitor unit (um) ---------------------------------------------------------
PITCH      = 12.5    # unit to unit
CAP        = 10.0    # capm side, one cap_mim_m3_1 of w=10 l=10
CAP_AT     = 1.25    # capm corner inside the unit
PLATE      = (0.5, 0.95, 11.55, 11.55)   # met3 bottom plate inside the unit
TOP        = (1.45, 1.45, 11.05, 11.05)  # met4 over capm

# ---- channel ---------------------------------------------------------------------
TRACK      = 0.8     # signal track width, met2
RAIL       = 2.0     # vdd and vss track width
TRACK_GAP  = 0.8
RISER      = 0.6     # met3 riser width
RISER_GAP  = 1.0     # least centre spacing of two risers


def grid(value):
    return int(round(value * 200)) * 5


class Canvas:
    """One cell, drawn in um, with its pins for the channel."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.pins = []

    def rect(self, layer, x1, y1, x2, y2):
        box = db.Box(grid(min(x1, x2)), grid(min(y1, y2)), grid(max(x1, x2)), grid(max(y1, y2)))
        self.cell.shapes(self.layout.layer(*LAYER[layer])).insert(box)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.layout.layer(*TEXT[layer])).insert(db.Text(text, db.Trans(grid(x), grid(y))))

    def cuts(self, cut, x1, y1, x2, y2):
        """A centred array of cuts that fits inside the box. Returns the array's bounds."""
        size, space = (grid(value) for value in CUT[cut][:2])
        x1, y1, x2, y2 = grid(x1), grid(y1), grid(x2), grid(y2)
        columns = max(1, (x2 - x1 + space) // (size + space))
        rows = max(1, (y2 - y1 + space) // (size + space))
        left = grid((x1 + x2 - columns * size - (columns - 1) * space) / 2000)
        bottom = grid((y1 + y2 - rows * size - (rows - 1) * space) / 2000)
        shapes = self.cell.shapes(self.layout.layer(*LAYER[cut]))
        for column in range(columns):
            for row in range(rows):
                x = left + column * (size + space)
                y = bottom + row * (size + space)
                shapes.insert(db.Box(x, y, x + size, y + size))
        right = left + columns * size + (columns - 1) * space
        top = bottom + rows * size + (rows - 1) * space
        return left / 1000, bottom / 1000, right / 1000, top / 1000

    def via(self, lower, upper, x1, y1, x2, y2):
        """Cuts and landing pads from metal lower up to metal upper, over the box."""
        for below, above in zip(STACK[STACK.index(lower):STACK.index(upper)], STACK[STACK.index(lower) + 1:STACK.index(upper) + 1]):
            cut = VIA_ABOVE[below]
            low, high = CUT[cut][2:]
            a, b, c, d = self.cuts(cut, x1, y1, x2, y2)
            if above == "met5":
                high = max(high, 0.8 - (c - a) / 2)
            self.rect(below, a - low, b - low, c + low, d + low)
            self.rect(above, a - high, b - high, c + high, d + high)

    def pin(self, net, x, y, layer):
        """A point on layer that the channel reaches with a met3 riser."""
        self.pins.append((net, grid(x) / 1000, grid(y) / 1000, layer))


# ==============================================================================
# Devices
# ==============================================================================

def strip_contacts(canvas, x, y1, y2, metal=True):
    """licon, li, mcon and met1 down a source or drain strip centred on x."""
    span = y2 - y1 - 2 * EDGE
    count = max(1, int((span + 0.17) // 0.34))
    bottom = (y1 + y2 - count * 0.17 - (count - 1) * 0.17) / 2
    for row in range(count):
        canvas.rect("licon", x - 0.085, bottom + row * 0.34, x + 0.085, bottom + row * 0.34 + 0.17)
    top = bottom + count * 0.34 - 0.17
    canvas.rect("li", x - 0.085, bottom - 0.08, x + 0.085, top + 0.08)
    if metal:
        canvas.cuts("mcon", x - 0.085, bottom, x + 0.085, top)
        canvas.rect("met1", x - 0.145, bottom - 0.06, x + 0.145, top + 0.06)
    return bottom - 0.08, top + 0.08


def mos(canvas, kind, x, y, w, l, gates, strips, sides):
    """Fingers from (x, y) left to right. gates[k] sits between strips[k] and strips[k + 1],
    and sides[k] says where its pad is ("top", "bottom"). Returns strip centres and pads."""
    count = len(gates)
    pitch = l + STRIP
    width = count * pitch + STRIP
    canvas.rect("diff", x, y, x + width, y + w)
    canvas.rect("nsdm" if kind == "n" else "psdm", x - IMPLANT, y - IMPLANT, x + width + IMPLANT, y + w + IMPLANT)

    centres = [x + STRIP / 2 + index * pitch for index in range(count + 1)]
    for centre in centres:
        strip_contacts(canvas, centre, y, y + w)

    pads = []
    for index, side in enumerate(sides):
        left = x + STRIP + index * pitch
        middle = left + l / 2
        half = max(l, PAD) / 2
        canvas.rect("poly", left, y - ENDCAP, left + l, y + w + ENDCAP)
        if side == "top":
            low, high = y + w + PAD_GAP, y + w + PAD_GAP + PAD
            canvas.rect("poly", left, y + w, left + l, low)
        else:
            low, high = y - PAD_GAP - PAD, y - PAD_GAP
            canvas.rect("poly", left, high, left + l, y)
        canvas.rect("poly", middle - half, low, middle + half, high)
        canvas.cuts("licon", middle - half + 0.08, low + 0.08, middle + half - 0.08, high - 0.08)
        canvas.rect("npc", middle - half - 0.02, low - 0.02, middle + half + 0.02, high + 0.02)
        canvas.rect("li", middle - half, low, middle + half, high)
        pads.append((middle - half, low, middle + half, high))
    return centres, pads


def gate_bar(canvas, pads, metal=True):
    """li, and met1 over it, joining gate pads that lie in one row."""
    x1 = min(pad[0] for pad in pads)
    x2 = max(pad[2] for pad in pads)
    y1, y2 = pads[0][1], pads[0][3]
    canvas.rect("li", x1, y1, x2, y2)
    canvas.rect("npc", x1 - 0.02, y1 - 0.02, x2 + 0.02, y2 + 0.02)
    if metal:
        canvas.cuts("mcon", x1 + 0.06, y1 + 0.06, x2 - 0.06, y2 - 0.06)
        canvas.rect("met1", x1, y1 + 0.02, x2, y2 - 0.02)
    return x1, y1, x2, y2


def bus(canvas, centres, strips, net, y, height=0.8, reach=(0, 0)):
    """A met2 bus at y across every strip of net, with via1 down to each."""
    chosen = [centre for centre, name in zip(centres, strips) if name == net]
    for centre in chosen:
        canvas.cuts("via1", centre - 0.075, y - height / 2 + 0.085, centre + 0.075, y + height / 2 - 0.085)
        canvas.rect("met1", centre - 0.145, y - height / 2, centre + 0.145, y + height / 2)
    canvas.rect("met2", min(chosen) - 0.3 - reach[0], y - height / 2, max(chosen) + 0.3 + reach[1], y + height / 2)
    return min(chosen), max(chosen)


def tap_ring(canvas, kind, x1, y1, x2, y2, width=0.6):
    """A closed ring of substrate (p) or well (n) tap, contacted up to met1."""
    implant = "psdm" if kind == "p" else "nsdm"
    sides = [(x1, y1, x2, y1 + width), (x1, y2 - width, x2, y2), (x1, y1, x1 + width, y2), (x2 - width, y1, x2, y2)]
    for side in sides:
        canvas.rect("tap", *side)
        canvas.rect(implant, side[0] - IMPLANT, side[1] - IMPLANT, side[2] + IMPLANT, side[3] + IMPLANT)
    for number, (a, b, c, d) in enumerate(sides):
        inset = 0.215
        canvas.rect("li", a + 0.13, b + 0.13, c - 0.13, d - 0.13)
        canvas.rect("met1", a + 0.1, b + 0.1, c - 0.1, d - 0.1)
        if number >= 2:
            b, d = b + width + 0.3, d - width - 0.3
        canvas.cuts("licon", a + inset, b + inset, c - inset, d - inset)
        canvas.cuts("mcon", a + inset, b + inset, c - inset, d - inset)


def tap_bar(canvas, kind, x1, y1, x2, y2):
    """A straight tap, contacted up to met1."""
    implant = "psdm" if kind == "p" else "nsdm"
    canvas.rect("tap", x1, y1, x2, y2)
    canvas.rect(implant, x1 - IMPLANT, y1 - IMPLANT, x2 + IMPLANT, y2 + IMPLANT)
    canvas.cuts("licon", x1 + 0.215, y1 + 0.215, x2 - 0.215, y2 - 0.215)
    canvas.rect("li", x1 + 0.13, y1 + 0.13, x2 - 0.13, y2 - 0.13)
    canvas.cuts("mcon", x1 + 0.215, y1 + 0.215, x2 - 0.215, y2 - 0.215)
    canvas.rect("met1", x1 + 0.1, y1 + 0.1, x2 - 0.1, y2 - 0.1)


def met1_pin(canvas, net, x, y):
    """A via stack from met1 up to met3 at (x, y), reached by the channel."""
    canvas.rect("met1", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    canvas.via("met1", "met3", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    canvas.pin(net, x, y, "met3")


def met2_pin(canvas, net, x, y):
    canvas.via("met2", "met3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    canvas.pin(net, x, y, "met3")


def resistor(canvas, x, y, length):
    """res_high_po of w=0.35 standing on (x, y), heads of 2.08 um with 0.19 x 2 um contacts.
    The upper head mirrors the lower, so each contact sits 0.08 um in from its end of the
    poly, inside the 0.175 um of npc beyond it. Returns the centres of the lower and upper head."""
    head = 2.08
    top = y + 2 * head + length
    canvas.rect("poly", x, y, x + 0.35, top)
    canvas.rect("polyres", x, y + head, x + 0.35, y + head + length)
    canvas.rect("rpm", x - 0.46, y - 0.2, x + 0.81, top + 0.2)
    canvas.rect("psdm", x - 0.11, y - 0.11, x + 0.46, top + 0.11)
    canvas.rect("npc", x - 0.095, y - 0.095, x + 0.445, top + 0.095)
    for end, inward in ((y, 1), (top, -1)):
        # spans measured inwards from this end of the poly, as (low, high)
        licon, li, mcon, met1 = (sorted((end + inward * near, end + inward * far))
                                 for near, far in ((0.08, 2.08), (0, 2.16), (0.15, 2.0), (0.05, 2.1)))
        canvas.rect("licon", x + 0.08, licon[0], x + 0.27, licon[1])
        canvas.rect("li", x, li[0], x + 0.35, li[1])
        canvas.cuts("mcon", x + 0.09, mcon[0], x + 0.26, mcon[1])
        canvas.rect("met1", x + 0.03, met1[0], x + 0.32, met1[1])
    return (x + 0.175, y + 1.0), (x + 0.175, top - 1.0)


# ==============================================================================
# Blocks
# ==============================================================================

def input_pair(layout, units, w, l):
    """XM1 (inn, d1) and XM2 (inp, d2) as pairs of fingers, ABBA by row and mirrored
    between two rows, with a tied dummy at each end of each row."""
    canvas = Canvas(layout, "input_pair")
    pattern = [("A", "B", "B", "A")[index % 4] for index in range(units)]
    rows = [pattern, ["B" if unit == "A" else "A" for unit in pattern]]
    net = {"A": ("inn", "d1"), "B": ("inp", "d2")}
    pitch = l + STRIP
    # a substrate tap runs between the rows, so that no channel lies over 15 um from one
    row_gap = 2 * (PAD_GAP + PAD) + 1.3
    buses = {"tail": 3.0, "d1": w / 2, "d2": w - 3.0}

    for number, row in enumerate(rows):
        y = number * (w + row_gap)
        gates, strips, sides = ["tail"], ["tail", "tail"], ["bottom" if number == 0 else "top"]
        for unit in row:
            gate, drain = net[unit]
            inner = (unit == "A") == (number == 0)
            gates += [gate, gate]
            strips += [drain, "tail"]
            sides += ["top" if inner else "bottom"] * 2
        gates.append("tail")
        strips.append("tail")
        sides.append(sides[0])
        centres, pads = mos(canvas, "n", 0, y, w, l, gates, strips, sides)

        # dummies tied to the outer tail strips
        for index, strip in ((0, 0), (len(gates) - 1, len(strips) - 1)):
            x1, y1, x2, y2 = pads[index]
            edge = y + w / 2
            canvas.rect("li", centres[strip] - 0.085, min(edge, y1), centres[strip] + 0.085, max(edge, y2))
            canvas.rect("li", min(x1, centres[strip] - 0.085), y1, max(x2, centres[strip] + 0.085), y2)

        # gate bars, inputs outside and inn between the rows
        for gate in ("inn", "inp"):
            chosen = [pad for pad, name in zip(pads, gates) if name == gate]
            bar = gate_bar(canvas, chosen)
            if gate == "inp":
                met1_pin(canvas, "inp", PAIR_PINS["inp"][number], (bar[1] + bar[3]) / 2)
            else:
                inner_bar = bar

        # drain and tail buses
        for name, level in buses.items():
            bus(canvas, centres, strips, name, y + level, height=1.0, reach=(2.0, 2.0))
            met2_pin(canvas, name, PAIR_PINS[name][number], y + level)

    # inn bars of both rows as one met1 plate over the middle tap
    width = (len(rows[0]) * 2 + 2) * pitch + STRIP
    height = 2 * w + row_gap
    canvas.rect("met1", inner_bar[0], w + PAD_GAP + 0.02, inner_bar[2], w + row_gap - PAD_GAP - 0.02)
    met1_pin(canvas, "inn", PAIR_PINS["inn"][0], w + row_gap / 2)

    tap_ring(canvas, "p", -1.6, -1.6, width + 1.6, height + 1.6)
    middle = (w + 0.9, w + 1.4)
    canvas.rect("tap", -1.6, middle[0], width + 1.6, middle[1])
    canvas.rect("psdm", -1.6, middle[0] - IMPLANT, width + 1.6, middle[1] + IMPLANT)
    canvas.cuts("licon", -0.8, middle[0] + 0.12, width + 0.8, middle[1] - 0.12)
    canvas.rect("li", -1.47, middle[0] + 0.08, width + 1.47, middle[1] - 0.08)
    met1_pin(canvas, "vss", -1.3, height + 1.3)
    return canvas


def nfet_islands(layout, devices, l):
    """Devices side by side, each its own diffusion of fingers sharing source strips.
    devices: (name, drain, gate, source, finger width, fingers)."""
    canvas = Canvas(layout, "mirror_n")
    x = 0.0
    pitch = l + STRIP
    for name, drain, gate, source, width, fingers in devices:
        strips = [source if index % 2 == 0 else drain for index in range(fingers + 1)]
        centres, pads = mos(canvas, "n", x, 0, width, l, [gate] * fingers, strips, ["top"] * fingers)
        bar = gate_bar(canvas, pads)
        low, high = bus(canvas, centres, strips, source, 1.0, reach=(0.6, 0.6))
        met2_pin(canvas, source, low - 0.8, 1.0)
        if drain != source:
            low, high = bus(canvas, centres, strips, drain, width - 1.0, reach=(0.6, 0.6))
            met2_pin(canvas, drain, high + 0.8, width - 1.0)
        met1_pin(canvas, gate, (bar[0] + bar[2]) / 2, (bar[1] + bar[3]) / 2)
        x += fingers * pitch + STRIP + 3.0
    right = x - 3.0
    top = max(device[4] for device in devices) + PAD_GAP + PAD
    tap_ring(canvas, "p", -1.6, -1.6, right + 1.6, top + 1.6)
    met1_pin(canvas, "vss", right + 1.3, top + 1.3)
    return canvas, right


def pmos_block(layout, mirror, second):
    """Mirror load XM3/XM4 interdigitated, and the second stage XM6, in one vdd well.
    mirror and second: (finger width, finger pairs or fingers, l)."""
    canvas = Canvas(layout, "pmos")
    width, units, l = mirror
    pitch = l + STRIP
    pattern = [("A", "B", "B", "A")[index % 4] for index in range(units)]
    strips = ["vdd"]
    for unit in pattern:
        strips += ["d1" if unit == "A" else "d2", "vdd"]
    fingers = len(strips) - 1
    centres, pads = mos(canvas, "p", 0, 0, width, l, ["d1"] * fingers, strips, ["top"] * fingers)
    bar = gate_bar(canvas, pads)
    low, high = bus(canvas, centres, strips, "vdd", 1.0, reach=(0.6, 0.6))
    met2_pin(canvas, "vdd", low - 0.8, 1.0)
    low, high = bus(canvas, centres, strips, "d1", width / 2, reach=(0.6, 0.6))
    met2_pin(canvas, "d1", low - 0.8, width / 2)
    low, high = bus(canvas, centres, strips, "d2", width - 1.0, reach=(0.6, 0.6))
    met2_pin(canvas, "d2", high + 0.8, width - 1.0)
    met1_pin(canvas, "d1", (bar[0] + bar[2]) / 2, (bar[1] + bar[3]) / 2)
    right = fingers * pitch + STRIP

    x = right + 3.0
    width6, fingers6, l = second
    pitch = l + STRIP
    strips = ["vdd" if index % 2 == 0 else "out" for index in range(fingers6 + 1)]
    centres, pads = mos(canvas, "p", x, 0, width6, l, ["d2"] * fingers6, strips, ["top"] * fingers6)
    bar = gate_bar(canvas, pads)
    low, high = bus(canvas, centres, strips, "vdd", 1.0, reach=(0.6, 0.6))
    met2_pin(canvas, "vdd", high + 0.8, 1.0)
    low, high = bus(canvas, centres, strips, "out", width6 - 1.0, reach=(0.6, 0.6))
    met2_pin(canvas, "out", low - 0.8, width6 - 1.0)
    met1_pin(canvas, "d2", (bar[0] + bar[2]) / 2 + 3.0, (bar[1] + bar[3]) / 2)
    right = x + fingers6 * pitch + STRIP

    top = max(width, width6) + PAD_GAP + PAD
    canvas.rect("nwell", -1.6 - WELL - 0.4, -1.6 - WELL - 0.4, right + 1.6 + WELL + 0.4, top + 1.6 + WELL + 0.4)
    tap_ring(canvas, "n", -2.0, -2.0, right + 2.0, top + 2.0)
    met1_pin(canvas, "vdd", -1.7, top + 1.7)
    return canvas, right


def element(canvas, x, y, a, b, mid):
    """One pseudo_res element: two pfets of w=0.42 l=0.5 sharing the drain strip mid,
    each gate on its outer strip, and an n tap on mid in the element's own well. Below
    the tap, in the same well, the settle pfet of w=0.42 l=0.15 joins a and b, its
    strips brought out to the element's on li and its gate padded downwards."""
    w, l = 0.42, 0.5
    centres, pads = mos(canvas, "p", x, y, w, l, [a, b], [a, mid, b], ["top", "top"])
    pad_a, pad_b = pads
    canvas.rect("npc", pad_a[0] - 0.02, pad_a[1] - 0.02, pad_b[2] + 0.02, pad_b[3] + 0.02)
    canvas.rect("li", centres[0] - 0.085, y, centres[0] + 0.085, pad_a[3])
    canvas.rect("li", centres[0] - 0.085, pad_a[1], pad_a[2], pad_a[3])
    canvas.rect("li", centres[2] - 0.085, y, centres[2] + 0.085, pad_b[3])
    canvas.rect("li", pad_b[0], pad_b[1], centres[2] + 0.085, pad_b[3])

    # n tap on mid under the diffusion
    tap = (centres[1] - 0.3, y - 0.27 - 0.2 - 0.41, centres[1] + 0.3, y - 0.27 - 0.2)
    canvas.rect("tap", *tap)
    canvas.rect("nsdm", tap[0] - IMPLANT, tap[1] - IMPLANT, tap[2] + IMPLANT, tap[3] + IMPLANT)
    middle = (tap[1] + tap[3]) / 2
    canvas.rect("licon", centres[1] - 0.085, middle - 0.085, centres[1] + 0.085, middle + 0.085)
    canvas.rect("li", centres[1] - 0.085, middle - 0.165, centres[1] + 0.085, y + 0.1)

    # settle pfet under the tap
    hold_l = 0.15
    low = tap[1] - 0.47 - w
    left = centres[1] - (hold_l + 2 * STRIP) / 2
    hold_centres, hold_pads = mos(canvas, "p", left, low, w, hold_l, ["hold_b"], [a, b], ["bottom"])
    jog = low + w + 0.05
    for outer, inner in ((centres[0], hold_centres[0]), (centres[2], hold_centres[1])):
        canvas.rect("li", inner - 0.085, low + 0.1, inner + 0.085, jog + 0.17)
        canvas.rect("li", min(outer, inner) - 0.085, jog, max(outer, inner) + 0.085, jog + 0.17)
        canvas.rect("li", outer - 0.085, jog, outer + 0.085, y + 0.1)
    canvas.rect("nwell", x - WELL - 0.1, low - WELL - 0.1, x + 2 * STRIP + 2 * l + STRIP + WELL + 0.1, pad_a[3] + 0.2)

    # met1 on each outer terminal, over the gate pads
    ends = []
    for pad, centre in ((pad_a, centres[0]), (pad_b, centres[2])):
        canvas.rect("mcon", centre - 0.085, pad[1] + 0.08, centre + 0.085, pad[1] + 0.25)
        canvas.rect("met1", centre - 0.15, pad[1] + 0.02, centre + 0.15, pad[1] + 0.31)
        ends.append((centre, pad[1] + 0.165))
    return ends, hold_pads


def pseudo_block(layout, name, nets, pinned):
    """An element chain in one row, each element in its own well, each junction on met1,
    and the settle pfets' gates on a met2 bus below. nets run from one end of the chain
    to the other."""
    canvas = Canvas(layout, name)
    spacing = 4.0
    x, previous, bus_top = 0.0, None, None
    for index in range(len(nets) - 1):
        (a_end, b_end), hold_pads = element(canvas, x, 0, nets[index], nets[index + 1], f"mid{index}")
        if previous is None:
            met1_pin(canvas, nets[0], a_end[0] - 1.0, a_end[1])
            canvas.rect("met1", a_end[0] - 1.2, a_end[1] - 0.145, a_end[0], a_end[1] + 0.145)
        else:
            canvas.rect("met1", previous[0], previous[1] - 0.145, a_end[0], a_end[1] + 0.145)
            if nets[index] in pinned:
                met1_pin(canvas, nets[index], (previous[0] + a_end[0]) / 2, a_end[1])
        previous = b_end

        # settle pfet's gate, down to the bus
        bar = gate_bar(canvas, hold_pads)
        bus_top = bar[1] - 0.6
        middle = (bar[0] + bar[2]) / 2
        canvas.rect("met1", middle - 0.15, bus_top - 0.6, middle + 0.15, bar[3] - 0.02)
        canvas.cuts("via1", middle - 0.075, bus_top - 0.5, middle + 0.075, bus_top - 0.1)
        x += spacing
    met1_pin(canvas, nets[-1], previous[0] + 1.0, previous[1])
    canvas.rect("met1", previous[0], previous[1] - 0.145, previous[0] + 1.2, previous[1] + 0.145)

    canvas.rect("met2", -1.2, bus_top - 0.6, x - 1.6, bus_top)
    met2_pin(canvas, "rp", 1.0, bus_top - 0.3)
    return canvas, x


def single(canvas, x, kind, w, l, drain, gate, source):
    """One finger, its source pin to the left, drain pin to the right, gate pin above."""
    centres, pads = mos(canvas, kind, x, 0, w, l, [gate], [source, drain], ["top"])
    mid = w / 2
    for centre, net, step in ((centres[0], source, -1.1), (centres[1], drain, 1.1)):
        canvas.rect("met1", min(centre, centre + step), mid - 0.15, max(centre, centre + step), mid + 0.15)
        met1_pin(canvas, net, centre + step, mid)
    bar = gate_bar(canvas, pads)
    middle = (bar[0] + bar[2]) / 2
    canvas.rect("met1", middle - 0.15, bar[1] + 0.02, middle + 0.15, bar[3] + 0.5)
    met1_pin(canvas, gate, middle, bar[3] + 0.5)
    return x + l + 2 * STRIP + 3.1


def switch_block(layout, name, devices):
    """Single-finger switches, the settle inverter and the release ramp. Devices are grouped
    by kind and body: n on the substrate, p in a well on its body net, and n with any other
    body in an isolated p-well (a hole in the n-well ring of one deep n-well).
    devices: (name, kind, w, l, drain, gate, source, body)."""
    canvas = Canvas(layout, name)
    groups = {}
    for device in devices:
        groups.setdefault((device[1], device[7]), []).append(device)
    order = sorted(groups, key=lambda key: (key[0] == "n" and key[1] != "vss", key[0] == "p", key[1] != "vdd", key))
    x, holes = 3.0, []
    for kind, body in order:
        members = groups[kind, body]
        isolated = kind == "n" and body != "vss"
        if isolated and not holes:
            x += 6.0
        start = x
        for name, _, w, l, drain, gate, source, _ in members:
            x = single(canvas, x, kind, w, l, drain, gate, source)
        height = max(member[2] for member in members) + 1.2
        if kind == "n":
            tap_bar(canvas, "p", start - 3.0, -2.0, x - 2.0, -1.4)
            met1_pin(canvas, body, start - 2.5, -1.7)
            if isolated:
                holes.append((start - 3.4, -2.5, x - 1.2, height))
        else:
            canvas.rect("nwell", start - 3.4, -2.5, x - 1.2, height)
            tap_bar(canvas, "n", start - 3.0, -2.1, x - 1.6, -1.5)
            met1_pin(canvas, body, start - 2.5, -1.8)
        x += 4.0

    # deep n-well under the isolated p-wells, its n-well ring tied to vdd
    if holes:
        deep = (holes[0][0] - 1.03, min(hole[1] for hole in holes) - 1.03,
                holes[-1][2] + 1.03, max(hole[3] for hole in holes) + 1.03)
        canvas.rect("dnwell", *deep)
        ring = db.Region(db.Box(grid(deep[0] - 0.4), grid(deep[1] - 0.4), grid(deep[2] + 0.4), grid(deep[3] + 0.4)))
        for hole in holes:
            ring -= db.Region(db.Box(*(grid(value) for value in hole)))
        canvas.cell.shapes(layout.layer(*LAYER["nwell"])).insert(ring)
        tap_bar(canvas, "n", deep[0] + 0.2, deep[1] - 0.2, deep[2] - 1.0, deep[1] + 0.45)
        met1_pin(canvas, "vdd", deep[0] + 0.5, deep[1] + 0.125)
        x = deep[2] + 6.0
    return canvas, x


def resistor_block(layout, low_net, high_net, length):
    canvas = Canvas(layout, "nulling")
    low, high = resistor(canvas, 0, 0, length)
    met1_pin(canvas, high_net, high[0], high[1])
    canvas.rect("met1", low[0] - 0.125, low[1] - 0.3, low[0] + 1.6, low[1] + 0.3)
    met1_pin(canvas, low_net, low[0] + 1.4, low[1])
    return canvas


# ==============================================================================
# Capacitor arrays
# ==============================================================================

def cap_array(layout, name, roles, nets, links=(), exits=(), plates=(), dummy_net="vss"):
    """Units of cap_mim_m3_1 w=10 l=10 on a 12.5 um pitch. roles[row][column] names each unit,
    nets[role] = (top, bottom); "dummy" units have both plates on dummy_net. links lists
    units whose bottom plate meets the top plate of the unit on their left. exits lists
    (net, row, column) top plates taken down on met5, and plates (net, row, column) bottom
    plates, which rise through the unit's left margin and leave on met5 above the gap."""
    canvas = Canvas(layout, name)
    rows, columns = len(roles), len(roles[0])
    nets = dict(nets, dummy=(dummy_net, dummy_net))
    top = {(r, c): nets[roles[r][c]][0] for r in range(rows) for c in range(columns)}
    bottom = {(r, c): nets[roles[r][c]][1] for r in range(rows) for c in range(columns)}

    for (row, column), top_net in top.items():
        x, y = column * PITCH, row * PITCH
        canvas.rect("capm", x + CAP_AT, y + CAP_AT, x + CAP_AT + CAP, y + CAP_AT + CAP)
        canvas.rect("met3", x + PLATE[0], y + PLATE[1], x + PLATE[2], y + PLATE[3])
        canvas.rect("met4", x + TOP[0], y + TOP[1], x + TOP[2], y + TOP[3])
        for i in range(4):
            for j in range(4):
                cx, cy = x + 2.5 + 2.5 * i, y + 2.5 + 2.5 * j
                canvas.rect("via3", cx - 0.1, cy - 0.1, cx + 0.1, cy + 0.1)

        # bridges to the right and upper neighbours of the same net
        if column + 1 < columns:
            if bottom[row, column + 1] == bottom[row, column]:
                canvas.rect("met3", x + PLATE[2], y + 2.0, x + PITCH + PLATE[0], y + 5.0)
            if top[row, column + 1] == top_net:
                canvas.rect("met4", x + TOP[2], y + 7.5, x + PITCH + TOP[0], y + 10.5)
        if row + 1 < rows:
            if bottom[row + 1, column] == bottom[row, column]:
                canvas.rect("met3", x + 2.0, y + PLATE[3], x + 5.0, y + PITCH + PLATE[1])
            if top[row + 1, column] == top_net:
                canvas.rect("met4", x + 7.5, y + TOP[3], x + 10.5, y + PITCH + TOP[1])

        # a dummy joins its own plates in its left margin
        if roles[row][column] == "dummy":
            canvas.cuts("via3", x + 0.7, y + 3.0, x + 0.9, y + 9.0)
            canvas.rect("met4", x + 0.61, y + 3.0 - 0.09, x + TOP[0], y + 9.0 + 0.09)

    # links of the series capacitor chain
    for row, column in links:
        x, y = column * PITCH, row * PITCH
        canvas.cuts("via3", x + 0.7, y + 3.0, x + 0.9, y + 9.0)
        canvas.rect("met4", x - PITCH + TOP[2], y + 3.0 - 0.09, x + 0.99, y + 9.0 + 0.09)

    # bottom plates up through the left margin, then down on met5 over the gap
    for net, row, column in plates:
        x, y = column * PITCH, row * PITCH
        canvas.cuts("via3", x + 0.7, y + 3.0, x + 0.9, y + 5.5)
        canvas.rect("met4", x - 0.6, y + 2.91, x + 0.99, y + 5.59)
        canvas.via("met4", "met5", x - 0.4, y + 3.85, x + 0.4, y + 4.65)
        canvas.rect("met5", x - 0.8, -3.5, x + 0.8, y + 5.0)
        canvas.via("met3", "met5", x - 0.4, -3.4, x + 0.4, -2.6)
        canvas.pin(net, x, -3.0, "met3")

    # top plates down on met5
    for net, row, column in exits:
        x, y = column * PITCH + 6.25, row * PITCH + 6.25
        canvas.via("met4", "met5", x - 0.4, y - 0.4, x + 0.4, y + 0.4)
        canvas.rect("met5", x - 0.8, -3.5, x + 0.8, y + 0.8)
        canvas.via("met3", "met5", x - 0.4, -3.4, x + 0.4, -2.6)
        canvas.pin(net, x, -3.0, "met3")

    # dummy ring to the channel
    canvas.rect("met3", 1 * PITCH + 3.0, -3.0, 1 * PITCH + 5.0, PLATE[1] + 0.5)
    canvas.pin(dummy_net, 1 * PITCH + 4.0, -3.0, "met3")
    return canvas, columns * PITCH, rows * PITCH


def ringed(inner_rows, inner_columns, role_at):
    """Roles of an array with one ring of dummies around the inner units."""
    roles = [["dummy"] * (inner_columns + 2) for _ in range(inner_rows + 2)]
    for row in range(inner_rows):
        for column in range(inner_columns):
            roles[row + 1][column + 1] = role_at(row, column)
    return roles


# ==============================================================================
# Core
# ==============================================================================

# OTA sizes: (name, drain, gate, source, finger width, fingers), l in um
PAIR_UNITS  = 8                 # finger pairs of each input device, 16 fingers of 20/5
PAIR_W      = 20.0
PAIR_L      = 5.0
PAIR_PINS   = {"tail": (30, 35), "d1": (40, 45), "d2": (50, 55), "inn": (60,), "inp": (65, 70)}
NMOS_L      = 4.0
NMOS = [
    ("XMB", "ib",   "ib", "vss", 8.0,  1),
    ("XMT", "tail", "ib", "vss", 22.0, 4),
    ("XM7", "out",  "ib", "vss", 20.0, 6),
]
PMOS_MIRROR = (20.0, 12, 4.0)   # finger width, finger pairs of XM3 and XM4 together, l
PMOS_SECOND = (10.0, 13, 1.0)   # XM6: finger width, fingers, l
RZ_L        = 45.0

# switches: (name, kind, w, l, drain, gate, source, body). The XS switches are drawn
# beside the feedback chain, the release ramp after it.
SWITCHES = [
    ("XMI1",  "n", 0.42, 0.15, "settle_b", "settle",   "vss",  "vss"),
    ("XMRE",  "n", 0.42, 0.15, "rn",       "settle_b", "rs",   "vss"),
    ("XMRS1", "n", 0.42, 8.0,  "rs",       "ib",       "rt",   "vss"),
    ("XMRS2", "n", 0.42, 8.0,  "rt",       "ib",       "vss",  "vss"),
    ("XMQD",  "n", 0.42, 0.15, "rp",       "settle",   "vss",  "vss"),
    ("XMQN1", "n", 0.42, 8.0,  "vbp",      "ib",       "qt",   "vss"),
    ("XMQN2", "n", 0.42, 8.0,  "qt",       "ib",       "vss",  "vss"),
    ("XS1N",  "n", 1.5,  0.5,  "out",      "rn",       "x",    "vss"),
    ("XSX",   "n", 0.42, 0.5,  "vmid",     "rp",       "x",    "vss"),
    ("XMI2",  "p", 0.84, 0.15, "settle_b", "settle",   "vdd",  "vdd"),
    ("XMRU",  "p", 0.84, 0.15, "rn",       "settle_b", "vdd",  "vdd"),
    ("XMQE",  "p", 0.84, 0.15, "rp",       "settle",   "qs",   "vdd"),
    ("XMQS",  "p", 0.42, 4.0,  "qs",       "vbp",      "vdd",  "vdd"),
    ("XMQB",  "p", 0.42, 4.0,  "vbp",      "vbp",      "vdd",  "vdd"),
    ("XS1P",  "p", 1.5,  0.5,  "out",      "rp",       "x",    "vdd"),
    ("XS2N",  "n", 0.42, 0.5,  "x",        "rn",       "inn",  "x"),
    ("XSIN",  "n", 0.42, 0.5,  "vmid",     "rn",       "inp",  "vmid"),
]
# input clamp: the replica and the ten fingers of the clamp are equal devices, so
# their ratio holds whatever the narrow-channel effect
CLAMP = [
    ("XMCP",  "p", 0.42, 4.0,  "cg",       "rp",       "vdd",  "vdd"),
    ("XME",   "n", 0.42, 0.15, "ce",       "rp",       "vss",  "vss"),
    ("XMCR",  "n", 0.42, 4.0,  "cg",       "cg",       "ce",   "vss"),
] + [(f"XMC{finger}", "n", 0.42, 4.0, "in", "cg", "vss", "vss") for finger in range(10)]
# clamp twin, drawn under XCX's exit so that the ins track stays short and no
# signal riser crosses it
TWIN = [("XMCS",  "n", 0.42, 8.0,  "ins",      "cg",       "vss",  "vss")]
CT_SHAPE    = (10, 4)           # clamp capacitor XCT, inner rows and columns

# pseudo_res chains, the feedback one under the exits of its capacitor segments.
# Both run in the same order from the OTA input, so that rp couples alike into
# each chain's nodes.
FEEDBACK_CHAIN  = (["inn", "fb3", "fb2", "fb1", "out"], {"fb1", "fb2", "fb3"})
REFERENCE_CHAIN = (["inp", "ref3", "ref2", "ref1", "vmid"], {"ref1", "ref2", "ref3"})

# capacitor arrays, inner rows and columns
C1_UNITS    = 124
C2_UNITS    = 4                 # units in each of the four series segments
CD_UNITS    = 100
CX_UNITS    = 30                # XCX, the clamp twin's capacitor, in CD's array from its right edge
CD_SHAPE    = (10, 15)
REF_UNITS   = 4                 # units in each reference chain segment
RAMP_UNITS  = {"rn": 8, "rp": 8}   # ramp capacitors beside CC, units by net
CC_SHAPE    = (5, 6)
C1_SHAPE    = (10, 14)
CN_UNITS    = 3                 # inn's trim to vss, in the middle of C1's top ring of dummies
C2_ROW      = 2                 # lowest inner row of the C2 block, low to keep its exits short

# The feedback chain's block starts 64 um into C1's array, which follows CD's
# array and a 6 um gap, so that it stays under the C2 exits whatever CD's width:
# 37.5 um of longer fb tracks raised the preamplifier gain by 0.05 dB at ff_hot.
CHAIN_AT    = {"pseudo_fb": (CD_SHAPE[1] + 2) * PITCH + 6.0 + 64.0}

# channel tracks from the bottom up; out and inn are kept at opposite ends, and
# ins between quiet nets, since XCX carries whatever couples to ins onto inp
TRACKS = ["out", "vdd", "in", "ce", "cg", "z", "d2", "d1", "tail", "ib", "settle", "settle_b", "rs", "rt",
          "qs", "qt", "vbp", "rn", "rp", "x", "vmid", "ins", "ref1", "ref2", "ref3", "fb1", "fb2", "fb3",
          "vss", "inp", "inn"]
PORTS = ["out", "vmid", "settle", "ib", "vdd", "vss"]


def spare_corners(rows, columns, spare):
    """Inner positions left over by the unit counts, taken as dummies from opposite corners."""
    corners = [(0, 0), (rows - 1, columns - 1), (0, columns - 1), (rows - 1, 0)]
    if spare > len(corners):
        raise SystemExit(f"{spare} spare units in {rows} x {columns}: reshape the array")
    return corners[:spare]


def chain_block(first_row, first_column, prefix, count):
    """Roles of four series segments as columns d, c, b, a from the left, each of count
    units, so that every link from a bottom plate runs to the top plate on its left."""
    def role_at(row, column):
        if first_row <= row < first_row + count and first_column <= column < first_column + 4:
            return prefix + "dcba"[column - first_column]
        return None
    return role_at


def decoupling_array(layout):
    """CD, with the reference chain capacitors (if any) as a block of columns near its
    left edge, after one column of CD that the last segment links to. XCX fills whole
    columns from the right edge, its top plates on inp as CD's are."""
    rows, columns = CD_SHAPE
    first_row = (rows - REF_UNITS) // 2
    chain = chain_block(first_row, 1, "cr", REF_UNITS) if REF_UNITS else (lambda row, column: None)
    spare = rows * columns - CD_UNITS - 4 * REF_UNITS - CX_UNITS
    if spare < 0:
        raise SystemExit(f"CD of {CD_UNITS} units and XCX of {CX_UNITS} do not fit in {rows} x {columns}")

    spares = spare_corners(rows, columns, spare)
    order = [(row, column) for column in reversed(range(columns)) for row in range(rows)]
    twin = [place for place in order if place not in spares and not chain(*place)][:CX_UNITS]

    def role_at(row, column):
        return chain(row, column) or ("dummy" if (row, column) in spares else
                                      "cx" if (row, column) in twin else "cd")

    roles = ringed(rows, columns, role_at)
    nets = {"cd": ("inp", "vss"), "cra": ("vss", "ref1"), "crb": ("ref1", "ref2"),
            "crc": ("ref2", "ref3"), "crd": ("ref3", "inp"), "cx": ("inp", "ins")}
    exits = [("inp", 1, columns - 2)]
    links = []
    if REF_UNITS:
        links = [(row + 1, 2 + index) for row in range(first_row, first_row + REF_UNITS) for index in range(4)]
        exits += [(nets["cr" + segment][0], first_row + 1, 2 + index) for index, segment in enumerate("dcba")]
    # ins leaves from the rightmost twin unit of the lowest inner row
    plates = [("ins", 1, max(column for row, column in twin if row == 0) + 1)] if CX_UNITS else []
    return cap_array(layout, "cd", roles, nets, links=links, exits=exits, plates=plates)


def compensation_array(layout):
    """CC, and beside it each ramp capacitor in two columns of its own."""
    rows, columns = CC_SHAPE
    ramps = list(RAMP_UNITS)

    def role_at(row, column):
        if column < columns:
            return "cc"
        net = ramps[(column - columns) // 2]
        half = -(-RAMP_UNITS[net] // 2)
        filled = half if (column - columns) % 2 == 0 else RAMP_UNITS[net] - half
        return net if row < filled else "dummy"

    roles = ringed(rows, columns + 2 * len(ramps), role_at)
    nets = {"cc": ("z", "out")} | {net: (net, "vss") for net in ramps}
    exits = [("z", 1, 2)] + [(net, 1, columns + 2 + 2 * index) for index, net in enumerate(ramps)]
    return cap_array(layout, "cc", roles, nets, exits=exits, plates=[("out", 1, 4)])


def feedback_array(layout):
    """C1 with the four C2 segments as a block of columns in its centre. From the left
    the columns hold segments d, c, b, a, so that each link runs to the left. CN's
    units take the middle of the top ring."""
    rows, columns = C1_SHAPE
    first_row = C2_ROW
    first_column = (columns - 4) // 2
    segments = "dcba"
    spare = rows * columns - 4 * C2_UNITS - C1_UNITS
    if spare < 0:
        raise SystemExit(f"C1 of {C1_UNITS} units does not fit in {rows} x {columns}")

    chain = chain_block(first_row, first_column, "c2", C2_UNITS)

    spares = spare_corners(rows, columns, spare)

    def role_at(row, column):
        return chain(row, column) or ("dummy" if (row, column) in spares else "c1")

    roles = ringed(rows, columns, role_at)
    # CN's units stand in the top ring, their bottom plates bridged to C1's inn
    first_trim = (columns + 2 - CN_UNITS) // 2
    for column in range(first_trim, first_trim + CN_UNITS):
        roles[rows + 1][column] = "cn"
    nets = {"c1": ("in", "inn"), "c2a": ("out", "fb1"), "c2b": ("fb1", "fb2"), "c2c": ("fb2", "fb3"), "c2d": ("fb3", "inn"),
            "cn": ("vss", "inn")}
    links = [(row + 1, first_column + 1 + index) for row in range(first_row, first_row + C2_UNITS) for index in range(1, 4)]
    bottom_row = first_row + 1
    exits = [(nets["c2" + segment][0], bottom_row, first_column + 1 + index) for index, segment in enumerate(segments)]
    exits.append(("in", 1, 1))
    canvas, width, height = cap_array(layout, "c1_c2", roles, nets, links=links, exits=exits, plates=[("inn", 1, 2)])

    # the in port, on met5 over a C1 unit of the top inner row
    x, y = 3 * PITCH + 6.25, rows * PITCH + 6.25
    canvas.via("met4", "met5", x - 0.4, y - 0.4, x + 0.4, y + 0.4)
    canvas.rect("met5", x - 1.5, y - 1.5, x + 1.5, y + 1.5)
    canvas.port = ("in", x, y)
    return canvas, width, height


def clamp_array(layout):
    """XCT, one block of units inside a ring of dummies."""
    rows, columns = CT_SHAPE
    roles = ringed(rows, columns, lambda row, column: "ct")
    canvas, width, height = cap_array(layout, "ct", roles, {"ct": ("cg", "vss")}, exits=[("cg", 1, 1)])
    return canvas, width, height


def draw(path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = Canvas(layout, "pre_core")
    placed = []

    arrays = [decoupling_array(layout), feedback_array(layout), compensation_array(layout), clamp_array(layout)]
    blocks = [
        input_pair(layout, PAIR_UNITS, PAIR_W, PAIR_L),
        nfet_islands(layout, NMOS, NMOS_L)[0],
        switch_block(layout, "clamp_twin", TWIN)[0],
        pseudo_block(layout, "pseudo_ref", *REFERENCE_CHAIN)[0],
        switch_block(layout, "t_switch", [device for device in SWITCHES if device[0].startswith("XS")])[0],
        pseudo_block(layout, "pseudo_fb", *FEEDBACK_CHAIN)[0],
        switch_block(layout, "release_ramp", [device for device in SWITCHES if not device[0].startswith("XS")])[0],
        switch_block(layout, "input_clamp", CLAMP)[0],
        pmos_block(layout, PMOS_MIRROR, PMOS_SECOND)[0],
        resistor_block(layout, "d2", "z", RZ_L),
    ]

    # ---- channel tracks, for the nets that have pins ------------------------------------
    used = {pin[0] for canvas in [array[0] for array in arrays] + blocks for pin in canvas.pins}
    if used - set(TRACKS):
        raise SystemExit(f"no track for {sorted(used - set(TRACKS))}")
    levels, y = {}, 0.0
    for net in TRACKS:
        if net in used:
            width = RAIL if net in ("vdd", "vss") else TRACK
            levels[net] = (y + width / 2, width)
            y += width + TRACK_GAP
    channel_top = y

    def reach(pin):
        level = levels[pin[0]][0]
        return min(pin[2], level) - 0.5, max(pin[2], level) + 0.5

    def clash(pins):
        for first in pins:
            for second in placed:
                low, high = reach(first)
                other_low, other_high = reach(second)
                apart = abs(first[1] - second[1])
                if (first[0] != second[0] or apart > 0.001) and apart < RISER_GAP and low < other_high and other_low < high:
                    return f"risers of {first[0]} and {second[0]} at x = {first[1]:.2f} and {second[1]:.2f}"
        return None

    def place(canvas, x, y):
        top.cell.insert(db.CellInstArray(canvas.cell.cell_index(), db.Trans(grid(x), grid(y))))
        placed.extend((net, px + x, py + y, layer) for net, px, py, layer in canvas.pins)

    # ---- capacitor arrays above the channel ------------------------------------------
    x = 0.0
    for canvas, width, height in arrays:
        place(canvas, x, channel_top + 6.0)
        if hasattr(canvas, "port"):
            net, px, py = canvas.port
            top.label("met5", net, px + x, py + channel_top + 6.0)
        x += width + 6.0

    # ---- devices below the channel ------------------------------------------------------
    # A block steps right in 0.5 um until none of its risers meets another net's.
    x = 0.0
    for canvas in blocks:
        box = canvas.cell.dbbox()
        x = max(x, CHAIN_AT.get(canvas.cell.name, x))
        for step in range(40):
            dx, dy = x + 0.5 * step - box.left, -4.0 - box.top
            problem = clash([(net, px + dx, py + dy, layer) for net, px, py, layer in canvas.pins])
            if not problem:
                break
        else:
            raise SystemExit(f"{canvas.cell.name} can't be placed: {problem}")
        place(canvas, dx, dy)
        x = dx + box.right + 4.0

    # ---- risers and tracks -------------------------------------------------------------
    for index, pin in enumerate(placed):
        others, placed[:] = placed[:], placed[:index] + placed[index + 1:]
        problem = clash([pin])
        placed[:] = others
        if problem:
            raise SystemExit(problem)
    spans = {}
    for net, x, y, layer in placed:
        level, width = levels[net]
        top.rect("met3", x - RISER / 2, min(y, level), x + RISER / 2, max(y, level))
        top.via("met2", "met3", x - 0.1, level - width / 2 + 0.1, x + 0.1, level + width / 2 - 0.1)
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))
    for net, (low, high) in spans.items():
        level, width = levels[net]
        if net in PORTS:
            low = min(low, -2.0)
        top.rect("met2", low - 0.5, level - width / 2, high + 0.5, level + width / 2)
        if net in PORTS:
            top.label("met2", net, low - 0.5 + 0.3, level)

    layout.write(path)
    box = top.cell.dbbox()
    print(f"pre_core: {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.0f} um2")


if __name__ == "__main__":
    draw(sys.argv[1] if len(sys.argv) > 1 else "build/gds/pre_core.gds")
