# ============================================================================
# plot_loop.py: ota_rfc loop gain plot in p2 and p1
# ============================================================================
"""Plots the OTA1 loop gain in the p2 and p1 configurations from the ota1_ac
decks that signoff ran at typ, with the feed-forward path driven and held."""
import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

from enacel import feedforward

ROOT = Path(__file__).resolve().parent.parent
BENCH = "ota1_ac"
CORNER = "typ"
OUT = ROOT / "build" / "plots"
RUN = OUT / "spec" / BENCH / CORNER
WORK = OUT / "loop"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
KIT_INIT = KIT / "libs.tech" / "ngspice" / ".spiceinit"

ANCHOR = "  let t_ph = 180*cph(t)/pi\n"
WRDATA = "  wrdata loop_{$phase}.txt t_db t_ph\n"
PHASES = {2: "p2", 1: "p1"}
EXTRACTED = re.compile(r"^\*\s*ota_rfc, extracted by (\S+)", re.M)

# the bench prints its figures to 6 digits
TOLERANCE_REL = 1e-4
TOLERANCE_DEG = 0.01


class PlotError(RuntimeError):
    """A run or a file that gave no usable loop gain."""


# ----------------------------------------------------------------------------
# deck
# ----------------------------------------------------------------------------
def run_folder(rerun):
    deck = RUN / f"{BENCH}.sp"
    if rerun or not deck.is_file() or not (RUN / f"{BENCH}_held.sp").is_file():
        command = ["signoff", "sim", "signoff/enacel.toml", BENCH, "--corner", CORNER,
                   "--out", str(OUT.relative_to(ROOT)), "-j", "1"]
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True,
                              stdin=subprocess.DEVNULL)
        if done.returncode != 0 or not deck.is_file():
            tail = (done.stdout + done.stderr)[-2000:]
            raise PlotError(f"{' '.join(command)} failed:\n{tail}")
    for name in (f"{BENCH}.sp", f"{BENCH}_held.sp", "header.spice", "cells.spice"):
        if not (RUN / name).is_file():
            raise PlotError(f"{RUN} holds no {name}")
    return deck


def loop_deck(text):
    if text.count(ANCHOR) != 1:
        raise PlotError(f"{BENCH}.sp: expected one line {ANCHOR.strip()!r}")
    return text.replace(ANCHOR, ANCHOR + WRDATA)


def netlist_label(cells):
    found = EXTRACTED.search(cells)
    if found:
        return f"ota_rfc extracted ({found.group(1)})"
    return "ota_rfc schematic"


