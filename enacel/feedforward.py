# ============================================================================
# feedforward.py: ota1_ac with the feed-forward path driven and held
# ============================================================================
"""Runs the ota1_ac deck twice on one ota_rfc netlist: with the path's gates
on the OTA inputs, as in integ1, and with them held at the input common
mode. Prints both sets of loop figures, the margin that the path buys and its
share of the loop gain at the p2 and p1 crossovers. A short transient of
integ1 under its real CMFB comes first, and both runs hold the output common
mode at its settled levels; the figures say how far the deck's levels lie
from them."""
import re
import subprocess
import sys
from pathlib import Path

from enacel import checkpoint, measure

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "ota1_ac.sp"
FIGURES = ("gain_db", "ugf_mhz", "pm_deg", "pm_ol_deg", "pm_p2_deg", "pm_p1_deg",
           "gap_peak_db", "cm_pm_deg", "fc_p2_mhz", "fc_p1_mhz", "f_net_mhz", "r_az_ohm",
           "vaz_p1_uv", "idd_ua", "cm_out_p1_v", "cmc_p1_v", "cm_out_p2_v", "cmc_p2_v")
PROBES = ("t_probe_p2_db", "t_probe_p1_db")

SUPPLY = re.compile(r"^\.param\s+vdd\s*=.*$", re.M | re.I)
PATH = re.compile(r"^\.param\s+ffpath\s*=\s*1\s*$", re.M | re.I)
PROBE = re.compile(r"^set (probe_p[12]) = 0$", re.M)
TARGET = re.compile(r"^set (cm_target_p[12]) = 0$", re.M)


class BenchError(RuntimeError):
    """A run that did not give its figures."""


def decks(text, header, netlist, crossovers, targets):
    """The deck with the path driven, and with it held and the loop gain
    probed at the driven run's p2 and p1 crossovers (Hz). Both hold the
    output common mode at the targets (V) in p2 and p1."""
    title, _, body = text.partition("\n")
    body = SUPPLY.sub("", body)
    if len(PATH.findall(body)) != 1:
        raise BenchError(f"{DECK.name}: expected one line .param ffpath=1")
    if sorted(PROBE.findall(body)) != ["probe_p1", "probe_p2"]:
        raise BenchError(f"{DECK.name}: expected one zero setting of each loop gain probe")
    if sorted(TARGET.findall(body)) != ["cm_target_p1", "cm_target_p2"]:
        raise BenchError(f"{DECK.name}: expected one zero setting of each common-mode target")
    body = TARGET.sub(lambda found: f"set {found.group(1)} = {targets[found.group(1)]:.6f}",
                      body)
    include = f".include \"{header}\"\n.include \"{netlist}\"\n"
    driven = f"{title}\n{include}{body}"

    held = PATH.sub(".param ffpath=0", body)
    held = PROBE.sub(lambda found: f"set {found.group(1)} = "
                     f"{crossovers[found.group(1)]:.6e}", held)
    return driven, f"{title}, feed-forward path held\n{include}{held}"


def figures(output, names=FIGURES):
    """The figures of the list that a run printed, each a finite number."""
    try:
        return measure.printed_figures(output, names)
    except measure.MeasurementError as error:
        raise BenchError(str(error)) from error


def ngspice(folder, name, text, names=FIGURES):
    path = folder / f"{name}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True,
                          text=True, stdin=subprocess.DEVNULL)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"ngspice exited with {done.returncode} on {name}.sp")
    return figures(done.stdout, names)


def renamed(name):
    base, _, unit = name.rpartition("_")
    return f"{base}_noff_{unit}"


def share_pct(probe_db):
    """Share of the loop gain at a crossover of the driven run that the path
    carries, from the held run's loop gain there."""
    return 100 * (1 - 10 ** (probe_db / 20))


def main():
    try:
        folder, header, netlist = checkpoint.signoff_paths()
    except KeyError as error:
        print(f"feedforward: environment lacks {error}", file=sys.stderr)
        return 2

    try:
        settled = checkpoint.cmfb_levels(folder / "cmfb", header, netlist)
        targets = {"cm_target_p2": settled["cm_out_p2"], "cm_target_p1": settled["cm_out_p1"]}
        text = DECK.read_text()
        driven_deck, _ = decks(text, header, netlist, {"probe_p2": 0, "probe_p1": 0}, targets)
        driven = ngspice(folder, "ota1_ac", driven_deck)
        crossovers = {"probe_p2": driven["fc_p2_mhz"] * 1e6,
                      "probe_p1": driven["fc_p1_mhz"] * 1e6}
        _, held_deck = decks(text, header, netlist, crossovers, targets)
        held = ngspice(folder, "ota1_ac_held", held_deck, FIGURES + PROBES)
    except (BenchError, OSError, measure.MeasurementError) as failure:
        print(f"feedforward: {failure}", file=sys.stderr)
        return 1

    for name in FIGURES:
        print(f"{name} = {driven[name]:.6g}")
    for name in FIGURES:
        print(f"{renamed(name)} = {held[name]:.6g}")
    print(f"ff_pm_gain_deg = {driven['pm_deg'] - held['pm_deg']:.3f}")
    print(f"ff_share_pct = {share_pct(held['t_probe_p2_db']):.3f}")
    print(f"ff_share_p1_pct = {share_pct(held['t_probe_p1_db']):.3f}")
    for name, value in checkpoint.cm_differences(driven, settled).items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
