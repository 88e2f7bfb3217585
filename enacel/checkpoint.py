# ============================================================================
# checkpoint.py: whole-circuit transient in checkpointed segments
# ============================================================================
"""Runs the whole modulator as a chain of ngspice segments and prints its
density and power figures as `name = value` lines.

Each segment ends 10 ns before a rising CLK edge, late in p2 when every
switch has settled, and the next one starts from the circuit's node voltages
at that instant (.ic, solved by an operating point). A segment that stops is
run again from the same checkpoint with the next rung of a fixed ladder of
largest steps; a segment that exhausts the ladder fails the run."""
import argparse
import os
import resource
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from enacel import kit, measure

ROOT = Path(__file__).resolve().parent.parent
FIXTURE = ROOT / "benches" / "modulator.sp"
TCLK = 1 / kit.F_CLK
LEAD = 10e-9
LADDER = ("2n", "1n", "0.5n", "0.25n", "0.125n")
METHOD = "gear"

# slope of the Vcr ramp across XCr in the fixture (1 V in 100 ns)
CREF_RAMP = 1 / 100e-9


# ----------------------------------------------------------------------------
# run plans
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Plan:
    """Segment ends in clocks, the counted window, and the stimulus of the
    first segment and of every later one (parameters of the fixture)."""

    ends: tuple
    first_counted: int
    first: dict
    later: dict
    cycles: int = 200
    power: bool = True
    dcfs: float = None


LATER = {"clk_delay": f"{LEAD:g}", "vdd_start": "{vdd}", "iref_start": "10u",
         "tramp": "1n", "rst_start": "{vdd}", "trel": "1n"}

PLANS = {
    # reset released at 1.75 clocks, 20 settling clocks, then 200 counted
    "modulator": Plan(
        ends=(3, *range(13, 224, 10)),
        first_counted=22,
        first={"clk_delay": "0", "vdd_start": "{vdd}", "iref_start": "10u",
               "tramp": "1n", "rst_start": "0", "trel": "{1.75*tclk}"},
        later=LATER),
    # supply and IREF ramp over 10 clocks, clock starts with the full supply,
    # reset released at 11.75 clocks
    "startup": Plan(
        ends=tuple(range(13, 234, 10)),
        first_counted=32,
        first={"clk_delay": "{10*tclk}", "vdd_start": "0", "iref_start": "0",
               "tramp": "{10*tclk}", "rst_start": "0", "trel": "{11.75*tclk}"},
        later=LATER,
        power=False,
        dcfs=0.5),
}


# ----------------------------------------------------------------------------
# ngspice binary raw files
# ----------------------------------------------------------------------------
def read_raw(path, transient=True):
    """Names and data (points x variables) of a real binary raw file."""
    try:
        data = Path(path).read_bytes()
    except OSError as error:
        raise measure.MeasurementError(f"no raw file: {error}") from error

    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise measure.MeasurementError(f"{path}: no binary section")
    header = data[:marker].decode(errors="replace").split("\n")
    fields = {}
    names = []
    for number, line in enumerate(header):
        if line.startswith("\t"):
            parts = line.split()
            if len(parts) < 3 or parts[0] != str(len(names)):
                raise measure.MeasurementError(f"{path}: damaged variable line {line!r}")
            names.append(parts[1].lower())
        elif ":" in line:
            key, _, value = line.partition(":")
            fields[key.strip()] = value.strip()
    if "complex" in fields.get("Flags", ""):
        raise measure.MeasurementError(f"{path}: complex data")
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError) as error:
        raise measure.MeasurementError(f"{path}: header lacks its counts") from error
    if count != len(names) or not names:
        raise measure.MeasurementError(f"{path}: {len(names)} variables listed, {count} declared")
    if transient and names[0] != "time":
        raise measure.MeasurementError(f"{path}: no time variable")

    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise measure.MeasurementError(f"{path}: {len(body)} data bytes for {points} points")
    values = np.frombuffer(body, dtype="<f8").reshape(points, count)
    return names, values


