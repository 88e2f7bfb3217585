# ============================================================================
# post_density.py: bitstream density figures of one bench run
# ============================================================================
"""Reads the bitstream that a deck wrote in its run folder and prints the
density figures as `name = value` lines."""
import argparse
import os
import sys

from enacel import kit, measure


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--wave", default="bs.txt")
    parser.add_argument("--first", type=int, required=True, help="first counted cycle")
    parser.add_argument("--cycles", type=int, default=200)
    parser.add_argument("--period", type=float, default=1 / kit.F_CLK)
    parser.add_argument("--phase", type=float, default=0.75, help="sample point within a cycle")
    parser.add_argument("--dcfs", type=float, default=None)
    args = parser.parse_args(argv)

    folder = os.environ.get("SIGNOFF_DIR", ".")
    dcfs = args.dcfs
    if dcfs is None:
        if "SIGNOFF_DCFS" not in os.environ:
            print("post_density: no dcfs given and SIGNOFF_DCFS unset", file=sys.stderr)
            return 1
        dcfs = float(os.environ["SIGNOFF_DCFS"])
    vdd = float(os.environ.get("SIGNOFF_VDD", kit.VDD))

    try:
        time, value = measure.read_waveform(os.path.join(folder, args.wave))
        bits = measure.sample_bits(time, value, args.period, args.first, args.cycles,
                                   args.phase, vdd)
    except measure.MeasurementError as error:
        print(f"post_density: {error}", file=sys.stderr)
        return 1

    ideal = measure.ideal_density(dcfs)
    weighted = measure.density_weighted(bits)
    print(f"density = {weighted:.5f}")
    print(f"density_plain = {measure.density_plain(bits):.5f}")
    print(f"density_ideal = {ideal:.5f}")
    print(f"density_error = {measure.density_error(bits, ideal):.5f}")
    print(f"offset_pct_fs = {measure.offset_pct_fs(weighted, ideal):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
