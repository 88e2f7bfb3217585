# ============================================================================
# ota_rfc.py: layout of the recycling folded-cascode OTA
# ============================================================================
import argparse
import json
import math
import os
import subprocess
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "layout"

# ----------------------------------------------------------------------------
# layers
# ----------------------------------------------------------------------------
ACTIV     = (1, 0)
GATPOLY   = (5, 0)
CONT      = (6, 0)
METAL1    = (8, 0)
METAL2    = (10, 0)
PSD       = (14, 0)
VIA1      = (19, 0)
VIA2      = (29, 0)
METAL3    = (30, 0)
METAL3PIN = (30, 2)
NWELL     = (31, 0)
THICKOX   = (44, 0)

# Magic reads 40/0 as a substrate cut, and the PMOS PCell puts its bulk pin
# there, so it is dropped with the PCells' pins and markers.
DROPPED = {(40, 0), (51, 0), (63, 0), (5, 2), (8, 2)}

# ----------------------------------------------------------------------------
# dimensions (um)
# ----------------------------------------------------------------------------
GRID       = 0.005
VIA        = 0.19
CONT_SIZE  = 0.16
CONT_GAP   = 0.18
TRACK      = 0.30
TRACK_STEP = 0.65
COLUMN     = 0.40
COLUMN_AT  = 1.00
UNIT_GAP   = 0.60
TAP_GAP    = 1.20
TAP_WIDTH  = 0.60
ROW_GAP    = 1.70
WELL_GAP   = 3.00

PORTS = ["inp", "inn", "fip", "fin", "outp", "outn", "cmc", "vbcm", "ib", "vdd", "vss"]

# ----------------------------------------------------------------------------
# matched rows
# ----------------------------------------------------------------------------
# Each device is two half-width units placed mirror-wise about the centre
# line, so every centroid lies on that line. Dummies close both ends.
INPUT_UNIT  = ("n", 4,  0.5, 1)
PATH_UNIT   = ("n", 24, 0.5, 6)
MIRROR_UNIT = ("p", 5,  2.5, 1)
INPUT_HALF  = ["XM17", "XM18", "XM6", "XM3", "XM5", "XM4"]
MIRROR_HALF = ["XM8a", "XM10a", "XM8b", "XM9", "XM7", "XM10b", "XM8c", "XM10c"]

# unit, drain, gate, source
UNITS = {
    "XM3":   (INPUT_UNIT,  "fn",  "inp", "tail"),
    "XM4":   (INPUT_UNIT,  "dp",  "inp", "tail"),
    "XM5":   (INPUT_UNIT,  "dn",  "inn", "tail"),
    "XM6":   (INPUT_UNIT,  "fp",  "inn", "tail"),
    "XM17":  (PATH_UNIT,   "fcn", "fip", "ffs"),
    "XM18":  (PATH_UNIT,   "fcp", "fin", "ffs"),
    "XM7":   (MIRROR_UNIT, "dp",  "dp",  "vdd"),
    "XM8a":  (MIRROR_UNIT, "fp",  "dp",  "vdd"),
    "XM8b":  (MIRROR_UNIT, "fp",  "dp",  "vdd"),
    "XM8c":  (MIRROR_UNIT, "fp",  "dp",  "vdd"),
    "XM9":   (MIRROR_UNIT, "dn",  "dn",  "vdd"),
    "XM10a": (MIRROR_UNIT, "fn",  "dn",  "vdd"),
    "XM10b": (MIRROR_UNIT, "fn",  "dn",  "vdd"),
    "XM10c": (MIRROR_UNIT, "fn",  "dn",  "vdd"),
}

# ----------------------------------------------------------------------------
# other rows: name, type, w, l, fingers, drain, gate, source
# ----------------------------------------------------------------------------
# Finger counts keep the wide devices 4 to 5.5 um tall, so their tracks run
# over the strips as in the matched rows. XMt is split in two halves either
# side of XM19, which keeps the row symmetric.
CASCODE_N = [
    ("XM13", "n", 16,  0.8, 4, "outp", "vbnc", "fcp"),
    ("XMt",  "n", 5.5, 1.0, 1, "tail", "vbn",  "vss"),
    ("XM19", "n", 12,  1.0, 3, "ffs",  "cmc",  "vss"),
    ("XMt",  "n", 5.5, 1.0, 1, "tail", "vbn",  "vss"),
    ("XM14", "n", 16,  0.8, 4, "outn", "vbnc", "fcn"),
]