def final_state(names, values, driven=()):
    """Node voltages at the last point, less the nodes that sources drive."""
    state = {}
    for column, name in enumerate(names):
        if not (name.startswith("v(") and name.endswith(")")) or "#" in name:
            continue
        node = name[2:-1]
        if node in driven:
            continue
        state[node] = float(values[-1, column])
    return state


def join(pieces):
    """One waveform from segments that each repeat the last point of the one
    before. The repeated point, or any point that does not move forward in
    time, is dropped."""
    times, levels = [], []
    last = -np.inf
    for time, level in pieces:
        keep = time > last + 1e-18
        times.append(time[keep])
        levels.append(level[keep])
        if time.size:
            last = max(last, time[-1])
    return np.concatenate(times), np.concatenate(levels)


def window_average(time, value, start, stop):
    """Trapezoidal mean of a waveform between two instants inside it."""
    if start < time[0] or stop > time[-1] or stop <= start:
        raise measure.MeasurementError(
            f"window {start:.4g} s to {stop:.4g} s lies outside {time[0]:.4g} s to {time[-1]:.4g} s")
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    level = np.interp(grid, time, value)
    area = np.sum(0.5 * (level[1:] + level[:-1]) * np.diff(grid))
    return float(area / (stop - start))


# ----------------------------------------------------------------------------
# segments
# ----------------------------------------------------------------------------
@dataclass
class Segment:
    index: int
    start: int
    end: int
    params: dict
    state: dict = field(default_factory=dict)

    @property
    def duration(self):
        return (self.end - self.start) * TCLK if self.index else self.end * TCLK - LEAD


def driven_nodes(text):
    """Nodes that a voltage source of the fixture holds against ground."""
    nodes = set()
    for line in text.lower().splitlines():
        words = line.split()
        if len(words) >= 3 and words[0].startswith("v") and words[2] == "0":
            nodes.add(words[1])
    return nodes


def deck(segment, header, netlist, saved, analysis, dcfs, title):
    lines = [f"{title}, segment {segment.index + 1}, clocks {segment.start} to {segment.end}",
             f'.include "{header}"',
             f'.include "{netlist}"',
             f'.include "{FIXTURE}"',
             f".param dcfs = {dcfs}"]
    lines += [f".param {name} = {value}" for name, value in segment.params.items()]
    lines += [f".ic v({node}) = {volts:.17g}" for node, volts in segment.state.items()]
    lines += [f".option method={METHOD}", ".save " + " ".join(saved), *analysis, ".end"]
    return "\n".join(lines) + "\n"


def transient(segment, step):
    return [f".tran 1n {segment.duration:.12g} 0 {step}", ".control", "run", "write segment.raw", ".endc"]


def ngspice(folder, name, text):
    """Run one deck in batch mode; the log stays in the run folder."""
    path = folder / f"{name}.sp"
    path.write_text(text)
    (folder / "segment.raw").unlink(missing_ok=True)
    with open(folder / f"{name}.log", "w") as log:
        subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=log,
                       stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)


def node_names(folder, header, netlist, dcfs, plan, title):
    """Every circuit node of the fixture, from one operating point."""
    probe = Segment(0, 0, plan.ends[0], plan.first)
    analysis = [".control", "op", "write segment.raw", ".endc"]
    ngspice(folder, "nodes", deck(probe, header, netlist, ["all"], analysis, dcfs, title))
    names, _ = read_raw(folder / "segment.raw", transient=False)
    (folder / "segment.raw").unlink()
    return [name for name in names if name.startswith("v(") and "#" not in name]


def run_segment(folder, segment, header, netlist, saved, dcfs, title):
    """Run a segment up its ladder; return the rung used and its waveforms."""
    for rung, step in enumerate(LADDER):
        name = f"segment{segment.index + 1:02d}_{rung}"
        ngspice(folder, name, deck(segment, header, netlist, saved, transient(segment, step), dcfs, title))
        try:
            names, values = read_raw(folder / "segment.raw")
        except measure.MeasurementError:
            continue
        if values.shape[0] < 2 or abs(values[-1, 0] - segment.duration) > 1e-15:
            continue
        if not np.all(np.isfinite(values)):
            continue
        (folder / "segment.raw").unlink()
        return rung, names, values
    return None


