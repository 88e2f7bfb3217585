# ============================================================================
# plot_dac.py: offset DAC transfer plot over corners
# ============================================================================
"""Plots dC against code from the ofsdac_transfer.txt files that the ofsdac
bench writes, one curve a corner, with the ideal line of the typical unit
and the required reach of 1.5 full scale."""
import argparse
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from enacel import kit, measure, offset_dac

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "doc" / "plots" / "ofs_dac_transfer.png"
REACH_FS = 1.5
STYLES = ("-", "--", "-.", ":")


def plot(tables, out):
    figure, axis = plt.subplots(figsize=(5.0, 3.6), dpi=110)
    codes = np.arange(-32, 32)
    unit = kit.cmim(kit.OFS_UNIT_UM, kit.OFS_UNIT_UM) * 1e15
    axis.plot(codes, codes * unit, color="0.6", linewidth=3, label=f"ideal, {unit:.2f} fF a step")
    # dashes keep corners of one cap corner (slow, slow_cold) apart
    for number, (corner, code, dc_ff) in enumerate(tables):
        axis.plot(code, dc_ff, marker=".", markersize=3, linewidth=0.9,
                  linestyle=STYLES[number % len(STYLES)], label=corner)

    reach = REACH_FS * kit.FULL_SCALE * 1e15
    for level in (-reach, reach):
        axis.axhline(level, color="0.3", linestyle=":", linewidth=0.8)
    axis.text(-31, reach + 2, "1.5 full scale", fontsize=7, color="0.3")
    axis.set_xlabel("code OFS[5:0]")
    axis.set_ylabel("dC (fF)")
    axis.set_xlim(-33, 32)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7, loc="lower right")
    figure.tight_layout()
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("tables", nargs="+", type=Path, help="ofsdac_transfer.txt of each corner")
    parser.add_argument("--out", type=Path, default=OUT)
    args = parser.parse_args(argv)
    try:
        tables = [offset_dac.read_table(path) for path in args.tables]
    except (OSError, measure.MeasurementError) as error:
        print(f"plot_dac: {error}", file=sys.stderr)
        return 1
    plot(tables, args.out)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
