# ============================================================================
# model.py: runs the real-number modulator model in Icarus
# ============================================================================
"""Runs the SystemVerilog model of Enacel and measures its bitstream.

python3 -m enacel.model sweep PARAMS.json OUT.rst
python3 -m enacel.model nominal CORNER OUT.json
"""
import argparse
import json
import math
import pathlib
import re
import subprocess
import sys

import numpy as np

from enacel import kit, measure

ROOT = pathlib.Path(__file__).resolve().parent.parent
TESTBENCH = "tb/model_tb.sv"
MODULES = ("enacel_model.sv", "integ1_model.sv", "integ2_model.sv", "comparator_model.sv",
           "bitreg_model.sv")
IVERILOG = "iverilog"
VVP = "vvp"
BITS_FILE = "bits.txt"

PARAMETERS = {
    "vdd":        "V",
    "cref1":      "F",
    "cint1":      "F",
    "cx":         "F",
    "cs2":        "F",
    "ci2":        "F",
    "cref2":      "F",
    "cin2":       "F",
    "a1_gain_db": "dB",
    "a1_ugf_hz":  "Hz",
    "a2_gain_db": "dB",
    "a2_ugf_hz":  "Hz",
    "retention1": "",
    "vos1":       "V",
    "vos_comp":   "V",
    "qnoise":     "C",
    "t_settle":   "s",
    "ofs_step":   "F",
}
POSITIVE = ("vdd", "cref1", "cint1", "cx", "cs2", "ci2", "cref2", "a1_ugf_hz", "a2_ugf_hz",
            "retention1", "t_settle", "ofs_step")
NONNEGATIVE = ("cin2", "qnoise")

CORNER_VDD = {"typ": 3.3, "slow": 3.0, "fast": 3.6, "slow_cold": 3.0}
CREF2_UM = 2.58
CS2_UM = 11.49
CI2_UM = 16.28
OTA2_INPUT_CAP = 50e-15

# p2 lasts half a clock less the 10 ns gap of the slow corner
T_SETTLE = 1 / kit.F_CLK / 2 - 10e-9

SWEEP_SETTLE = 512


# ----------------------------------------------------------------------------
# parameters
# ----------------------------------------------------------------------------
LOGGED = re.compile(r"^note: model parameter (\w+) = (\S+)\s*$", re.M)


def logged(path):
    """The parameters that a model bench printed in its run log."""
    params = {name: float(value) for name, value in LOGGED.findall(pathlib.Path(path).read_text())}
    missing = [name for name in PARAMETERS if name not in params]
    if missing:
        raise measure.MeasurementError(f"{path}: no model parameter {', '.join(missing)}")
    return params


def sense_node_cap(cref1):
    """Sense-node capacitance with the corner's Cref1 in place of the typical one."""
    return kit.SENSE_NODE_CAP - kit.CREF1 + cref1


def nominal(corner="typ"):
    """Design values at a corner, with the capacitors from their drawn sizes."""
    if corner not in CORNER_VDD:
        raise measure.MeasurementError(f"unknown corner {corner!r}")
    cref1 = kit.cref1(corner)
    return {
        "vdd":        CORNER_VDD[corner],
        "cref1":      cref1,
        "cint1":      kit.cint1(corner),
        "cx":         sense_node_cap(cref1),
        "cs2":        kit.cmim(CS2_UM, CS2_UM, corner),
        "ci2":        kit.cmim(CI2_UM, CI2_UM, corner),
        "cref2":      kit.cmim(CREF2_UM, CREF2_UM, corner),
        "cin2":       OTA2_INPUT_CAP,
        "a1_gain_db": 80.0,
        "a1_ugf_hz":  60e6,
        "a2_gain_db": 80.0,
        "a2_ugf_hz":  100e6,
        "retention1": 0.9997,
        "vos1":       0.0,
        "vos_comp":   0.0,
        "qnoise":     2.2e-16,
        "t_settle":   T_SETTLE,
        "ofs_step":   kit.cmim(kit.OFS_UNIT_UM, kit.OFS_UNIT_UM, corner),
    }