# ----------------------------------------------------------------------------
# whole run
# ----------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("plan", choices=sorted(PLANS))
    args = parser.parse_args(argv)
    plan = PLANS[args.plan]

    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
        dcfs = plan.dcfs if plan.dcfs is not None else float(os.environ["SIGNOFF_DCFS"])
    except (KeyError, ValueError) as error:
        print(f"checkpoint: environment lacks {error}", file=sys.stderr)
        return 2
    vdd = float(os.environ.get("SIGNOFF_VDD", kit.VDD))
    title = f"Enacel {args.plan} at dcfs {dcfs:g}"
    os.chdir(ROOT)

    driven = driven_nodes(FIXTURE.read_text())
    try:
        nodes = node_names(folder, header, netlist, dcfs, plan, title)
    except measure.MeasurementError as failure:
        print(f"checkpoint: node listing failed, {failure}", file=sys.stderr)
        return 1
    saved = [*nodes, "i(vsup)", "i(vcr)"]

    starts = (0, *plan.ends[:-1])
    bits_wave, power_wave, rungs = [], [], []
    state, cref1 = {}, None
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    for index, (start, end) in enumerate(zip(starts, plan.ends)):
        segment = Segment(index, start, end, plan.first if index == 0 else plan.later, state)
        done = run_segment(folder, segment, header, netlist, saved, dcfs, title)
        if done is None:
            print(f"checkpoint: segment {index + 1} (clocks {start} to {end}) stopped on every "
                  f"rung of the ladder {' '.join(LADDER)}", file=sys.stderr)
            return 1
        rung, names, values = done
        rungs.append(rung)
        print(f"segment {index + 1:2d}: clocks {start:3d} to {end:3d}, largest step {LADDER[rung]}")

        offset = 0.0 if index == 0 else start * TCLK - LEAD
        column = {name: number for number, name in enumerate(names)}
        time = values[:, 0] + offset
        bits_wave.append((time, values[:, column["v(bs)"]]))
        power_wave.append((time, -values[:, column["v(vsrc)"]] * values[:, column["i(vsup)"]]))
        if index == 0:
            current = window_average(values[:, 0], values[:, column["i(vcr)"]], 20e-9, 90e-9)
            cref1 = -current / CREF_RAMP
        state = final_state(names, values, driven)

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_minutes = (used.ru_utime + used.ru_stime - cpu.ru_utime - cpu.ru_stime) / 60

    try:
        time, level = join(bits_wave)
        bits = measure.sample_bits(time, level, TCLK, plan.first_counted, plan.cycles, 0.75, vdd)
        window = (plan.first_counted * TCLK, (plan.first_counted + plan.cycles) * TCLK)
        power = window_average(*join(power_wave), *window) if plan.power else None
    except measure.MeasurementError as failure:
        print(f"checkpoint: {failure}", file=sys.stderr)
        return 1

    (folder / "bits.txt").write_text("".join(map(str, bits)) + "\n")
    ideal = measure.ideal_density(dcfs)
    print(f"density = {measure.density_weighted(bits):.5f}")
    print(f"density_plain = {measure.density_plain(bits):.5f}")
    print(f"density_ideal = {ideal:.5f}")
    print(f"density_error = {measure.density_error(bits, ideal):.5f}")
    if power is not None:
        print(f"power_mw = {power * 1e3:.4f}")
    print(f"cref1_ff = {cref1 * 1e15:.3f}")
    print(f"segments = {len(rungs)}")
    print(f"segments_rerun = {sum(rung > 0 for rung in rungs)}")
    print(f"highest_rung = {max(rungs)}")
    print(f"cpu_minutes = {cpu_minutes:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