# ----------------------------------------------------------------------------
# simulation
# ----------------------------------------------------------------------------
def simulate(deck, folder):
    if not KIT_INIT.is_file():
        raise PlotError(f"no ngspice set-up of the kit at {KIT_INIT}")
    folder.mkdir(parents=True, exist_ok=True)
    for phase in PHASES:
        (folder / f"loop_{phase}.txt").unlink(missing_ok=True)

    # The kit set-up loads the PSP models, and the thread count is pinned
    # here because the copied deck runs outside signoff.
    (folder / ".spiceinit").write_text(KIT_INIT.read_text() + "\nset num_threads=1\n")
    (folder / f"{BENCH}_loop.sp").write_text(deck)
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", f"{BENCH}_loop.sp"], cwd=folder, env=environment,
                          capture_output=True, text=True, stdin=subprocess.DEVNULL)
    (folder / f"{BENCH}_loop.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise PlotError(f"ngspice exited with {done.returncode} on {BENCH}_loop.sp")

    try:
        bench = feedforward.figures(done.stdout)
    except feedforward.BenchError as error:
        raise PlotError(str(error)) from error
    loops = {}
    for phase in PHASES:
        path = folder / f"loop_{phase}.txt"
        if not path.is_file():
            raise PlotError(f"ngspice wrote no {path.name}")
        loops[phase] = read_loop(path.read_text())
    return bench, loops


# ----------------------------------------------------------------------------
# parsing and margins
# ----------------------------------------------------------------------------
def read_loop(text):
    """Frequency, magnitude (dB) and phase (deg) from wrdata columns."""
    frequency, magnitude, phase = [], [], []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 4:
            raise PlotError(f"line {number}: expected 4 columns, got {len(fields)}")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise PlotError(f"line {number}: {line.strip()!r} is not numeric") from error
        if not all(math.isfinite(value) for value in values):
            raise PlotError(f"line {number}: {line.strip()!r} is not finite")
        if values[0] != values[2]:
            raise PlotError(f"line {number}: the two frequency columns differ")
        if frequency and values[0] <= frequency[-1]:
            raise PlotError(f"line {number}: frequency does not rise")
        frequency.append(values[0])
        magnitude.append(values[1])
        phase.append(values[3])
    if len(frequency) < 2:
        raise PlotError("fewer than two points")
    return frequency, magnitude, phase


def wrapped(phase):
    return phase - 360 * math.ceil(phase / 360)


def crossover(frequency, magnitude, phase):
    """Last falling 0 dB crossing and its phase margin, read with linear
    interpolation in frequency as ngspice's meas does, or None."""
    found = None
    for index in range(1, len(frequency)):
        if magnitude[index - 1] > 0 >= magnitude[index]:
            found = index
    if found is None:
        return None

    low, high = found - 1, found
    share = magnitude[low] / (magnitude[low] - magnitude[high])
    fc = frequency[low] + share * (frequency[high] - frequency[low])
    angle = phase[low] + share * (phase[high] - phase[low])
    return fc, 180 + wrapped(angle), angle


def margins(loops):
    result = {}
    for phase, (frequency, magnitude, angle) in loops.items():
        found = crossover(frequency, magnitude, angle)
        if found is None:
            raise PlotError(f"no 0 dB crossing in {PHASES[phase]}")
        result[phase] = found
    return result


def compare(bench, found):
    """Each crossover must equal the bench one, and pm_deg, the least of all
    the bench margins, may not exceed either loop margin."""
    problems = []
    for phase, name in ((2, "fc_p2_mhz"), (1, "fc_p1_mhz")):
        fc_mhz = found[phase][0] / 1e6
        if abs(fc_mhz - bench[name]) > TOLERANCE_REL * bench[name]:
            problems.append(f"{name}: plot {fc_mhz:.6g}, bench {bench[name]:.6g}")
    least = min(found[phase][1] for phase in PHASES)
    if least < bench["pm_deg"] - TOLERANCE_DEG:
        problems.append(f"pm_deg: plot {least:.4f}, bench {bench['pm_deg']:.6g}")
    return problems


# ----------------------------------------------------------------------------
# figure
# ----------------------------------------------------------------------------
def draw(top, bottom, loops, found, colours, case, style):
    for phase, (frequency, magnitude, angle) in loops.items():
        fc, pm, angle_fc = found[phase]

        # Shift the continuous phase by whole turns so that the crossover
        # lands in (-360, 0], the range the margin is read in.
        shift = wrapped(angle_fc) - angle_fc
        angle = [value + shift for value in angle]
        colour = colours[phase]
        name = f"{PHASES[phase]}, {case}"

        top.semilogx(frequency, magnitude, color=colour, linestyle=style,
                     label=f"{name}: fc {fc / 1e6:.2f} MHz")
        bottom.semilogx(frequency, angle, color=colour, linestyle=style,
                        label=f"{name}: PM {pm:.1f} deg")
        top.plot(fc, 0, "o", color=colour, markersize=4)
        bottom.plot(fc, angle_fc + shift, "o", color=colour, markersize=4)
        for axes in (top, bottom):
            axes.axvline(fc, color=colour, linestyle=":", linewidth=0.8)


def plot(path, cases, label):
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(8, 5.5), dpi=100)
    colours = {2: "tab:blue", 1: "tab:red"}
    for case, (loops, found, style) in cases.items():
        draw(top, bottom, loops, found, colours, case, style)

    top.axhline(0, color="black", linewidth=0.6)
    bottom.axhline(-180, color="black", linewidth=0.6)
    top.set_ylabel("|T| (dB)")
    bottom.set_ylabel("phase T (deg)")
    bottom.set_xlabel("frequency (Hz)")
    bottom.set_xlim(1e3, 1e9)
    bottom.set_ylim(-360, 0)
    bottom.set_yticks(range(-360, 1, 45))
    for axes in (top, bottom):
        axes.grid(True, which="both", alpha=0.3)
        axes.legend(fontsize=7, loc="lower left")
    top.set_title(f"OTA1 loop gain, feed-forward path driven and held, {label}, {CORNER}",
                  fontsize=10)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=100)
    plt.close(figure)


# ----------------------------------------------------------------------------
# main
# ----------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("out", type=Path, help="PNG to write")
    parser.add_argument("--rerun", action="store_true",
                        help="run signoff sim even if its folder exists")
    args = parser.parse_args(argv)

    cases = {}
    try:
        run_folder(args.rerun)
        label = netlist_label((RUN / "cells.spice").read_text())
        for case, name, style in (("driven", f"{BENCH}.sp", "-"),
                                  ("held", f"{BENCH}_held.sp", "--")):
            bench, loops = simulate(loop_deck((RUN / name).read_text()), WORK / case)
            found = margins(loops)
            cases[case] = (loops, found, style)

            for phase, phase_name in PHASES.items():
                fc, pm, _ = found[phase]
                print(f"{case} fc_{phase_name}_mhz = {fc / 1e6:.6g}")
                print(f"{case} pm_{phase_name}_deg = {pm:.6g}")
            problems = compare(bench, found)
            if problems:
                raise PlotError(f"plot and bench disagree, path {case}: " + "; ".join(problems))
    except (PlotError, OSError) as failure:
        print(f"plot_loop: {failure}", file=sys.stderr)
        return 1

    plot(args.out, cases, label)
    print(f"plot_loop: wrote {args.out} ({label}, {CORNER})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
