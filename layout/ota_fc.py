# ============================================================================
# ota_fc.py: layout of the second-integrator folded-cascode OTA
# ============================================================================
import argparse
import sys

import gdstk

from kit import (OUT, WELL_GAP, Row, device_name, finish, pcells, picture, plain, stacked,
                 transistors)

PORTS = ["inp", "inn", "outp", "outn", "cmc", "vbcm", "ib", "vdd", "vss"]

# ----------------------------------------------------------------------------
# input pair
# ----------------------------------------------------------------------------
# Each input device is two 10u/1u halves in ABBA order, so both centroids lie
# on the centre line, with a dummy of the same size at each end.
INPUT_UNIT = ("n", 10, 1.0, 1)
INPUT_HALF = ["XMip", "XMin"]

# unit, drain, gate, source
UNITS = {
    "XMip": (INPUT_UNIT, "foldn", "inp", "tail"),
    "XMin": (INPUT_UNIT, "foldp", "inn", "tail"),
}

# ----------------------------------------------------------------------------
# other rows: name, type, w, l, fingers, drain, gate, source
# ----------------------------------------------------------------------------
# Every finger is a PSP instance of its own in the extracted netlist, so the
# devices keep the schematic's finger counts (one where none is given).
SINKS = [
    ("XMcnp", "n", 10, 1.0, 1, "outp", "vcn",  "lowp"),
    ("XMkp",  "n", 10, 2.0, 1, "lowp", "cmc",  "vss"),
    ("XMt",   "n", 12, 2.0, 1, "tail", "vbcm", "vss"),
    ("XMkn",  "n", 10, 2.0, 1, "lown", "cmc",  "vss"),
    ("XMcnn", "n", 10, 1.0, 1, "outn", "vcn",  "lown"),
]

SOURCES = [
    ("XMsp",  "p", 80, 2.0, 8, "foldp", "ib", "vdd"),
    ("XMsn",  "p", 80, 2.0, 8, "foldn", "ib", "vdd"),
]

CASCODE_P = [
    ("XMcpp", "p", 20, 1.0, 2, "outp", "vcp", "foldp"),
    ("XMcpn", "p", 20, 1.0, 2, "outn", "vcp", "foldn"),
]

BIAS_N = [
    ("XMnm",  "n", 4,  2.0, 1, "vbcm", "vbcm", "vss"),
    ("XMncp", "n", 4,  2.0, 1, "vcp",  "vbcm", "vss"),
    ("XMncn", "n", 1,  4.0, 1, "vcn",  "vcn",  "vss"),
]

BIAS_P = [
    ("XMpb",  "p", 20, 2.0, 1, "ib",   "ib",  "vdd"),
    ("XMpm",  "p", 20, 2.0, 1, "vbcm", "ib",  "vdd"),
    ("XMpcn", "p", 20, 2.0, 1, "vcn",  "ib",  "vdd"),
    ("XMpcp", "p", 1,  1.6, 1, "vcp",  "vcp", "vdd"),
]

# ----------------------------------------------------------------------------
# channel columns on Metal3, inner to outer
# ----------------------------------------------------------------------------
# lowp and lown stay on the sink row and get no column.
LEFT  = ["foldp", "outp", "tail", "inp", "vss", "vbcm", "cmc"]
RIGHT = ["foldn", "outn", "inn", "vdd", "ib", "vcn", "vcp"]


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


def build():
    OUT.mkdir(parents=True, exist_ok=True)
    variants = {unit for unit, *_ in UNITS.values()}
    for group in (SINKS, SOURCES, CASCODE_P, BIAS_N, BIAS_P):
        variants |= {(kind, w, l, fingers) for _, kind, w, l, fingers, *_ in group}
    cells = pcells(OUT / "ota_fc_pcells.gds", transistors(sorted(variants)))
    top = gdstk.Cell("ota_fc")

    # rows, bottom to top
    bias_n = Row(5.0)
    bias_n.place(top, cells, plain(BIAS_N))
    bias_n.assign([], ["vbcm", "vcn"], under=["vss", "vbcm", "vcp", "vcn"])

    sinks = Row(stacked(bias_n))
    sinks.place(top, cells, plain(SINKS, mirrored=True))
    sinks.assign(["vss", "lowp", "outp", "tail", "outn", "lown"], ["vcn", "cmc", "vbcm"])

    inputs = Row(stacked(sinks))
    inputs.place(top, cells, matched(INPUT_HALF, INPUT_UNIT, "vss"))
    inputs.assign(["vss", "tail", "foldn", "foldp"], ["inp", "inn", "vss"])

    sources = Row(inputs.top() + WELL_GAP)
    sources.place(top, cells, plain(SOURCES, mirrored=True))
    sources.assign(["vdd", "foldp", "foldn"], ["ib"])

    cascode_p = Row(stacked(sources))
    cascode_p.place(top, cells, plain(CASCODE_P, mirrored=True))
    cascode_p.assign(["foldp", "outp", "outn", "foldn", "vdd"], ["vcp"])

    bias_p = Row(stacked(cascode_p, tracks_under=5))
    bias_p.place(top, cells, plain(BIAS_P))
    bias_p.assign([], ["ib", "vcp"], under=["vdd", "ib", "vbcm", "vcn", "vcp"])

    n_rows = [bias_n, sinks, inputs]
    p_rows = [sources, cascode_p, bias_p]
    return finish(top, "ota_fc", n_rows, p_rows, LEFT, RIGHT, PORTS)


def main():
    parser = argparse.ArgumentParser(description="Writes build/layout/ota_fc.gds.")
    parser.add_argument("--png", help="also draw the layout to this PNG file")
    args = parser.parse_args()
    top = build()
    if args.png:
        picture(top, args.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
