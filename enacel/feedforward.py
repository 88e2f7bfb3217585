# ============================================================================
# feedforward.py: ota1_ac with and without the feed-forward pair
# ============================================================================
"""Runs the ota1_ac deck on ota_rfc and again on ota_rfc_core, the same OTA
without its feed-forward pair, and prints both sets of loop figures and the
share of the UGF that the pair carries."""
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "ota1_ac.sp"
SCHEMATIC = ROOT / "spice" / "ota_rfc.sp"
FIGURES = ("gain_db", "ugf_mhz", "pm_deg", "cm_pm_deg", "fc_p2_mhz", "fc_p1_mhz")

INSTANCE = re.compile(r"^(Xota\s.*\S)\s+ota_rfc\s*$", re.M | re.I)
CORE = re.compile(r"^\.subckt\s+ota_rfc_core\b.*?^\.ends\b[^\n]*\n", re.M | re.S | re.I)
SUPPLY = re.compile(r"^\.param\s+vdd\s*=.*$", re.M | re.I)
FIGURE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*$", re.I)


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
    """The figures that a run printed; a figure line that is not a number
    fails, and so does a figure of the list that is missing."""
    found = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1).lower() in FIGURES:
            try:
                value = float(match.group(2))
            except ValueError as error:
                raise BenchError(f"unreadable figure line {line!r}") from error
            if not math.isfinite(value):
                raise BenchError(f"figure line is not finite: {line!r}")
            found[match.group(1).lower()] = value
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise BenchError(f"no {', '.join(missing)} in the output")
    return found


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
