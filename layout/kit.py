# ============================================================================
# kit.py: SG13G2 layers, PCells and drawing helpers for the cells
# ============================================================================
import json
import math
import os
import subprocess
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
MIM       = (36, 0)
THICKOX   = (44, 0)
VIA3      = (49, 0)
METAL4    = (50, 0)
VIA4      = (66, 0)
METAL5    = (67, 0)
TOPVIA1   = (125, 0)
TOPMETAL1 = (126, 0)
TOPVIA2   = (133, 0)
TOPMETAL2 = (134, 0)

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
for name, pcell, parameters in json.loads(sys.argv[2]):
    device = layout.create_cell(pcell, "SG13_dev", parameters)
    if device is None:
        sys.exit(f"no PCell {pcell}")
    copy = layout.create_cell(name)
    copy.copy_tree(device)
    top.insert(db.CellInstArray(copy.cell_index(), db.Trans()))
top.write(sys.argv[1])
"""


def device_name(kind, w, l, fingers):
    return f"{kind}hv_w{w:g}_l{l:g}_ng{fingers}".replace(".", "p")


def transistors(variants):
    return [(device_name(*v), {"n": "nmosHV", "p": "pmosHV"}[v[0]],
             {"w": f"{v[1]}u", "l": f"{v[2]}u", "ng": str(v[3])}) for v in variants]


def pcells(path, request, dropped=DROPPED):
    python = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
    subprocess.run([python, "-c", PCELL_SCRIPT, str(path), json.dumps(request)], check=True)
    cells = {}
    for cell in gdstk.read_gds(str(path)).cells:
        if cell.name == "pcells":
            continue
        cell.flatten()
        clean = gdstk.Cell(cell.name)
        clean.add(*[p for p in cell.polygons if (p.layer, p.datatype) not in dropped])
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


# ----------------------------------------------------------------------------
# rows
# ----------------------------------------------------------------------------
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


def plain(group, mirrored=False):
    entries = []
    for k, (_, kind, w, l, fingers, drain, gate, source) in enumerate(group):
        flip = mirrored and k >= len(group) / 2
        entries.append((device_name(kind, w, l, fingers), (drain, gate, source), flip))
    return entries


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
# picture
# ----------------------------------------------------------------------------
SHADES = [(NWELL, "#d8d8a0", 0.35), (ACTIV, "#40a040", 0.6), (GATPOLY, "#d03030", 0.7),
          (METAL1, "#3050c0", 0.45), (METAL2, "#b050c0", 0.35), (METAL3, "#30b0b0", 0.5)]


def finish(top, name, n_rows, p_rows, left, right, ports):
    """Wires the rows of an OTA cell, taps them, joins their tracks to the
    Metal3 side columns (left and right, inner to outer), pins the ports,
    draws the well and thick oxide over it, and writes build/layout/NAME.gds."""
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
    columns = {net: -core - COLUMN_AT * k for k, net in enumerate(left)}
    columns.update({net: core + COLUMN_AT * k for k, net in enumerate(right)})
    heights = {}
    for row in rows:
        for net, y in row.all_tracks():
            x0, x1 = row.x0 - TAP_GAP - TAP_WIDTH, row.x1 + TAP_GAP + TAP_WIDTH
            if net in columns:
                x = columns[net]
                x0, x1 = min(x0, x - 0.2), max(x1, x + 0.2)
                via2(top, x, y)
                heights.setdefault(net, []).append(y)
            box(top, METAL2, x0, y - TRACK / 2, x1, y + TRACK / 2)

    for net, ys in heights.items():
        x = columns[net]
        low, high = min(ys) - 0.25, max(ys) + 0.25
        box(top, METAL3, x - COLUMN / 2, low, x + COLUMN / 2, high)
        if net in ports:
            box(top, METAL3PIN, x - COLUMN / 2, low, x + COLUMN / 2, high)
            top.add(gdstk.Label(net, (snap(x), snap((low + high) / 2)),
                                layer=METAL3PIN[0], texttype=METAL3PIN[1]))

    # well and thick oxide
    box(top, NWELL, -core + 0.2, p_rows[0].bottom() - 1.0, core - 0.2, p_rows[-1].top() + 1.0)
    (x0, y0), (x1, y1) = top.bounding_box()
    box(top, THICKOX, x0 - 0.5, y0 - 0.5, x1 + 0.5, y1 + 0.5)

    library = gdstk.Library(name, unit=1e-6, precision=1e-9)
    library.add(top, *top.dependencies(True))
    library.write_gds(str(OUT / f"{name}.gds"))
    return top


def picture(top, path, shades=SHADES, size=(7, 5.5), labels=True):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.patches import Polygon

    figure, axes = plt.subplots(figsize=size, dpi=100)
    for layer, colour, alpha in shades:
        for polygon in top.get_polygons(layer=layer[0], datatype=layer[1]):
            axes.add_patch(Polygon(polygon.points, closed=True, facecolor=colour,
                                   edgecolor="none", alpha=alpha))
    if labels:
        for label in top.labels:
            axes.text(label.origin[0] + 0.4, label.origin[1], label.text, fontsize=7,
                      rotation=90, ha="left", va="center")

    # extra room on the right for the outer column's label
    (x0, y0), (x1, y1) = top.bounding_box()
    axes.set_xlim(x0 - 1, x1 + (2 if labels else 1))
    axes.set_ylim(y0 - 1, y1 + 1)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"{top.name}, IHP SG13G2")
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
