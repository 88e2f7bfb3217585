# ============================================================================
# integ1_sc.py: layout of the first integrator's capacitors and switches
# ============================================================================
import argparse
import sys

import gdstk

from kit import (COLUMN, COLUMN_AT, DROPPED, METAL1, METAL2, METAL3, METAL3PIN, METAL4, METAL5,
                 MIM, NWELL, OUT, PSD, SHADES, TAP_GAP, TAP_WIDTH, THICKOX, TOPMETAL1, TOPMETAL2,
                 TOPVIA1, TOPVIA2, TRACK, TRACK_STEP, UNIT_GAP, VIA, VIA2, VIA3, VIA4, WELL_GAP,
                 Device, active_width, box, device_name, gate_contacts, on, pcells, picture, snap,
                 tap, transistors, via1)

# the MIM PCell's pins as well
DROPPED = DROPPED | {(67, 2), (126, 2)}

# unit side, gap between MIM plates
DAC_UNIT  = (1.145, 1.80)
CREF_UNIT = (3.555, 1.80)
CINT_UNIT = (15.725, 2.00)
PLATE     = 0.60
TM2_WIDTH = 2.00

PORTS = ["snsp", "snsn", "x1p", "x1n", "dacp", "dacn", "vcm", "p1", "p1b", "p2", "p2b",
         "p2e", "p2eb", "rst", "rstb", "pp0", "pp1", "pp2", "pp3", "pp4", "rbp",
         "pn0", "pn1", "pn2", "pn3", "pn4", "rbn", "vdd", "vss"]

# ----------------------------------------------------------------------------
# switch rows, outer to inner on the p side: name, type, w, l, fingers, drain, gate, source
# ----------------------------------------------------------------------------
# The n side is the mirror image, with the n-side names.
SWITCH_N = [
    ("XMazpn", "n", 16, 0.45, 1, "x1n",   "p1",   "snsp"),
    ("XMrspn", "n", 2,  0.45, 1, "snsp",  "rst",  "vcm"),
    ("XMipn",  "n", 4,  0.45, 1, "snsp",  "p2e",  "cap_p"),
    ("XDipn",  "n", 2,  0.45, 1, "cap_p", "p2eb", "cap_p"),
    ("XMrcpn", "n", 2,  0.45, 1, "cap_p", "rst",  "cbp_p"),
    ("XDopn",  "n", 2,  0.45, 1, "cbp_p", "p2b",  "cbp_p"),
    ("XMopn",  "n", 4,  0.45, 1, "cbp_p", "p2",   "x1n"),
]

SWITCH_P = [
    ("XMazpp", "p", 32, 0.45, 1, "x1n",   "p1b",  "snsp"),
    ("XMrspp", "p", 4,  0.45, 1, "snsp",  "rstb", "vcm"),
    ("XMipp",  "p", 8,  0.45, 1, "snsp",  "p2eb", "cap_p"),
    ("XDipp",  "p", 4,  0.45, 1, "cap_p", "p2e",  "cap_p"),
    ("XMrcpp", "p", 4,  0.45, 1, "cap_p", "rstb", "cbp_p"),
    ("XDopp",  "p", 4,  0.45, 1, "cbp_p", "p2",   "cbp_p"),
    ("XMopp",  "p", 8,  0.45, 1, "cbp_p", "p2b",  "x1n"),
]

MIRROR = {"snsp": "snsn", "x1n": "x1p", "cap_p": "cap_n", "cbp_p": "cbp_n",
          "dacp": "dacn", "pp0": "pn0", "pp1": "pn1", "pp2": "pn2", "pp3": "pn3",
          "pp4": "pn4", "rbp": "rbn"}

# Strip tracks under each row, nearest first. vcm and the supply keep the
# Cint1 plates off snsp and x1n, because Cint1 floats through p1 and a
# coupling there leaks x1 as a direct one does.
N_TRACKS = ["snsp", "vcm", "cap_p", "cbp_p", "vss", "x1n"]
P_TRACKS = ["snsp", "vcm", "cap_p", "cbp_p", "vdd", "x1n"]
N_GATES  = ["p2", "p2b", "p2eb", "p2e", "rst", "p1"]
P_GATES  = ["p2b", "p2", "p2e", "p2eb", "rstb", "p1b"]
SHARED   = ["vss", "vdd", "vcm"]