CASCODE_P = [
    ("XM11", "p", 20,  0.5, 4, "outp", "vbpc", "fp"),
    ("XM12", "p", 20,  0.5, 4, "outn", "vbpc", "fn"),
]

BIAS_N = [
    ("XMb2", "n", 2,   1.0, 1, "vbn",  "vbn",  "vss"),
    ("XMb7", "n", 2,   1.0, 1, "vbpc", "vbn",  "vss"),
    ("XMb6", "n", 2,   1.0, 1, "vbcm", "vbcm", "vss"),
    ("XMb4", "n", 1,   1.5, 1, "vbnc", "vbnc", "ffs"),
]

BIAS_P = [
    ("XMb0", "p", 10,  2.0, 2, "ib",   "ib",   "vdd"),
    ("XMb1", "p", 5,   2.0, 1, "vbn",  "ib",   "vdd"),
    ("XMb3", "p", 5,   2.0, 1, "vbnc", "ib",   "vdd"),
    ("XMb5", "p", 5,   2.0, 1, "vbcm", "ib",   "vdd"),
    ("XMb8", "p", 1.8, 2.0, 1, "vbpc", "vbpc", "vdd"),
]

# ----------------------------------------------------------------------------
# channel columns on Metal3, inner to outer
# ----------------------------------------------------------------------------
LEFT  = ["fp", "dp", "outp", "fcp", "inp", "tail", "fip", "vss", "vbn", "vbcm", "ib"]
RIGHT = ["fn", "dn", "outn", "fcn", "inn", "ffs", "fin", "vdd", "vbnc", "vbpc", "cmc"]


def snap(value):
    return round(value / GRID) * GRID


def box(cell, layer, x0, y0, x1, y1):
    x0, y0, x1, y1 = snap(x0), snap(y0), snap(x1), snap(y1)
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                             layer=layer[0], datatype=layer[1]))


def on(polygon, layer):
    return (polygon.layer, polygon.datatype) == layer


# ----------------------------------------------------------------------------
# kit PCells
# ----------------------------------------------------------------------------
# KLayout draws every variant in one process, one PCell after another.
PCELL_SCRIPT = r"""
import json, os, sys
kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [kit, os.path.join(kit, "pycell4klayout-api/source/python")]
import klayout.db as db
import sg13g2_pycell_lib
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("pcells")
for name, pcell, w, l, ng in json.loads(sys.argv[2]):
    device = layout.create_cell(pcell, "SG13_dev", {"w": f"{w}u", "l": f"{l}u", "ng": str(ng)})
    if device is None:
        sys.exit(f"no PCell {pcell}")
    copy = layout.create_cell(name)
    copy.copy_tree(device)
    top.insert(db.CellInstArray(copy.cell_index(), db.Trans()))
top.write(sys.argv[1])
"""


def device_name(kind, w, l, fingers):
    return f"{kind}hv_w{w:g}_l{l:g}_ng{fingers}".replace(".", "p")


def pcells(variants):
    path = OUT / "ota_rfc_pcells.gds"
    request = [(device_name(*v), {"n": "nmosHV", "p": "pmosHV"}[v[0]], *v[1:]) for v in variants]
    python = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
    subprocess.run([python, "-c", PCELL_SCRIPT, str(path), json.dumps(request)], check=True)
    cells = {}
    for cell in gdstk.read_gds(str(path)).cells:
        if cell.name == "pcells":
            continue
        cell.flatten()
        clean = gdstk.Cell(cell.name)
        clean.add(*[p for p in cell.polygons if (p.layer, p.datatype) not in DROPPED])
        cells[cell.name] = clean
    return cells


def active_width(cell):
    return max(p.bounding_box()[1][0] for p in cell.polygons if on(p, ACTIV))


