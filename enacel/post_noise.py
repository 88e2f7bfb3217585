# ============================================================================
# post_noise.py: in-band capacitance noise estimate from .noise
# ============================================================================
"""Runs the noise deck on integ1 held in p1 and in p2 and turns the
integrated noise of both phases into in-band capacitance noise. This is an
estimate: ngspice has no periodic noise analysis, so each phase is taken as
a stationary circuit whose whole noise is sampled once per cycle. A short
transient of integ1 under its real CMFB comes first, and the deck holds the
output common mode at its settled level in each phase. Cint1 and the
sense-node capacitance that refer the noise to charge come from ramps on
the first integrator's network of the same netlist."""
import os
import re
import sys
from pathlib import Path

from enacel import characterise, checkpoint, kit, measure

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "noise.sp"
FIGURES = ("vn_p1_uv", "vn_p2_uv", "cm_out_p1_v", "cmc_p1_v", "cm_out_p2_v", "cmc_p2_v")
TARGET = re.compile(r"^\.param (cm_target_p[12]) = 0$", re.M)


def deck(header, netlist, targets):
    """The noise deck with the corner's header and netlist, holding the
    output common mode at the targets (V) in p1 and p2."""
    text = characterise.deck_text(DECK, header, netlist)
    if sorted(TARGET.findall(text)) != ["cm_target_p1", "cm_target_p2"]:
        raise measure.MeasurementError(f"{DECK.name}: expected one zero setting of each "
                                       "common-mode target")
    return TARGET.sub(lambda found: f".param {found.group(1)} = "
                      f"{targets[found.group(1)]:.6f}", text)


def capacitance_noise(figures, vdd, cint1=kit.CINT1, cx=kit.SENSE_NODE_CAP):
    """Charge noise of each phase (C) and the in-band capacitance noise (F)."""
    # x1 noise at the end of p2 is held on Cint1 less the share that the
    # next auto-zero clears from the sense node, a factor 1 - beta
    beta = cint1 / (cint1 + cx)
    charge_p1 = cx * figures["vn_p1_uv"] * 1e-6
    charge_p2 = cint1 * (1 - beta) * figures["vn_p2_uv"] * 1e-6
    total = (charge_p1 ** 2 + charge_p2 ** 2) ** 0.5
    return charge_p1, charge_p2, measure.inband_capacitance_noise(total, vdd, kit.OSR)


def main():
    try:
        folder, header, netlist = checkpoint.signoff_paths()
    except KeyError as error:
        print(f"post_noise: environment lacks {error}", file=sys.stderr)
        return 2
    vdd = float(os.environ.get("SIGNOFF_VDD", kit.VDD))

    try:
        settled = checkpoint.cmfb_levels(folder / "cmfb", header, netlist)
        targets = {"cm_target_p1": settled["cm_out_p1"], "cm_target_p2": settled["cm_out_p2"]}
        figures = characterise.run_deck(folder, "noise", deck(header, netlist, targets),
                                        FIGURES)
        network = characterise.network(folder, header, netlist)
    except (OSError, measure.MeasurementError) as error:
        print(f"post_noise: {error}", file=sys.stderr)
        return 1

    charge_p1, charge_p2, noise = capacitance_noise(figures, vdd, network["cint1"],
                                                    network["cx"])
    print("note: estimate from .noise of both phases, not a periodic noise analysis")
    print(f"vn_p1_uv = {figures['vn_p1_uv']:.6g}")
    print(f"vn_p2_uv = {figures['vn_p2_uv']:.6g}")
    print(f"cint1_ff = {network['cint1'] * 1e15:.1f}")
    print(f"cx_ff = {network['cx'] * 1e15:.1f}")
    print(f"qnoise_p1_ac = {charge_p1 * 1e18:.1f}")
    print(f"qnoise_p2_ac = {charge_p2 * 1e18:.1f}")
    print(f"cnoise_af = {noise * 1e18:.3f}")
    for name, value in checkpoint.cm_differences(figures, settled).items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