# Metal3 columns, inner to outer; the clocks take the centre channel, away
# from the sense nodes. vcm lies between x1n and snsp because a coupling
# between them is an unswitched capacitor across the first integrator.
SIDE   = ["cbp_p", "cap_p", "x1n", "vcm", "snsp", "vss", "vdd"]
CLOCKS = ["p2", "p2b", "p2e", "p2eb", "rst", "rstb", "p1", "p1b"]
AUTO_ZERO = ["p1", "p1b"]

# ----------------------------------------------------------------------------
# capacitor arrays
# ----------------------------------------------------------------------------
# Cint1 rows, bottom to top: A is the p side (cap_p over cbp_p)
CINT_ROWS = ["BAAB", "ABBA"]
CREF_ROWS = ["AB", "BA"]

# offset DAC half, p side: columns outer to inner, rows bottom to top
DAC_COLUMNS = [
    ["pp4"] * 8,
    ["pp3"] * 8,
    ["pp4"] * 8,
    ["pp2", "pp1", "pp2", "pp0", "rbp", "pp2", "pp1", "pp2"],
]
MIXED_LINES = ["pp2", "pp1", "pp0", "rbp"]


def square(cell, layer, x, y, size):
    x, y = snap(x), snap(y)
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def side_name(net, side):
    return MIRROR.get(net, net) if side > 0 else net


def cap_name(side):
    return f"cmim_{side:g}".replace(".", "p")


# ----------------------------------------------------------------------------
# vias
# ----------------------------------------------------------------------------
def via2(top, x, y):
    square(top, VIA2, x, y, VIA)


# Metal3 up to TopMetal2: each level is a cut, the metal above and its size.
STACK = [
    (VIA3,    METAL4,    VIA,  0.40),
    (VIA4,    METAL5,    VIA,  0.62),
    (TOPVIA1, TOPMETAL1, 0.42, 1.90),
    (TOPVIA2, TOPMETAL2, 0.90, 2.00),
]
LEVELS = [METAL3, METAL4, METAL5, TOPMETAL1, TOPMETAL2]


def stack(top, x, y, high):
    """Vias from Metal3 up to metal high, with a pad on every level."""
    square(top, METAL3, x, y, 0.40)
    for cut, metal, size, pad in STACK[:LEVELS.index(high)]:
        square(top, cut, x, y, size)
        square(top, metal, x, y, pad)