class Device:
    """A placed PCell, with the x of its strips and gates in the top cell."""

    def __init__(self, top, cell, x, y, flip, nets):
        width = active_width(cell)
        self.height = max(p.bounding_box()[1][1] for p in cell.polygons if on(p, ACTIV))
        place = (lambda u: x + width - u) if flip else (lambda u: x + u)
        strips = {tuple(p.bounding_box()[i][0] for i in (0, 1))
                  for p in cell.polygons if on(p, METAL1)}
        gates = {tuple(p.bounding_box()[i][0] for i in (0, 1))
                 for p in cell.polygons if on(p, GATPOLY)}
        self.strips = sorted(place((a + b) / 2) for a, b in strips)
        self.gates = sorted(tuple(sorted((place(a), place(b)))) for a, b in gates)
        self.x0, self.x1, self.y = x, x + width, y

        # strips alternate source, drain from the PCell's origin
        drain, self.gate_net, source = nets
        self.strip_nets = [source if k % 2 == 0 else drain for k in range(len(self.strips))]
        if flip and len(self.strips) % 2 == 0:
            self.strip_nets.reverse()

        if flip:
            top.add(gdstk.Reference(cell, (x + width, y), rotation=math.pi, x_reflection=True))
        else:
            top.add(gdstk.Reference(cell, (x, y)))


# ----------------------------------------------------------------------------
# wiring
# ----------------------------------------------------------------------------
def via1(top, x, y):
    half = VIA / 2
    box(top, VIA1, x - half, y - half, x + half, y + half)
    box(top, METAL1, x - half - 0.01, y - half - 0.05, x + half + 0.01, y + half + 0.05)


def via2(top, x, y):
    half = VIA / 2
    box(top, VIA2, x - half, y - half, x + half, y + half)


