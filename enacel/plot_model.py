# ============================================================================
# plot_model.py: density and spectrum plots of the model
# ============================================================================
"""Plots density against dC (transistor runs and the model) and the model's
output spectrum, from the run folders of the modulator and model_sndr
benches, whose logs carry the transistor figures and the model parameters.

python3 -m enacel.plot_model density RUNS OUT.png
python3 -m enacel.plot_model spectrum RUN OUT.png
"""
import argparse
import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from enacel import kit, measure, model

FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.M)
SWEEP = np.linspace(-0.9, 0.9, 37)
SWEEP_CLOCKS = 2000


# ----------------------------------------------------------------------------
# run logs
# ----------------------------------------------------------------------------
def read_log(path):
    """Model parameters and figures that a bench printed in its log."""
    params = model.logged(path)
    figures = {}
    for name, value in FIGURE.findall(Path(path).read_text()):
        try:
            figures[name] = float(value)
        except ValueError:
            continue
    return params, figures


def modulator_runs(folder):
    """(dcfs, log) of every modulator run below a folder, by dcfs."""
    runs = []
    for log in sorted(Path(folder).glob("**/modulator/*_dcfs_*/command.log")):
        dcfs = float(log.parent.name.rpartition("_dcfs_")[2])
        runs.append((dcfs, log))
    if not runs:
        raise measure.MeasurementError(f"no modulator run below {folder}")
    return sorted(runs)


# ----------------------------------------------------------------------------
# plots
# ----------------------------------------------------------------------------
def density_plot(folder, out, work):
    runs = modulator_runs(folder)
    params, _ = read_log(runs[0][1])
    points = []
    for dcfs, log in runs:
        _, figures = read_log(log)
        for name in ("density", "model_density"):
            if name not in figures:
                raise measure.MeasurementError(f"{log}: no {name}")
        points.append((dcfs, figures["density"], figures["model_density"]))
    sweep = [measure.density_weighted(model.simulate(params, SWEEP_CLOCKS, work, dcfs=level)[20:])
             for level in SWEEP]

    ideal = np.array([measure.ideal_density(level) for level in SWEEP])
    levels = np.array([p[0] for p in points])
    ideal_points = np.array([measure.ideal_density(level) for level in levels])

    figure, (axis, error) = plt.subplots(2, 1, figsize=(8, 6), dpi=100, sharex=True,
                                         gridspec_kw={"height_ratios": (3, 2)})
    axis.plot(SWEEP, ideal, color="0.6", lw=1, label="capacitor-ratio ideal (typical Cref1)")
    axis.plot(SWEEP, sweep, color="tab:blue", lw=1.5, label="model, 2000 clocks")
    axis.plot(levels, [p[1] for p in points], "o", color="tab:red", ms=7,
              label="transistors, extracted OTA1, 200 clocks")
    axis.plot(levels, [p[2] for p in points], "x", color="black", ms=8,
              label="model, same 200 clocks")
    axis.set_ylabel("bitstream density (weighted)")
    axis.set_title(f"Density against dC at {runs[0][1].parent.name.partition('_dcfs_')[0]}")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)

    error.plot(SWEEP, 1e3 * (np.array(sweep) - ideal), color="tab:blue", lw=1.5)
    error.plot(levels, 1e3 * (np.array([p[1] for p in points]) - ideal_points), "o",
               color="tab:red", ms=7)
    error.plot(levels, 1e3 * (np.array([p[2] for p in points]) - ideal_points), "x",
               color="black", ms=8)
    error.axhline(0, color="0.6", lw=1)
    error.set_xlabel("dC (fraction of full scale, 39 fF)")
    error.set_ylabel("density - ideal (x 1e-3)")
    error.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)
    return points


def spectrum_plot(log, out, work):
    params, figures = read_log(log)
    count = 65536
    signal = model.signal_bin(count)
    bits = model.simulate(params, count, work, sine=(0.7, signal, count))
    stream = 2.0 * bits - 1
    spectrum = np.abs(np.fft.rfft(stream * measure.hann_window(count))) ** 2
    spectrum /= spectrum[signal - 2:signal + 3].sum()
    frequency = np.arange(spectrum.size) * kit.F_CLK / count

    figure, axis = plt.subplots(figsize=(8, 5), dpi=100)
    axis.semilogx(frequency[1:], 10 * np.log10(spectrum[1:] + 1e-30), lw=0.6, color="tab:blue")
    axis.axvline(kit.BAND, color="tab:red", lw=1, ls="--", label="5 kHz band edge")
    axis.set_xlim(frequency[1], kit.F_CLK / 2)
    axis.set_ylim(-130, 10)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("power relative to the sine (dB, Hann)")
    text = f"SNDR {figures.get('sndr_db', float('nan')):.1f} dB in band"
    axis.set_title(f"Model output spectrum, 0.7 full-scale sine, {log.parent.name}: {text}")
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("plot", choices=("density", "spectrum"))
    parser.add_argument("runs", help="folder of modulator runs, or the model_sndr command.log")
    parser.add_argument("out")
    args = parser.parse_args(argv)
    work = Path("build/plots/model")
    work.mkdir(parents=True, exist_ok=True)
    try:
        if args.plot == "density":
            for dcfs, transistors, modelled in density_plot(args.runs, args.out, work):
                print(f"dcfs {dcfs:+.2f}: transistors {transistors:.5f}, model {modelled:.5f}")
        else:
            spectrum_plot(Path(args.runs), args.out, work)
    except (measure.MeasurementError, OSError) as failure:
        print(f"plot_model: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