# ----------------------------------------------------------------------------
# switch rows
# ----------------------------------------------------------------------------
class Row:
    """Switches mirrored about the centre line, with Metal2 tracks under them
    for the strip nets and over them for the gates."""

    def __init__(self, top, cells, y, group, strip_nets, gate_nets, channel):
        self.y = snap(y)
        self.devices = []
        entries = []
        for side in (-1, 1):
            order = group if side < 0 else list(reversed(group))
            for _, kind, w, l, fingers, drain, gate, source in order:
                nets = (side_name(drain, side), gate, side_name(source, side))
                entries.append((device_name(kind, w, l, fingers), nets, side > 0))
        widths = [active_width(cells[name]) for name, _, _ in entries]
        half = len(entries) // 2
        x = snap(-channel / 2 - sum(widths[:half]) - UNIT_GAP * (half - 1))
        for k, ((name, nets, flip), width) in enumerate(zip(entries, widths)):
            if k == half:
                x = snap(channel / 2)
            self.devices.append(Device(top, cells[name], x, self.y, flip, nets))
            x = snap(x + width + UNIT_GAP)
        self.x0 = self.devices[0].x0
        self.x1 = self.devices[-1].x1
        self.height = max(d.height for d in self.devices)

        self.tracks = {}
        for k, net in enumerate(strip_nets):
            y = snap(self.y - 0.70 - TRACK_STEP * k)
            self.tracks[net] = y
            self.tracks[side_name(net, 1)] = y
        self.gate_tracks = {net: snap(self.y + self.height + 1.0 + TRACK_STEP * k)
                            for k, net in enumerate(gate_nets)}

    def wire(self, top, supply):
        for device in self.devices:
            for x, net in zip(device.strips, device.strip_nets):
                y = self.tracks[net]
                box(top, METAL1, x - 0.105, y - 0.145, x + 0.105, self.y + 0.1)
                via1(top, x, y)

            # The source and drain strips of the long auto-zero switches face
            # each other over their whole width, x1 against the sense node. A
            # Metal1 line over the gate, tied to the row supply, screens them.
            if device.gate_net in AUTO_ZERO:
                quiet = self.tracks[supply]
                for a, b in device.gates:
                    centre = (a + b) / 2
                    box(top, METAL1, centre - 0.08, quiet, centre + 0.08, self.y + device.height)
                    via1(top, centre, quiet)

            x, y = gate_contacts(top, device)
            track = self.gate_tracks[device.gate_net]
            box(top, METAL1, x - 0.105, y - 0.13, x + 0.105, track + 0.145)
            via1(top, x, track)

    def taps(self, top, net, substrate):
        y0 = self.tracks[net] - 0.3
        y1 = self.y + self.height
        self.tap_x = []
        for x in (self.x0 - TAP_GAP - TAP_WIDTH, self.x1 + TAP_GAP):
            tap(top, x, y0, y1, substrate)
            via1(top, x + TAP_WIDTH / 2, self.tracks[net])
            self.tap_x.append(x)

    def bottom(self):
        return min(self.tracks.values()) - TRACK

    def top(self):
        return max(self.gate_tracks.values()) + TRACK


# ----------------------------------------------------------------------------
# capacitor arrays
# ----------------------------------------------------------------------------
class Array:
    """Units of one size on a square pitch, the outer ring being dummies."""

    def __init__(self, cell, unit, x0, y0, columns, rows):
        self.cell = cell
        self.side, gap = unit
        self.pitch = snap(self.side + gap)
        self.x0, self.y0 = snap(x0), snap(y0)
        self.columns, self.rows = columns, rows
        tm1 = [p.bounding_box() for p in cell.polygons if on(p, TOPMETAL1)][0]
        self.tm1 = (tm1[0][0], tm1[1][0])

    def at(self, i, j):
        return self.x0 + i * self.pitch, self.y0 + j * self.pitch

    def centre(self, i, j):
        x, y = self.at(i, j)
        return x + self.side / 2, y + self.side / 2

    def width(self):
        return (self.columns - 1) * self.pitch + self.side

    def height(self):
        return (self.rows - 1) * self.pitch + self.side

    def place(self, top):
        for i in range(self.columns):
            for j in range(self.rows):
                top.add(gdstk.Reference(self.cell, self.at(i, j)))

    def ring(self, top, outward=0.0):
        """Dummy plates joined on Metal5 and TopMetal1, tied together by
        TopVia1 in the gaps between the units."""
        x0, y0 = self.x0, self.y0
        x1, y1 = x0 + self.width(), y0 + self.height()
        low, high = self.tm1
        band = self.side + 2 * PLATE
        sides = [
            (x0 - PLATE, y0 - PLATE, x1 + PLATE, y0 - PLATE + band, "bottom"),
            (x0 - PLATE, y1 + PLATE - band, x1 + PLATE, y1 + PLATE, "top"),
            (x0 - PLATE, y0 - PLATE, x0 - PLATE + band, y1 + PLATE, "left"),
            (x1 + PLATE - band, y0 - PLATE, x1 + PLATE, y1 + PLATE, "right"),
        ]
        for a, b, c, d, _ in sides:
            box(top, METAL5, a, b, c, d)
        left = (x0 + low - outward, x0 + high)
        right = (x1 - self.side + low, x1 - self.side + high + outward)
        bottom = (y0 + low - outward, y0 + high)
        upper = (y1 - self.side + low, y1 - self.side + high + outward)
        box(top, TOPMETAL1, left[0], bottom[0], right[1], bottom[1])
        box(top, TOPMETAL1, left[0], upper[0], right[1], upper[1])
        box(top, TOPMETAL1, left[0], bottom[0], left[1], upper[1])
        box(top, TOPMETAL1, right[0], bottom[0], right[1], upper[1])

        # one TopVia1 in every gap of the ring
        half_gap = (self.pitch - self.side) / 2
        for i in range(self.columns - 1):
            x = self.at(i, 0)[0] + self.side + half_gap
            for band in (bottom, upper):
                square(top, TOPVIA1, x, sum(band) / 2, 0.42)
        for j in range(self.rows - 1):
            y = self.at(0, j)[1] + self.side + half_gap
            for band in (left, right):
                square(top, TOPVIA1, sum(band) / 2, y, 0.42)

    def outline(self):
        return (self.x0 - PLATE, self.y0 - PLATE,
                self.x0 + self.width() + PLATE, self.y0 + self.height() + PLATE)