def gate_contacts(top, device):
    """Poly bar over the gate ends, a contact on each finger, and Metal1 over them."""
    top_y = device.y + device.height
    centres = [(a + b) / 2 for a, b in device.gates]
    # The bar starts 0.18 um above the active so that it makes no gate there.
    box(top, GATPOLY, device.gates[0][0], top_y + 0.18, device.gates[-1][1], top_y + 0.58)
    for (a, b), centre in zip(device.gates, centres):
        box(top, GATPOLY, a, top_y, b, top_y + 0.58)
        box(top, CONT, centre - CONT_SIZE / 2, top_y + 0.30, centre + CONT_SIZE / 2, top_y + 0.46)
    box(top, METAL1, centres[0] - 0.105, top_y + 0.25, centres[-1] + 0.105, top_y + 0.51)
    return centres[len(centres) // 2], top_y + 0.38


class Row:
    """Devices side by side, with a Metal2 track for each net of the row."""

    def __init__(self, y):
        self.y = snap(y)
        self.devices = []
        self.tracks = {}
        self.gate_tracks = {}

    def place(self, top, cells, entries):
        widths = [active_width(cells[entry[0]]) for entry in entries]
        x = snap(-(sum(widths) + UNIT_GAP * (len(entries) - 1)) / 2)
        for (name, nets, flip), width in zip(entries, widths):
            self.devices.append(Device(top, cells[name], x, self.y, flip, nets))
            x = snap(x + width + UNIT_GAP)
        self.x0 = self.devices[0].x0
        self.x1 = self.devices[-1].x1

    def assign(self, strip_nets, gate_nets, under=()):
        """Strip tracks run over the strips, and those in under below the row."""
        lowest = min(d.height for d in self.devices)
        step = (lowest - 0.8) / max(len(strip_nets) - 1, 1)
        for k, net in enumerate(strip_nets):
            self.tracks[net] = snap(self.y + 0.4 + step * k)
        for k, net in enumerate(under):
            self.tracks[net] = snap(self.y - 0.70 - TRACK_STEP * k)
        tallest = max(d.height for d in self.devices)
        for k, net in enumerate(gate_nets):
            self.gate_tracks[net] = snap(self.y + tallest + 1.0 + TRACK_STEP * k)

    def wire(self, top):
        for device in self.devices:
            for x, net in zip(device.strips, device.strip_nets):
                y = self.tracks[net]
                if y < self.y + 0.25:
                    box(top, METAL1, x - 0.105, y - 0.145, x + 0.105, self.y + 0.1)
                via1(top, x, y)
            x, y = gate_contacts(top, device)
            track = self.gate_tracks[device.gate_net]
            box(top, METAL1, x - 0.105, y - 0.13, x + 0.105, track + 0.145)
            via1(top, x, track)

    def bottom(self):
        return min(list(self.tracks.values()) + [self.y]) - TRACK

    def top(self):
        return max(self.gate_tracks.values()) + TRACK

    def all_tracks(self):
        return list(self.tracks.items()) + list(self.gate_tracks.items())


def stacked(below_row, tracks_under=0):
    """Base height of the next row, with room for its own tracks under it."""
    room = 0.70 + TRACK_STEP * (tracks_under - 1) + TRACK if tracks_under else 0.0
    return below_row.top() + ROW_GAP + room


# ----------------------------------------------------------------------------
# taps
# ----------------------------------------------------------------------------
def tap(top, x, y0, y1, substrate):
    box(top, ACTIV, x, y0, x + TAP_WIDTH, y1)
    box(top, METAL1, x + 0.1, y0 + 0.02, x + TAP_WIDTH - 0.1, y1 - 0.02)
    if substrate:
        box(top, PSD, x - 0.18, y0 - 0.18, x + TAP_WIDTH + 0.18, y1 + 0.18)
    count = int((y1 - y0 - 0.14 - CONT_SIZE) / (CONT_SIZE + CONT_GAP)) + 1
    start = y0 + (y1 - y0 - (count * CONT_SIZE + (count - 1) * CONT_GAP)) / 2
    for k in range(count):
        y = start + k * (CONT_SIZE + CONT_GAP)
        box(top, CONT, x + 0.22, y, x + 0.38, y + CONT_SIZE)


def row_taps(top, row, net, substrate):
    y0 = min(row.tracks[net], row.y) - 0.3
    y1 = row.y + min(d.height for d in row.devices)
    for x in (row.x0 - TAP_GAP - TAP_WIDTH, row.x1 + TAP_GAP):
        tap(top, x, y0, y1, substrate)
        via1(top, x + TAP_WIDTH / 2, row.tracks[net])


# ----------------------------------------------------------------------------
# layout
# ----------------------------------------------------------------------------
def matched(half, dummy_unit, dummy_net):
    dummy = device_name(*dummy_unit)
    entries = [(dummy, (dummy_net,) * 3, False)]
    entries += [(device_name(*UNITS[device][0]), UNITS[device][1:], False) for device in half]
    entries += [(device_name(*UNITS[device][0]), UNITS[device][1:], True)
                for device in reversed(half)]
    entries += [(dummy, (dummy_net,) * 3, True)]
    return entries


def plain(group, mirrored=False):
    entries = []
    for k, (_, kind, w, l, fingers, drain, gate, source) in enumerate(group):
        flip = mirrored and k >= len(group) / 2
        entries.append((device_name(kind, w, l, fingers), (drain, gate, source), flip))
    return entries


def build():
    OUT.mkdir(parents=True, exist_ok=True)
    variants = {unit for unit, *_ in UNITS.values()}
    for group in (CASCODE_N, CASCODE_P, BIAS_N, BIAS_P):
        variants |= {(kind, w, l, fingers) for _, kind, w, l, fingers, *_ in group}
    cells = pcells(sorted(variants))
    top = gdstk.Cell("ota_rfc")

    # rows, bottom to top
    bias_n = Row(5.0)
    bias_n.place(top, cells, plain(BIAS_N))
    bias_n.assign([], ["vbn", "vbcm", "vbnc"],
                  under=["vss", "vbn", "vbpc", "ffs", "vbcm", "vbnc"])

    cascode_n = Row(stacked(bias_n))
    cascode_n.place(top, cells, plain(CASCODE_N, mirrored=True))
    cascode_n.assign(["vss", "fcp", "outp", "tail", "ffs", "outn", "fcn"],
                     ["cmc", "vbnc", "vbn"])

    # The 4 um units leave room for five tracks over the strips, so the
    # path pair's nets and the dummies' vss run under the row.
    inputs = Row(stacked(cascode_n, tracks_under=4))
    inputs.place(top, cells, matched(INPUT_HALF, INPUT_UNIT, "vss"))
    inputs.assign(["tail", "fn", "dp", "dn", "fp"], ["inp", "inn", "fip", "fin", "vss"],
                  under=["ffs", "fcn", "fcp", "vss"])

    mirror = Row(inputs.top() + WELL_GAP)
    mirror.place(top, cells, matched(MIRROR_HALF, MIRROR_UNIT, "vdd"))
    mirror.assign(["vdd", "dp", "fp", "fn", "dn"], ["dp", "dn", "vdd"])

    cascode_p = Row(stacked(mirror))
    cascode_p.place(top, cells, plain(CASCODE_P, mirrored=True))
    cascode_p.assign(["vdd", "fp", "outp", "outn", "fn"], ["vbpc"])

    bias_p = Row(stacked(cascode_p, tracks_under=6))
    bias_p.place(top, cells, plain(BIAS_P))
    bias_p.assign([], ["ib", "vbpc"], under=["vdd", "ib", "vbn", "vbnc", "vbcm", "vbpc"])

    n_rows = [bias_n, cascode_n, inputs]
    p_rows = [mirror, cascode_p, bias_p]
    for row in n_rows + p_rows:
        row.wire(top)

    # taps and implant
    for row in n_rows:
        row_taps(top, row, "vss", substrate=True)
    for row in p_rows:
        row_taps(top, row, "vdd", substrate=False)
        tallest = max(d.height for d in row.devices)
        # One pSD box over the row closes the 0.24 um gaps between the PCells' own.
        box(top, PSD, row.x0 - 0.18, row.y - 0.4, row.x1 + 0.18, row.y + tallest + 0.4)

    # tracks and columns
    rows = n_rows + p_rows
    core = snap(max(max(-r.x0, r.x1) for r in rows) + TAP_GAP + TAP_WIDTH + 1.0)
    columns = {net: -core - COLUMN_AT * k for k, net in enumerate(LEFT)}
    columns.update({net: core + COLUMN_AT * k for k, net in enumerate(RIGHT)})
    heights = {}
    for row in rows:
        for net, y in row.all_tracks():
            left, right = row.x0 - TAP_GAP - TAP_WIDTH, row.x1 + TAP_GAP + TAP_WIDTH
            if net in columns:
                x = columns[net]
                left, right = min(left, x - 0.2), max(right, x + 0.2)
                via2(top, x, y)
                heights.setdefault(net, []).append(y)
            box(top, METAL2, left, y - TRACK / 2, right, y + TRACK / 2)

    for net, ys in heights.items():
        x = columns[net]
        low, high = min(ys) - 0.25, max(ys) + 0.25
        box(top, METAL3, x - COLUMN / 2, low, x + COLUMN / 2, high)
        if net in PORTS:
            box(top, METAL3PIN, x - COLUMN / 2, low, x + COLUMN / 2, high)
            top.add(gdstk.Label(net, (snap(x), snap((low + high) / 2)),
                                layer=METAL3PIN[0], texttype=METAL3PIN[1]))

    # well and thick oxide
    box(top, NWELL, -core + 0.2, mirror.bottom() - 1.0, core - 0.2, bias_p.top() + 1.0)
    (x0, y0), (x1, y1) = top.bounding_box()
    box(top, THICKOX, x0 - 0.5, y0 - 0.5, x1 + 0.5, y1 + 0.5)

    library = gdstk.Library("ota_rfc", unit=1e-6, precision=1e-9)
    library.add(top, *top.dependencies(True))
    library.write_gds(str(OUT / "ota_rfc.gds"))
    return top


# ----------------------------------------------------------------------------
# picture
# ----------------------------------------------------------------------------
def picture(top, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.patches import Polygon

    shades = [(NWELL, "#d8d8a0", 0.35), (ACTIV, "#40a040", 0.6), (GATPOLY, "#d03030", 0.7),
              (METAL1, "#3050c0", 0.45), (METAL2, "#b050c0", 0.35), (METAL3, "#30b0b0", 0.5)]
    figure, axes = plt.subplots(figsize=(7, 5.5), dpi=100)
    for layer, colour, alpha in shades:
        for polygon in top.get_polygons(layer=layer[0], datatype=layer[1]):
            axes.add_patch(Polygon(polygon.points, closed=True, facecolor=colour,
                                   edgecolor="none", alpha=alpha))
    for label in top.labels:
        axes.text(label.origin[0] + 0.4, label.origin[1], label.text, fontsize=7,
                  rotation=90, ha="left", va="center")
    (x0, y0), (x1, y1) = top.bounding_box()
    axes.set_xlim(x0 - 1, x1 + 2)
    axes.set_ylim(y0 - 1, y1 + 1)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title("ota_rfc, IHP SG13G2")
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)


def main():
    parser = argparse.ArgumentParser(description="Writes build/layout/ota_rfc.gds.")
    parser.add_argument("--png", help="also draw the layout to this PNG file")
    args = parser.parse_args()
    top = build()
    if args.png:
        picture(top, args.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
