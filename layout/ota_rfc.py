# ============================================================================
# ota_rfc.py: layout of the recycling folded-cascode OTA
# ============================================================================
import argparse
import sys

import gdstk

from kit import (OUT, WELL_GAP, Row, device_name, finish, pcells, picture, plain, stacked,
                 transistors)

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
    for group in (CASCODE_N, CASCODE_P, BIAS_N, BIAS_P):
        variants |= {(kind, w, l, fingers) for _, kind, w, l, fingers, *_ in group}
    cells = pcells(OUT / "ota_rfc_pcells.gds", transistors(sorted(variants)))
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
    return finish(top, "ota_rfc", n_rows, p_rows, LEFT, RIGHT, PORTS)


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
