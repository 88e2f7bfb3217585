# ============================================================================
# post_noise.py: in-band capacitance noise estimate from .noise
# ============================================================================
"""Turns the integrated noise of both integ1 phases, printed by the noise
deck, into in-band capacitance noise. This is an estimate: ngspice has no
periodic noise analysis, so each phase is taken as a stationary circuit
whose whole noise is sampled once per cycle."""
import os
import re
import sys

from enacel import kit, measure



def read_figures(text, names):
    figures = {}
    for name in names:
        found = re.findall(rf"^\s*{name}\s*=\s*([-+0-9.eE]+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise measure.MeasurementError(f"{name}: {len(found)} values in the run log")
        figures[name] = float(found[0])
    return figures


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ.get("SIGNOFF_VDD", kit.VDD))
    try:
        with open(os.path.join(folder, "run.log")) as handle:
            figures = read_figures(handle.read(), ("vn_p1_uv", "vn_p2_uv"))
    except (OSError, measure.MeasurementError) as error:
        print(f"post_noise: {error}", file=sys.stderr)
        return 1

    # x1 noise at the end of p2 is held on Cint1 less the share that the
    # next auto-zero clears from the sense node, a factor 1 - beta
    beta = kit.CINT1 / (kit.CINT1 + kit.SENSE_NODE_CAP)
    charge_p1 = kit.SENSE_NODE_CAP * figures["vn_p1_uv"] * 1e-6
    charge_p2 = kit.CINT1 * (1 - beta) * figures["vn_p2_uv"] * 1e-6
    total = (charge_p1 ** 2 + charge_p2 ** 2) ** 0.5
    print("note: estimate from .noise of both phases, not a periodic noise analysis")
    print(f"qnoise_p1_ac = {charge_p1 * 1e18:.1f}")
    print(f"qnoise_p2_ac = {charge_p2 * 1e18:.1f}")
    print(f"cnoise_af = {measure.inband_capacitance_noise(total, vdd, kit.OSR) * 1e18:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