def topvia2(top, x, y):
    square(top, TOPVIA2, x, y, 0.90)
    square(top, TOPMETAL1, x, y, 1.90)
    square(top, TOPMETAL2, x, y, TM2_WIDTH)


def via4(top, x, y):
    square(top, VIA4, x, y, VIA)


def label(top, net, x0, y0, x1, y1):
    box(top, METAL3PIN, x0, y0, x1, y1)
    top.add(gdstk.Label(net, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)),
                        layer=METAL3PIN[0], texttype=METAL3PIN[1]))


# ----------------------------------------------------------------------------
# layout
# ----------------------------------------------------------------------------
def build():
    OUT.mkdir(parents=True, exist_ok=True)
    variants = {(kind, w, l, fingers) for group in (SWITCH_N, SWITCH_P)
                for _, kind, w, l, fingers, *_ in group}
    sizes = [DAC_UNIT[0], CREF_UNIT[0], CINT_UNIT[0]]
    request = transistors(sorted(variants))
    request += [(cap_name(side), "cmim", {"w": f"{side}u", "l": f"{side}u"}) for side in sizes]
    cells = pcells(OUT / "integ1_sc_pcells.gds", request, DROPPED)
    top = gdstk.Cell("integ1_sc")
    lines = {}

    # ------------------------------------------------------------------------
    # Cref1, 2 x 2 inside a ring, on the centre line
    # ------------------------------------------------------------------------
    cref_cell = cells[cap_name(CREF_UNIT[0])]
    cref_pitch = snap(sum(CREF_UNIT))
    dac_pitch = snap(sum(DAC_UNIT))
    dac_top = 9 * dac_pitch + DAC_UNIT[0]
    cref = Array(cref_cell, CREF_UNIT, -(3 * cref_pitch + CREF_UNIT[0]) / 2,
                 dac_top - (3 * cref_pitch + CREF_UNIT[0]), 4, 4)
    cref.place(top)
    cref.ring(top)

    y_lo = snap(dac_top + 0.06 + 0.40 + 1.64 + 1.0 + 0.2)
    y_hi = snap(y_lo + 1.0 + 2.0 + 1.0 + 0.2)

    # Tops rise on TopMetal2, bottoms fall on Metal4. Each unit leaves its
    # column on its own side of the array, so the routing of one side is the
    # mirror image of the other.
    c0, yc0 = cref.centre(1, 1)
    c1, yc1 = cref.centre(2, 2)
    jog = 4.0
    # A(0,0): over to the left, up to y_hi
    topvia2(top, c0, yc0)
    box(top, TOPMETAL2, c0 - jog - 1, yc0 - 1, c0 + 1, yc0 + 1)
    box(top, TOPMETAL2, c0 - jog - 1, yc0 - 1, c0 - jog + 1, y_hi + 1)
    # B(1,0): over to the right, up to y_lo
    topvia2(top, c1, yc0)
    box(top, TOPMETAL2, c1 - 1, yc0 - 1, c1 + jog + 1, yc0 + 1)
    box(top, TOPMETAL2, c1 + jog - 1, yc0 - 1, c1 + jog + 1, y_lo + 1)
    topvia2(top, c1 + jog, y_lo)
    # B(0,1) up to y_lo, A(1,1) up to y_hi
    topvia2(top, c0, yc1)
    box(top, TOPMETAL2, c0 - 1, yc1 - 1, c0 + 1, y_lo + 1)
    topvia2(top, c0, y_lo)
    topvia2(top, c1, yc1)
    box(top, TOPMETAL2, c1 - 1, yc1 - 1, c1 + 1, y_hi + 1)

    # bottoms: two Metal4 lines under each column
    port_y = -4.0
    inner, outer = 0.40, -0.40
    bottoms = [
        ("dacp", c0 + outer, cref.at(1, 1)[1]),
        ("dacn", c0 + inner, cref.at(1, 2)[1]),
        ("dacn", c1 - outer, cref.at(2, 1)[1]),
        ("dacp", c1 - inner, cref.at(2, 2)[1]),
    ]
    for net, x, y in bottoms:
        via4(top, x, y - PLATE / 2)
        end = port_y if net == "dacp" else port_y - 1.0
        box(top, METAL4, x - 0.2, end - 0.2, x + 0.2, y - PLATE / 2 + 0.2)
        stack(top, x, end, METAL4)
    for net, a, b in (("dacp", c0 + outer, c1 - inner), ("dacn", c0 + inner, c1 - outer)):
        end = port_y if net == "dacp" else port_y - 1.0
        box(top, METAL3, a - 0.2, end - 0.2, b + 0.2, end + 0.2)
        label(top, net, a - 0.2, end - 0.2, b + 0.2, end + 0.2)

    # vss stub from the ring to the bus
    cref_outline = cref.outline()
    box(top, METAL5, -1.0, -2.6, 1.0, cref_outline[1] + 0.1)

    # ------------------------------------------------------------------------
    # offset DAC halves beside Cref1, mirror images
    # ------------------------------------------------------------------------
    dac_cell = cells[cap_name(DAC_UNIT[0])]
    dac_width = 5 * dac_pitch + DAC_UNIT[0]
    dac_x = cref_outline[0] - 3.0 - PLATE - dac_width
    for side in (-1, 1):
        x0 = dac_x if side < 0 else -dac_x - dac_width
        dac = Array(dac_cell, DAC_UNIT, x0, 0.0, 6, 10)
        dac.place(top)
        dac.ring(top, outward=0.40)

        # columns listed outer to inner; i counts from the left
        for k, nets in enumerate(DAC_COLUMNS):
            i = k + 1 if side < 0 else 4 - k
            cx = dac.centre(i, 1)[0]
            if len(set(nets)) == 1:
                net = side_name(nets[0], side)
                a, b = dac.at(i, 1), dac.at(i, 8)
                box(top, METAL5, a[0] - PLATE, a[1] - PLATE, b[0] + DAC_UNIT[0] + PLATE,
                    b[1] + DAC_UNIT[0] + PLATE)
                via4(top, cx, a[1] - PLATE / 2)
                lines.setdefault(net, []).append((cx, a[1] - PLATE / 2))
                continue
            for m, line in enumerate(MIXED_LINES):
                x = cx + side * (m - 1.5) * 0.60
                net = side_name(line, side)
                tops = [dac.at(i, j + 1)[1] for j, n in enumerate(nets) if n == line]
                for y in tops:
                    via4(top, x, y - PLATE / 2)
                lines.setdefault(net, []).append((x, max(tops) - PLATE / 2))

        # sense sheet and its way out on TopMetal2
        (a, b), (c, d) = dac.at(1, 1), dac.at(4, 8)
        low, high = dac.tm1
        box(top, TOPMETAL1, a + low, b + low, c + high, d + high)
        sheet_x = (a + c + DAC_UNIT[0]) / 2
        sheet_y = d + 0.25
        square(top, TOPVIA2, sheet_x, sheet_y, 0.90)
        end = y_hi if side < 0 else y_lo
        box(top, TOPMETAL2, sheet_x - 1, sheet_y - 1, sheet_x + 1, end + 1)
        if side > 0:
            topvia2(top, sheet_x, y_lo)

    # DAC lines down to their pads; pp4 joins its two columns on Metal3
    steps = {"pp4": 0, "pp3": 1, "pp2": 1, "pp1": 2, "pp0": 3, "rbp": 4}
    for net, ends in lines.items():
        base = next(p for p, n in MIRROR.items() if n == net) if net not in steps else net
        end = port_y - steps[base]
        for x, y in ends:
            box(top, METAL4, x - 0.15, end - 0.2, x + 0.15, y + 0.15)
            stack(top, x, end, METAL4)
        xs = [x for x, _ in ends]
        box(top, METAL3, min(xs) - 0.25, end - 0.25, max(xs) + 0.25, end + 0.25)
        label(top, net, min(xs) - 0.25, end - 0.25, max(xs) + 0.25, end + 0.25)

    # ------------------------------------------------------------------------
    # switch rows
    # ------------------------------------------------------------------------
    channel = len(CLOCKS) * COLUMN_AT + 1.0
    n_row = Row(top, cells, y_hi + 1.0 + 2.0 + 0.70 + TRACK_STEP * len(N_TRACKS),
                SWITCH_N, N_TRACKS, N_GATES, channel)
    p_base = n_row.top() + WELL_GAP + 0.70 + TRACK_STEP * len(P_TRACKS)
    p_row = Row(top, cells, p_base, SWITCH_P, P_TRACKS, P_GATES, channel)
    n_row.wire(top, "vss")
    p_row.wire(top, "vdd")
    n_row.taps(top, "vss", substrate=True)
    p_row.taps(top, "vdd", substrate=False)
    box(top, PSD, p_row.x0 - 0.18, p_row.y - 0.4, p_row.x1 + 0.18, p_row.y + p_row.height + 0.4)
    well_x0 = p_row.tap_x[0] - 1.0
    well_x1 = p_row.tap_x[1] + TAP_WIDTH + 1.0
    box(top, NWELL, well_x0, p_row.tracks["vdd"] - 1.3, well_x1, p_row.y + p_row.height + 1.0)

    # ------------------------------------------------------------------------
    # Cint1, 2 x 4 inside a ring, above the switches
    # ------------------------------------------------------------------------
    cint_cell = cells[cap_name(CINT_UNIT[0])]
    cint_pitch = snap(sum(CINT_UNIT))
    cint_width = 5 * cint_pitch + CINT_UNIT[0]
    cint = Array(cint_cell, CINT_UNIT, -cint_width / 2, p_row.top() + 4.0, 6, 4)
    cint.place(top)
    cint.ring(top)
    core = snap(cint_width / 2 + PLATE + 2.0)

    columns = {net: -core - COLUMN_AT * k for k, net in enumerate(SIDE)}
    columns.update({side_name(net, 1) + ("" if net not in SHARED else "_r"): core + COLUMN_AT * k
                    for k, net in enumerate(SIDE)})
    heights = {}

    def reach(net, x, y, track=False):
        heights.setdefault((net, x), []).append(y)
        if track:
            via2(top, x, y)

    # straps over and under each row: tops on TopMetal2, bottoms on Metal4
    for j, pattern in enumerate(CINT_ROWS, start=1):
        y = cint.at(0, j)[1]
        for letter, side in (("A", -1), ("B", 1)):
            top_net = side_name("cap_p", side)
            bottom_net = side_name("cbp_p", side)
            units = [i + 1 for i, c in enumerate(pattern) if c == letter]
            strap_y = y + (5.5 if side < 0 else 10.2)
            under_y = y + (2.5 if side < 0 else 13.2)
            for i in units:
                x = cint.centre(i, j)[0]
                for dx in (-4.0, 0.0, 4.0):
                    square(top, TOPVIA2, x + dx, strap_y, 0.90)
                    for dy in (-0.3, 0.3):
                        via4(top, x + dx, under_y + dy)
            column_top = columns[top_net]
            column_bottom = columns[bottom_net]
            far = cint.centre(units[-1 if side < 0 else 0], j)[0] - side * 5.0
            box(top, TOPMETAL2, far, strap_y - 1, column_top, strap_y + 1)
            box(top, METAL4, far, under_y - 0.5, column_bottom, under_y + 0.5)
            stack(top, column_top, strap_y, TOPMETAL2)
            stack(top, column_bottom, under_y, METAL4)
            reach(top_net, column_top, strap_y)
            reach(bottom_net, column_bottom, under_y)

    # ring ties to vss on both sides
    cint_outline = cint.outline()
    ring_y = cint.centre(0, 0)[1]
    for side in (-1, 1):
        key = "vss" if side < 0 else "vss_r"
        x = columns[key]
        edge = cint_outline[0] if side < 0 else cint_outline[2]
        box(top, METAL5, x, ring_y - 1.0, edge - side * 0.5, ring_y + 1.0)
        stack(top, x, ring_y, METAL5)
        reach(key, x, ring_y)

    # vss bus under the sense arrays, tied to both vss columns
    bus_x0, bus_x1 = columns["vss"], columns["vss_r"]
    box(top, METAL5, bus_x0 - 0.31, -2.6, bus_x1 + 0.31, -0.6)
    for key in ("vss", "vss_r"):
        stack(top, columns[key], -1.6, METAL5)
        reach(key, columns[key], -1.6)

    # sense nodes to their columns
    box(top, TOPMETAL2, columns["snsp"], y_hi - 1, c1 + 1, y_hi + 1)
    stack(top, columns["snsp"], y_hi, TOPMETAL2)
    reach("snsp", columns["snsp"], y_hi)
    box(top, TOPMETAL1, c0 - 0.95, y_lo - 1, columns["snsn"], y_lo + 1)
    stack(top, columns["snsn"], y_lo, TOPMETAL1)
    reach("snsn", columns["snsn"], y_lo)

    # ------------------------------------------------------------------------
    # row tracks and columns
    # ------------------------------------------------------------------------
    clock_x = {net: (k - (len(CLOCKS) - 1) / 2) * COLUMN_AT for k, net in enumerate(CLOCKS)}
    for row in (n_row, p_row):
        for net, y in row.tracks.items():
            strips = [x for d in row.devices for x, n in zip(d.strips, d.strip_nets) if n == net]
            if net in SHARED:
                left, right = columns[net], columns[net + "_r"]
                reach(net, left, y, True)
                reach(net + "_r", right, y, True)
            elif net in columns and columns[net] < 0:
                left, right = columns[net], max(strips)
                reach(net, left, y, True)
            else:
                left, right = min(strips), columns[net]
                reach(net, right, y, True)
            box(top, METAL2, left - 0.2, y - TRACK / 2, right + 0.2, y + TRACK / 2)
        for net, y in row.gate_tracks.items():
            box(top, METAL2, row.x0 - 0.2, y - TRACK / 2, row.x1 + 0.2, y + TRACK / 2)
            reach(net, clock_x[net], y, True)

    for (net, x), ys in heights.items():
        low, high = min(ys) - 0.25, max(ys) + 0.25
        box(top, METAL3, x - COLUMN / 2, low, x + COLUMN / 2, high)
        if net in PORTS:
            label(top, net, x - COLUMN / 2, low, x + COLUMN / 2, high)

    # thick oxide over the switches
    box(top, THICKOX, n_row.tap_x[0] - 1.5, n_row.bottom() - 1.0,
        n_row.tap_x[1] + TAP_WIDTH + 1.5, p_row.top() + 1.0)

    library = gdstk.Library("integ1_sc", unit=1e-6, precision=1e-9)
    library.add(top, *top.dependencies(True))
    library.write_gds(str(OUT / "integ1_sc.gds"))
    return top


def main():
    parser = argparse.ArgumentParser(description="Writes build/layout/integ1_sc.gds.")
    parser.add_argument("--png", help="also draw the layout to this PNG file")
    args = parser.parse_args()
    top = build()
    if args.png:
        shades = SHADES + [(METAL4, "#c08030", 0.4), (METAL5, "#808080", 0.25),
                           (MIM, "#e0c000", 0.5), (TOPMETAL1, "#50a0e0", 0.25),
                           (TOPMETAL2, "#e05080", 0.35)]
        picture(top, args.png, shades, size=(6, 7), labels=False)
    return 0


if __name__ == "__main__":
    sys.exit(main())