def check_parameters(params):
    """The model's parameters as floats; raises when one is missing or wrong."""
    missing = [name for name in PARAMETERS if name not in params]
    if missing:
        raise measure.MeasurementError(f"missing model parameters: {', '.join(missing)}")
    values = {}
    for name in PARAMETERS:
        try:
            value = float(params[name])
        except (TypeError, ValueError):
            raise measure.MeasurementError(
                f"parameter {name} is not a number: {params[name]!r}") from None
        if not math.isfinite(value):
            raise measure.MeasurementError(f"parameter {name} is not finite: {value}")
        if name in POSITIVE and value <= 0:
            raise measure.MeasurementError(f"parameter {name} must be positive: {value}")
        if name in NONNEGATIVE and value < 0:
            raise measure.MeasurementError(f"parameter {name} must not be negative: {value}")
        values[name] = value
    return values


def loop_coefficients(params):
    """a1, a2 and b2 of the ideal loop that these capacitors give."""
    values = check_parameters(params)
    a1 = 2 * values["cref1"] * values["vdd"] / values["cint1"]
    a2 = values["cs2"] / values["ci2"]
    b2 = 2 * values["cref2"] * values["vdd"] / values["ci2"] / a2
    return a1, a2, b2


# ----------------------------------------------------------------------------
# running the model
# ----------------------------------------------------------------------------
def read_bits(path, cycles, record=False):
    """Bits, and x1 and x2 when recorded, from the testbench's output file."""
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except OSError as error:
        raise measure.MeasurementError(f"no bit file: {error}") from error
    if len(lines) != cycles:
        raise measure.MeasurementError(f"{path}: {len(lines)} lines, expected {cycles}")

    columns = 3 if record else 1
    bits = np.empty(cycles, dtype=int)
    states = np.empty((cycles, 2))
    for number, line in enumerate(lines):
        fields = line.split()
        if len(fields) != columns or fields[0] not in ("0", "1"):
            raise measure.MeasurementError(f"{path}:{number + 1}: garbled line {line!r}")
        bits[number] = int(fields[0])
        if record:
            try:
                states[number] = [float(field) for field in fields[1:]]
            except ValueError:
                raise measure.MeasurementError(
                    f"{path}:{number + 1}: garbled line {line!r}") from None
    if record:
        if not np.all(np.isfinite(states)):
            raise measure.MeasurementError(f"{path}: non-finite x1 or x2")
        return bits, states[:, 0], states[:, 1]
    return bits


def simulate(params, cycles, folder, dcfs=0.0, sine=None, seed=1, noise=True, record=False,
             step=None, rtl=None, ofs=0):
    """BS bits of cycles clocks from reset, as 0 and 1.

    sine is (amplitude in full scale, bin, count), added to dcfs. step is
    (clock, level): dcfs is replaced by level from that clock on. ofs is the
    offset DAC's code, -32 to 31, which adds ofs steps to dC. With
    record, returns the bits, x1 and x2. The x2 column holds the value
    integrated in p1 of that clock, from the x1 sample of the clock before.
    rtl replaces the model's folder, for fault tests.
    """
    values = check_parameters(params)
    if not noise:
        values["qnoise"] = 0.0
    cycles = int(cycles)
    if cycles < 1:
        raise measure.MeasurementError("no cycles to simulate")
    amplitude, signal, count = (0.0, 0, 1) if sine is None else sine
    if int(count) < 1:
        raise measure.MeasurementError("a sine needs a positive count")
    step_clock, level = (cycles, dcfs) if step is None else step
    if int(ofs) != ofs or not -32 <= ofs <= 31:
        raise measure.MeasurementError(f"offset code {ofs} is not a code of OFS[5:0]")
    inputs = [float(dcfs), float(level), float(amplitude)]
    if not all(math.isfinite(value) for value in inputs):
        raise measure.MeasurementError(f"input not finite: {inputs}")

    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    model = ROOT / "rtl" / "model" if rtl is None else pathlib.Path(rtl).resolve()
    sources = [str(ROOT / TESTBENCH)] + [str(model / name) for name in MODULES]

    # compile
    image = folder / "model.vvp"
    bits_path = folder / BITS_FILE
    for stale in (image, bits_path):
        stale.unlink(missing_ok=True)
    run(folder, [IVERILOG, "-g2012", "-o", str(image), *sources], "compile")

    # run
    arguments = [f"+{name}={value!r}" for name, value in values.items()]
    arguments += [f"+dcfs={inputs[0]!r}", f"+dcfs_after={inputs[1]!r}",
                  f"+amplitude={inputs[2]!r}", f"+bin={int(signal)}", f"+count={int(count)}",
                  f"+step={int(step_clock)}", f"+seed={int(seed)}", f"+cycles={cycles}",
                  f"+record={int(bool(record))}", f"+ofs={int(ofs)}", f"+out={BITS_FILE}"]
    run(folder, [VVP, "-n", str(image), *arguments], "run")
    return read_bits(bits_path, cycles, record)


