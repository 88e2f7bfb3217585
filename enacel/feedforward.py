# ============================================================================
# feedforward.py: ota1_ac with and without the feed-forward pair
# ============================================================================
"""Runs the ota1_ac deck on ota_rfc and again on ota_rfc_core, the same OTA
without its feed-forward pair, and prints both sets of loop figures and the
share of the UGF that the pair carries."""
import os
import re
import subprocess
import sys
from pathlib import Path

from enacel import measure

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "ota1_ac.sp"
SCHEMATIC = ROOT / "spice" / "ota_rfc.sp"
FIGURES = ("gain_db", "ugf_mhz", "pm_deg", "cm_pm_deg", "fc_p2_mhz", "fc_p1_mhz")

INSTANCE = re.compile(r"^(Xota\s.*\S)\s+ota_rfc\s*$", re.M | re.I)
CORE = re.compile(r"^\.subckt\s+ota_rfc_core\b.*?^\.ends\b[^\n]*\n", re.M | re.S | re.I)
SUPPLY = re.compile(r"^\.param\s+vdd\s*=.*$", re.M | re.I)


class BenchError(RuntimeError):
    """A run that did not give its figures."""


def decks(text, header, netlist):
    """The deck as written, and the same deck with the pair removed. The
    core comes from the schematic when the netlist holds a drawn ota_rfc."""
    title, _, body = text.partition("\n")
    body = SUPPLY.sub("", body)
    if len(INSTANCE.findall(body)) != 1:
        raise BenchError(f"{DECK.name}: expected one Xota instance of ota_rfc")
    real = f"{title}\n.include \"{header}\"\n.include \"{netlist}\"\n{body}"

    core = INSTANCE.sub(r"\1 core_vbn core_fp core_fn ota_rfc_core", body)
    extra = ""
    if not CORE.search(netlist.read_text()):
        found = CORE.search(SCHEMATIC.read_text())
        if not found:
            raise BenchError(f"{SCHEMATIC.name} holds no ota_rfc_core")
        extra = found.group(0)
    bare = f"{title}, without the feed-forward pair\n.include \"{header}\"\n" \
           f".include \"{netlist}\"\n{extra}{core}"
    return real, bare


def figures(output):
    """The figures of the list that a run printed, each a finite number."""
    try:
        return measure.printed_figures(output, FIGURES)
    except measure.MeasurementError as error:
        raise BenchError(str(error)) from error


def ngspice(folder, name, text):
    path = folder / f"{name}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True,
                          text=True, stdin=subprocess.DEVNULL)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"ngspice exited with {done.returncode} on {name}.sp")
    return figures(done.stdout)


def renamed(name):
    base, _, unit = name.rpartition("_")
    return f"{base}_noff_{unit}"


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    except KeyError as error:
        print(f"feedforward: environment lacks {error}", file=sys.stderr)
        return 2

    try:
        real_deck, bare_deck = decks(DECK.read_text(), header, netlist)
        real = ngspice(folder, "ota1_ac", real_deck)
        bare = ngspice(folder, "ota1_ac_core", bare_deck)
    except (BenchError, OSError) as failure:
        print(f"feedforward: {failure}", file=sys.stderr)
        return 1
    if real["ugf_mhz"] <= 0:
        print("feedforward: no open-loop UGF", file=sys.stderr)
        return 1

    for name in FIGURES:
        print(f"{name} = {real[name]:.6g}")
    for name in FIGURES:
        print(f"{renamed(name)} = {bare[name]:.6g}")
    print(f"ff_share_pct = {100 * (1 - bare['ugf_mhz'] / real['ugf_mhz']):.3f}")
    print(f"ff_pm_gain_deg = {real['pm_deg'] - bare['pm_deg']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
