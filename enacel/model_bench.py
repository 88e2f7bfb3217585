# ============================================================================
# model_bench.py: modulator and model_sndr command benches
# ============================================================================
"""The modulator bench runs the block benches for the model's parameters,
the checkpointed transistor modulator and the model on the same input and
clocks. The model_sndr bench runs the block benches and then the model on a
coherent sine, with noise on and off."""
import argparse
import os
import resource
import sys
from pathlib import Path

from enacel import characterise, checkpoint, kit, measure, model

ROOT = Path(__file__).resolve().parent.parent
SETTLING = 20
COUNTED = 200


def environment():
    folder, header, netlist = checkpoint.signoff_paths()
    vdd = float(os.environ.get("SIGNOFF_VDD", kit.VDD))
    seed = int(os.environ.get("SIGNOFF_SEED", "1") or 1)
    return folder, header, netlist, vdd, seed


def cpu_minutes():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (used.ru_utime + used.ru_stime) / 60


def parameters(folder, header, netlist, vdd):
    """Block runs at the corner; every parameter is printed with the bench's
    figures so that a model run can be repeated by hand."""
    params = characterise.characterise(folder, header, netlist, vdd)
    for name, value in sorted(params.items()):
        print(f"note: model parameter {name} = {value:.6g}")
    return params


# ----------------------------------------------------------------------------
# modulator: transistors and model on the same input
# ----------------------------------------------------------------------------
def modulator(folder, header, netlist, vdd, seed, dcfs):
    plan = checkpoint.PLANS["modulator"]
    start = cpu_minutes()
    params = parameters(folder, header, netlist, vdd)
    blocks = cpu_minutes() - start

    title = f"Enacel modulator at dcfs {dcfs:g}"
    os.chdir(ROOT)
    chain = checkpoint.run_chain(folder, plan, header, netlist, dcfs, title,
                                 checkpoint.WATCHED["modulator"])
    if chain is None:
        return None
    figures = checkpoint.density_figures(plan, chain, dcfs, vdd, folder)
    figures["cpu_minutes"] = f"{cpu_minutes() - start - blocks:.2f}"
    figures.update(checkpoint.rung_figures(chain))

    # the transistor window starts 20 clocks after the first clock out of reset
    bits = model.simulate(params, SETTLING + COUNTED, folder / "model", dcfs=dcfs, seed=seed)
    counted = bits[SETTLING:]
    transistor = float(figures["density"])
    model_density = measure.density_weighted(counted)
    figures["model_density"] = f"{model_density:.5f}"
    figures["model_density_error"] = \
        f"{measure.density_error(counted, measure.ideal_density(dcfs)):.5f}"
    figures["agreement_pct_fs"] = \
        f"{measure.agreement_pct_fs(model_density, transistor, params['cref1']):.4f}"
    figures["blocks_cpu_minutes"] = f"{blocks:.2f}"
    return figures


# ----------------------------------------------------------------------------
# model_sndr: the model on a coherent sine
# ----------------------------------------------------------------------------
AMPLITUDE = 0.7
RECORD = 65536


def sndr(folder, header, netlist, vdd, seed):
    start = cpu_minutes()
    params = parameters(folder, header, netlist, vdd)
    noisy = model.sndr(params, folder / "noisy", amplitude=AMPLITUDE, count=RECORD,
                       noise=True, seed=seed)
    quiet = model.sndr(params, folder / "quiet", amplitude=AMPLITUDE, count=RECORD,
                       noise=False, seed=seed)
    inband = measure.inband_capacitance_noise(params["qnoise"], vdd, kit.OSR)
    return {"sndr_db": f"{noisy:.2f}",
            "sndr_noiseless_db": f"{quiet:.2f}",
            "model_cnoise_af": f"{inband * 1e18:.3f}",
            "record_clocks": RECORD,
            "blocks_cpu_minutes": f"{cpu_minutes() - start:.2f}"}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=("modulator", "sndr"))
    args = parser.parse_args(argv)
    try:
        folder, header, netlist, vdd, seed = environment()
        dcfs = float(os.environ["SIGNOFF_DCFS"]) if args.bench == "modulator" else None
    except (KeyError, ValueError) as error:
        print(f"model_bench: environment lacks {error}", file=sys.stderr)
        return 2

    try:
        if args.bench == "modulator":
            figures = modulator(folder, header, netlist, vdd, seed, dcfs)
        else:
            figures = sndr(folder, header, netlist, vdd, seed)
    except (measure.MeasurementError, OSError) as failure:
        print(f"model_bench: {failure}", file=sys.stderr)
        return 1
    if figures is None:
        return 1

    print("note: model figures come from the real-number model with parameters "
          "from block runs at this corner")
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
