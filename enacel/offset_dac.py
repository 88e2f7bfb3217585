# ============================================================================
# offset_dac.py: offset DAC transfer and step
# ============================================================================
"""Runs the ofsdac cell and the first integrator's network of the corner's
netlist in benches/ofsdac.sp through every code and reads the differential
charge that each p2 edge moves as dC = (Qp - Qn) / VDD. Prints the range,
the steps and monotonicity, and writes the transfer to ofsdac_transfer.txt
in the run folder."""
import os
import re
import resource
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from enacel import checkpoint, kit, measure

ROOT = Path(__file__).resolve().parent.parent
FIXTURE = ROOT / "benches" / "ofsdac.sp"
TABLE = "ofsdac_transfer.txt"
TITLE = re.compile(r"^# offset DAC transfer at (\S+):")

# timing of the fixture
TCLK = 400e-9
START = 400e-9
CODE_MOVES = TCLK / 4
COUNT = 64
# largest steps, tried in turn when a run stops at an edge, as rounding
# decides under some mismatch samples
LADDER = ("5n", "2n", "1n", "0.5n")
CHARGE_CAP = 100e-15

# charge windows: the p2 rise from 40 ns before it to 10 ns before p2 falls,
# and the p2 fall from there to 10 ns before the next code moves
RISE_FROM = TCLK / 2 - 40e-9
RISE_TO = TCLK - 10e-9
FALL_TO = TCLK + CODE_MOVES - 10e-9



@dataclass(frozen=True)
class Transfer:
    """dC of each code on the p2 rise and on the p2 fall (sign turned), in
    farads."""

    codes: np.ndarray
    dc: np.ndarray
    dc_fall: np.ndarray

    @property
    def steps(self):
        return np.diff(self.dc)

    @property
    def step(self):
        """Mean step over the whole range."""
        return float((self.dc[-1] - self.dc[0]) / (self.codes[-1] - self.codes[0]))

    def at(self, code):
        return float(self.dc[int(code) - int(self.codes[0])])


# ----------------------------------------------------------------------------
# deck and run
# ----------------------------------------------------------------------------
def code_of_clock(clock):
    """Two's complement code that the counter holds in a clock."""
    return clock - COUNT if clock >= COUNT // 2 else clock


def deck(header, netlist, largest_step=LADDER[0]):
    stop = START + COUNT * TCLK + TCLK / 2
    lines = ["Enacel offset DAC transfer",
             f'.include "{header}"',
             f'.include "{netlist}"',
             f'.include "{FIXTURE}"',
             f".param tclk = {TCLK:g}",
             f".param tstart = {START:g}",
             f".param tbit = {CODE_MOVES:g}",
             f".param cq = {CHARGE_CAP:g}",
             ".option method=gear",
             ".save v(qp) v(qn)",
             f".tran 0.1n {stop:.12g} 0 {largest_step}",
             ".control", "run", "write ofsdac.raw", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_transfer(path, vdd):
    """Every code's dC from the raw file of a run of the fixture."""
    names, values = checkpoint.read_raw(path)
    if not np.all(np.isfinite(values)):
        raise measure.MeasurementError(f"{path} holds non-finite points")
    column = {name: number for number, name in enumerate(names)}
    missing = {"v(qp)", "v(qn)"} - set(column)
    if missing:
        raise measure.MeasurementError(f"{path} lacks {', '.join(sorted(missing))}")
    time = values[:, 0]
    if time[-1] < START + COUNT * TCLK + CODE_MOVES:
        raise measure.MeasurementError(f"{path} ends at {time[-1]:.4g} s, before the last code")

    held = values[:, column["v(qp)"]] - values[:, column["v(qn)"]]

    def moved(start, stop):
        return CHARGE_CAP * (np.interp(stop, time, held) - np.interp(start, time, held)) / vdd

    clocks = np.arange(COUNT)
    begin = START + clocks * TCLK
    rise = moved(begin + RISE_FROM, begin + RISE_TO)
    fall = -moved(begin + RISE_TO, begin + FALL_TO)

    codes = np.array([code_of_clock(clock) for clock in clocks])
    order = np.argsort(codes)
    return Transfer(codes=codes[order], dc=rise[order], dc_fall=fall[order])


def transfer(folder, header, netlist, vdd):
    """Simulate the fixture in folder and read every code's dC."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for rung, step in enumerate(LADDER):
        name = f"ofsdac_{rung}"
        (folder / f"{name}.sp").write_text(deck(header, netlist, step))
        (folder / "ofsdac.raw").unlink(missing_ok=True)
        with open(folder / f"{name}.log", "w") as log:
            done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                                  stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        if done.returncode != 0:
            continue
        try:
            return read_transfer(folder / "ofsdac.raw", vdd)
        except measure.MeasurementError:
            continue
    raise measure.MeasurementError(f"ofsdac stopped on every largest step of {' '.join(LADDER)}")


# ----------------------------------------------------------------------------
# figures
# ----------------------------------------------------------------------------
def cancelling_code(result, imbalance):
    """The code whose dC best cancels an imbalance given in full scales."""
    residual = np.abs(imbalance * kit.FULL_SCALE + result.dc)
    return int(result.codes[int(np.argmin(residual))])


def figures(result):
    steps = result.steps
    reach = min(result.at(31), -result.at(-32))
    return {"range_fs": f"{reach / kit.FULL_SCALE:.4f}",
            "step_min_ff": f"{steps.min() * 1e15:.4f}",
            "step_max_ff": f"{steps.max() * 1e15:.4f}",
            "step_mean_ff": f"{result.step * 1e15:.4f}",
            "monotonic": int(np.all(steps > 0)),
            "edge_mismatch_ff": f"{np.max(np.abs(result.dc - result.dc_fall)) * 1e15:.4f}"}


def write_table(path, result, corner):
    rows = [f"# offset DAC transfer at {corner}: code, dC (fF)"]
    rows += [f"{code:4d} {value * 1e15:10.5f}" for code, value in zip(result.codes, result.dc)]
    Path(path).write_text("\n".join(rows) + "\n")


def read_table(path):
    """Corner, codes and dC (fF) of a written transfer. A table without its
    title line is named by its folder."""
    found = TITLE.match(Path(path).read_text())
    corner = found.group(1) if found else Path(path).parent.name
    try:
        data = np.loadtxt(path, comments="#", ndmin=2)
    except ValueError as error:
        raise measure.MeasurementError(f"{path}: {error}") from error
    if data.shape[1] != 2 or data.shape[0] < 2:
        raise measure.MeasurementError(f"{path}: expected rows of code and dC")
    return corner, data[:, 0].astype(int), data[:, 1]


def main():
    try:
        folder, header, netlist = checkpoint.signoff_paths()
    except KeyError as error:
        print(f"offset_dac: environment lacks {error}", file=sys.stderr)
        return 2
    vdd = float(os.environ.get("SIGNOFF_VDD", kit.VDD))
    corner = os.environ.get("SIGNOFF_CORNER", "typ")

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        result = transfer(folder, header, netlist, vdd)
    except (OSError, measure.MeasurementError) as error:
        print(f"offset_dac: {error}", file=sys.stderr)
        return 1
    used = resource.getrusage(resource.RUSAGE_CHILDREN)

    write_table(folder / TABLE, result, corner)
    printed = figures(result)
    seconds = used.ru_utime + used.ru_stime - cpu.ru_utime - cpu.ru_stime
    printed["cpu_minutes"] = f"{seconds / 60:.3f}"
    for name, value in printed.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