def run(folder, command, step):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=600)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise measure.MeasurementError(f"model {step} failed: {error}") from error
    (folder / f"{step}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = (result.stdout + result.stderr).strip().splitlines()[-5:]
        raise measure.MeasurementError(f"model {step} failed: {' | '.join(tail)}")


# ----------------------------------------------------------------------------
# measurements
# ----------------------------------------------------------------------------
def signal_bin(count):
    """An odd bin near 1 kHz, coherent with a power-of-two count."""
    return max(1, int(count * 1e3 / kit.F_CLK)) | 1


def sndr(params, folder, amplitude=0.7, count=65536, noise=True, seed=1):
    """SNDR in band of the +-1 stream for a coherent sine, in dB.

    The first clocks after reset are run and dropped, so the record starts
    settled, and the sine keeps its phase because it repeats every count.
    """
    signal = signal_bin(count)
    bits = simulate(params, SWEEP_SETTLE + count, folder, sine=(amplitude, signal, count),
                    seed=seed, noise=noise)
    stream = 2.0 * bits[SWEEP_SETTLE:] - 1.0

    # A Hann window is applied even though the sine is coherent, because the
    # shaped noise is not: its loop state differs at the two ends of the
    # record, and the rectangular window's leakage of the noise above the
    # band cost 3 to 16 dB at random with noise on.
    return measure.sndr_hann_db(stream, kit.F_CLK, signal, kit.BAND)


def overload_recovery(params, folder, overload=1.2, level=0.5, hold=2000, watch=4000,
                      window=200, seed=1):
    """Clocks after an overload until x2 is bounded and the density is right.

    The input sits at overload for hold clocks, then steps to level. x2 is
    bounded from the clock after its last excursion beyond 1.1 times the
    peak of a run held at level, and the density is right from the first
    clock from which every window of the rest of the run reads within 0.002
    of the ideal (weighted).
    """
    _, _, steady = simulate(params, SWEEP_SETTLE + watch, folder / "steady", dcfs=level,
                            seed=seed, record=True)
    bound = 1.1 * np.abs(steady[SWEEP_SETTLE:]).max()

    start = SWEEP_SETTLE + hold
    bits, _, x2 = simulate(params, start + watch, folder / "overload", dcfs=overload,
                           step=(start, level), seed=seed, record=True)
    outside = np.flatnonzero(np.abs(x2[start:]) > bound)
    bounded = 0 if outside.size == 0 else int(outside[-1]) + 1

    ideal = measure.ideal_density(level, params["cref1"])
    errors = np.array([abs(measure.density_weighted(bits[start + first:start + first + window])
                           - ideal) for first in range(watch - window + 1)])
    wrong = np.flatnonzero(errors > 0.002)
    right = 0 if wrong.size == 0 else int(wrong[-1]) + 1
    return {"overload_density": measure.density_plain(bits[SWEEP_SETTLE:start]),
            "x2_peak_v": float(np.abs(x2[SWEEP_SETTLE:start]).max()),
            "x2_bound_v": float(bound),
            "bounded_clocks": bounded,
            "recovery_clocks": right if right <= watch - window else None}


def amplitude_sweep(params, folder, levels_dbfs, count=16384, seed=1):
    """SNDR against the sine amplitude, and the dynamic range.

    The dynamic range is the full-scale level less the level at which a
    straight line of slope 1 through the SNDR of the small signals crosses
    0 dB, taken from the points below -20 dBFS.
    """
    rows = []
    for index, level in enumerate(levels_dbfs):
        amplitude = 10 ** (level / 20)
        rows.append((level, sndr(params, folder / f"level{index}", amplitude, count,
                                 seed=seed)))
    small = [value - level for level, value in rows if level <= -20]
    dynamic_range = float(np.median(small)) if small else float("nan")
    return rows, dynamic_range


# ----------------------------------------------------------------------------
# sweep report
# ----------------------------------------------------------------------------
def table(title, header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [title, "-" * len(title), "", rule,
             "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(),
             rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip()
              for row in rows]
    return lines + [rule, ""]


def sweep(params, out, folder, source="the parameter file"):
    levels = list(range(-80, -10, 10)) + [-6, -3, -1, 0]
    rows, dynamic_range = amplitude_sweep(params, folder, levels)
    overload = overload_recovery(params, folder)
    peak_level, peak = max(rows, key=lambda row: row[1])

    lines = ["Model sweep", "===========", "",
             "This file is written by ``python3 -m enacel.model sweep`` (``make model_sweep``).",
             "The model has no OTA output clipping, so the overload case shows the loop's",
             "own range and not the recovery of a saturated OTA.", "",
             f"The model ran with the parameters of {source} on coherent sines of 16384",
             f"clocks near 1 kHz. The peak SNDR is {peak:.1f} dB at {peak_level} dBFS and the",
             f"dynamic range is {dynamic_range:.1f} dB.", ""]
    lines += table("SNDR against amplitude", ("Level (dBFS)", "SNDR (dB)"),
                   [(level, f"{value:.1f}") for level, value in rows])
    recovery = overload["recovery_clocks"]
    lines += table("Overload recovery, 1.2 then 0.5 of full scale", ("Figure", "Value"), [
        ("density at 1.2 FS", f"{overload['overload_density']:.4f}"),
        ("peak abs(x2) at 1.2 FS (V)", f"{overload['x2_peak_v']:.3f}"),
        ("bound on abs(x2) at 0.5 FS (V)", f"{overload['x2_bound_v']:.3f}"),
        ("clocks until x2 is bounded", overload["bounded_clocks"]),
        ("clocks until the density is right", "not within the run" if recovery is None
         else recovery),
    ])
    out.write_text("\n".join(lines))
    return rows, dynamic_range, overload


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    actions = parser.add_subparsers(dest="action", required=True)
    run_sweep = actions.add_parser("sweep", help="SNDR against amplitude and overload recovery")
    run_sweep.add_argument("params", type=pathlib.Path, help="JSON object of model parameters")
    run_sweep.add_argument("out", type=pathlib.Path, help="results table (reStructuredText)")
    run_sweep.add_argument("--folder", type=pathlib.Path,
                           help="run folder, next to OUT unless given")
    copy = actions.add_parser("logged", help="parameters of a bench's run log as JSON")
    copy.add_argument("log", type=pathlib.Path)
    copy.add_argument("out", type=pathlib.Path)
    write = actions.add_parser("nominal", help="design values at a corner as JSON")
    write.add_argument("corner", choices=sorted(CORNER_VDD))
    write.add_argument("out", type=pathlib.Path)
    arguments = parser.parse_args(argv)

    try:
        if arguments.action in ("nominal", "logged"):
            params = nominal(arguments.corner) if arguments.action == "nominal" \
                else logged(arguments.log)
            arguments.out.parent.mkdir(parents=True, exist_ok=True)
            arguments.out.write_text(json.dumps(params, indent=1) + "\n")
            return 0
        folder = arguments.folder or arguments.out.resolve().parent / f"{arguments.out.stem}_runs"
        params = json.loads(arguments.params.read_text())
        sweep(params, arguments.out, folder, arguments.params.name)
    except (OSError, ValueError, measure.MeasurementError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    print(arguments.out.read_text())
    return 0


if __name__ == "__main__":
    sys.exit(main())
