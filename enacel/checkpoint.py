# ============================================================================
# checkpoint.py: whole-circuit transient in checkpointed segments
# ============================================================================
"""Runs the whole modulator, or its open-loop front end, as a chain of
ngspice segments and prints its figures as `name = value` lines.

Each segment ends 10 ns before a rising CLK edge, late in p2 when every
switch has settled, and the next one starts from the circuit's node voltages
at that instant (.ic, solved by an operating point). A segment that stops is
run again from the same checkpoint with the next rung of a fixed ladder of
largest steps; a segment that exhausts the ladder fails the run."""
import argparse
import math
import os
import resource
import subprocess
import sys
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from enacel import kit, measure

ROOT = Path(__file__).resolve().parent.parent
TCLK = 1 / kit.F_CLK
LEAD = 10e-9
# The 10 ns first rung and KLU cut a fifth of a whole-circuit run, which the
# offset DAC and power-down gates had added (design notes, section 5.3).
LADDER = ("10n", "2n", "1n", "0.5n", "0.25n", "0.125n")
METHOD = "gear"
SOLVER = "klu"

# slope of the capacitor-reading ramps in the fixtures (1 V in 100 ns)
CAP_RAMP = 1 / 100e-9


# ----------------------------------------------------------------------------
# run plans
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Steps:
    """A fixture source that steps during the run. The fixture gives it a
    level at the segment start, the instant of one step and the level after
    it, as the parameters start, time and end. level holds from clock 0, and
    steps lists each later (clock, level) in order."""

    start: str
    time: str
    end: str
    level: str
    steps: tuple


@dataclass(frozen=True)
class Plan:
    """Fixture, segment ends in clocks, the counted window, and the stimulus
    of the first segment and of every later one (parameters of the fixture).
    Sources in stepped take their parameters in each segment from their
    steps, with the instants counted from the segment's own start."""

    fixture: str
    ends: tuple
    first_counted: int
    first: dict
    later: dict
    cycles: int = 200
    power: bool = True
    dcfs: float = None
    granule: int = 1
    stepped: tuple = ()


FROM_RESET = {"clk_delay": "0", "vdd_start": "{vdd}", "iref_start": "10u",
              "tramp": "1n", "rst_start": "0", "trel": "{1.75*tclk}",
              "pd_start": "0", "tpd": "1n", "pd_end": "0"}

# power-down at full supply from the operating point, PD released at 1.75
# clocks and reset two clocks later
FROM_POWER_DOWN = {**FROM_RESET, "pd_start": "1", "tpd": "{1.75*tclk}",
                   "trel": "{3.75*tclk}"}

LATER = {"clk_delay": f"{LEAD:g}", "vdd_start": "{vdd}", "iref_start": "10u",
         "tramp": "1n", "rst_start": "{vdd}", "trel": "1n",
         "pd_start": "0", "tpd": "1n", "pd_end": "0"}

# an instant after the end of any run, for a step that no segment reaches
NEVER = "1"

PLANS = {
    # from power-down: PD released at 1.75 clocks, reset at 3.75, 20
    # settling clocks, then 200 counted
    "modulator": Plan(
        fixture="benches/modulator.sp",
        ends=(5, *range(15, 226, 10)),
        first_counted=24,
        first=FROM_POWER_DOWN,
        later=LATER),
    # supply and IREF ramp over 10 clocks, clock starts with the full supply,
    # reset released at 11.75 clocks, 100 clocks counted from clock 32
    "startup": Plan(
        fixture="benches/modulator.sp",
        ends=tuple(range(13, 134, 10)),
        first_counted=32,
        cycles=100,
        first={"clk_delay": "{10*tclk}", "vdd_start": "0", "iref_start": "0",
               "tramp": "{10*tclk}", "rst_start": "0", "trel": "{11.75*tclk}",
               "pd_start": "0", "tpd": "1n", "pd_end": "0"},
        later=LATER,
        power=False,
        dcfs=0.5),
    # open-loop front end, x1 read at the end of p2 of clocks 8 to 22; every
    # segment starts on an even clock to keep the alternating bit in step
    "offset": Plan(
        fixture="benches/frontend.sp",
        ends=(4, 14, 24),
        first_counted=8,
        first=FROM_RESET,
        later=LATER,
        cycles=14,
        power=False,
        granule=2),
    # two integ1 copies, charge step in the p2 of clock 2, x1 held for 10
    "integ1": Plan(
        fixture="benches/integ1.sp",
        ends=(4, 14),
        first_counted=3,
        first={**FROM_RESET, "inj_start": "0", "tinj": "{2.5*tclk + 15n}"},
        later={**LATER, "inj_start": "1", "tinj": "1n"},
        cycles=10,
        power=False,
        dcfs=0.0),
    # the integ1 fixture with no charge step, for the settled CMFB levels
    "cmfb": Plan(
        fixture="benches/integ1.sp",
        ends=(4, 14, 24),
        first_counted=20,
        first={**FROM_RESET, "inj_start": "0", "tinj": "1"},
        later={**LATER, "inj_start": "0", "tinj": "1"},
        cycles=4,
        power=False,
        dcfs=0.0),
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
        return (self.end - self.start) * TCLK if self.start else self.end * TCLK - LEAD

    def instant(self, clock):
        """Time of the checkpoint before the edge of a clock, in the segment."""
        return (clock - self.start) * TCLK if self.start else clock * TCLK - LEAD


def stimulus(plan, start, end):
    """Parameters of the segment from clock start to clock end. A stepped
    source takes its level at the segment start and its next step, which
    may lie past the segment end; two steps of one source inside a segment
    can't be written, so they fail."""
    params = dict(plan.first if start == 0 else plan.later)
    origin = 0.0 if start == 0 else start * TCLK - LEAD
    stop = end * TCLK - LEAD
    for source in plan.stepped:
        level, coming = source.level, []
        for clock, after in source.steps:
            if clock * TCLK <= origin:
                level = after
            else:
                coming.append((clock * TCLK - origin, after))
        if sum(instant < stop - origin for instant, _ in coming) > 1:
            raise ValueError(f"{source.time}: two steps between clocks {start} and {end}")
        instant, after = coming[0] if coming else (None, level)
        params[source.start] = level
        params[source.time] = NEVER if instant is None else f"{instant:.12g}"
        params[source.end] = after
    return params


MARK = "checkpoint_mark"


def marks(segment):
    """A source whose corners put a time point on every checkpoint inside
    the segment, so that a run that stops keeps an exact restart state."""
    times = [segment.instant(clock) for clock in range(segment.start + 1, segment.end)]
    if not times:
        return []
    corners = " ".join(f"{time:.12g} 0" for time in times)
    return [f"Vmark {MARK} 0 pwl(0 0 {corners})"]


def salvage(segment, values, granule=1):
    """The last checkpoint that a stopped run passed, and its row: the run
    is kept up to there. None for the first segment or no such point."""
    if segment.start == 0:
        return None
    finite = np.all(np.isfinite(values), axis=1)
    good = int(np.argmin(finite)) if not finite.all() else values.shape[0]
    for clock in range(segment.end - 1, segment.start, -1):
        if clock % granule:
            continue
        rows = np.flatnonzero(np.abs(values[:good, 0] - segment.instant(clock)) < 1e-15)
        if rows.size:
            return clock, int(rows[-1])
    return None


def retry_end(segment, values, granule=1):
    """End of the rerun of a segment that stopped: the first checkpoint after
    the last finite point, on a multiple of granule clocks. The first
    segment, which holds the reset and ramps, is always rerun whole."""
    if segment.start == 0 or values is None:
        return segment.end
    finite = values[np.all(np.isfinite(values), axis=1)]
    if finite.shape[0] < 1:
        return segment.end
    stopped = segment.start * TCLK - LEAD + finite[-1, 0]
    clock = math.floor((stopped + LEAD) / TCLK) + 1
    clock = granule * math.ceil(clock / granule)
    return min(segment.end, max(clock, segment.start + granule))


def driven_nodes(text):
    """Nodes that a voltage source of the fixture holds against ground."""
    nodes = set()
    for line in text.lower().splitlines():
        words = line.split()
        if len(words) >= 3 and words[0].startswith("v") and words[2] == "0":
            nodes.add(words[1])
    return nodes


def deck(segment, header, netlist, fixture, saved, analysis, dcfs, title):
    lines = [f"{title}, segment {segment.index + 1}, clocks {segment.start} to {segment.end}",
             f'.include "{header}"',
             f'.include "{netlist}"',
             f'.include "{ROOT / fixture}"',
             f".param dcfs = {dcfs}"]
    lines += [f".param {name} = {value}" for name, value in segment.params.items()]
    lines += [f".ic v({node}) = {volts:.17g}" for node, volts in segment.state.items()]
    lines += marks(segment)
    lines += [f".option method={METHOD} {SOLVER}", ".save " + " ".join(saved), *analysis, ".end"]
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
    ngspice(folder, "nodes", deck(probe, header, netlist, plan.fixture, ["all"], analysis, dcfs, title))
    names, _ = read_raw(folder / "segment.raw", transient=False)
    (folder / "segment.raw").unlink()
    return [name for name in names if name.startswith("v(") and "#" not in name]


def run_segment(folder, segment, header, netlist, fixture, saved, dcfs, title, granule=1,
                first_rung=0):
    """Run a segment up its ladder from first_rung. A run that stops is kept
    up to the last checkpoint it passed, and the rest goes on from there on
    the next rung, as far as the first checkpoint after the stop. Returns the
    rung, the segment as kept, its waveforms, and the end of that rerun (None
    when the segment finished); None when the ladder is exhausted."""
    for rung in range(first_rung, len(LADDER)):
        name = f"segment{segment.index + 1:02d}_{rung}"
        text = deck(segment, header, netlist, fixture, saved, transient(segment, LADDER[rung]),
                    dcfs, title)
        ngspice(folder, name, text)
        try:
            names, values = read_raw(folder / "segment.raw")
        except measure.MeasurementError:
            continue
        done = values.shape[0] >= 2 and abs(values[-1, 0] - segment.duration) <= 1e-15
        if done and np.all(np.isfinite(values)):
            (folder / "segment.raw").unlink()
            return rung, segment, names, values, None
        rerun_end = retry_end(segment, values, granule)
        kept = salvage(segment, values, granule)
        if kept is not None and rung + 1 < len(LADDER):
            clock, row = kept
            (folder / "segment.raw").unlink()
            return rung, replace(segment, end=clock), names, values[:row + 1], rerun_end
        segment = replace(segment, end=rerun_end)
    return None


# ----------------------------------------------------------------------------
# whole run
# ----------------------------------------------------------------------------
@dataclass
class Chain:
    """Joined waveforms of the watched vectors, the first segment's own
    waveforms, and the rung that each segment used."""

    waves: dict
    first: tuple
    rungs: list


def run_chain(folder, plan, header, netlist, dcfs, title, watched):
    """Every segment of a plan in turn; None when one exhausts the ladder."""
    driven = driven_nodes((ROOT / plan.fixture).read_text()) | {MARK}
    nodes = node_names(folder, header, netlist, dcfs, plan, title)
    saved = [*nodes, *watched]

    pieces = {name: [] for name in watched}
    state, first, rungs = {}, None, []
    start, index, first_rung, rerun_end = 0, 0, 0, None
    while start < plan.ends[-1]:
        end = rerun_end or min(end for end in plan.ends if end > start)
        segment = Segment(index, start, end, stimulus(plan, start, end), state)
        done = run_segment(folder, segment, header, netlist, plan.fixture, saved, dcfs, title,
                           plan.granule, first_rung)
        if done is None:
            print(f"checkpoint: segment {index + 1} (from clock {start}) stopped on every "
                  f"rung of the ladder {' '.join(LADDER)}", file=sys.stderr)
            return None
        rung, segment, names, values, rerun_end = done
        rungs.append(rung)
        kept = ", stopped later and kept" if rerun_end else ""
        print(f"segment {index + 1:2d}: clocks {segment.start:3d} to {segment.end:3d}, "
              f"largest step {LADDER[rung]}{kept}")
        first_rung = rung + 1 if rerun_end else 0

        offset = 0.0 if start == 0 else start * TCLK - LEAD
        column = {name: number for number, name in enumerate(names)}
        for name in watched:
            pieces[name].append((values[:, 0] + offset, values[:, column[name]]))
        if start == 0:
            first = (values[:, 0], column, values)
        state = final_state(names, values, driven)
        start, index = segment.end, index + 1

    waves = {name: join(parts) for name, parts in pieces.items()}
    return Chain(waves, first, rungs)


def ramp_capacitance(first, current):
    """A capacitor of the fixture read from its ramp current, in farads."""
    time, column, values = first
    return -window_average(time, values[:, column[current]], 20e-9, 90e-9) / CAP_RAMP


def density_figures(plan, chain, dcfs, vdd, folder):
    time, level = chain.waves["v(bs)"]
    bits = measure.sample_bits(time, level, TCLK, plan.first_counted, plan.cycles, 0.75, vdd)
    (folder / "bits.txt").write_text("".join(map(str, bits)) + "\n")
    ideal = measure.ideal_density(dcfs)
    figures = {"density": f"{measure.density_weighted(bits):.5f}",
               "density_plain": f"{measure.density_plain(bits):.5f}",
               "density_ideal": f"{ideal:.5f}",
               "density_error": f"{measure.density_error(bits, ideal):.5f}"}
    if plan.power:
        window = (plan.first_counted * TCLK, (plan.first_counted + plan.cycles) * TCLK)
        time, supply = chain.waves["v(vsrc)"]
        _, current = chain.waves["i(vsup)"]
        figures["power_mw"] = f"{window_average(time, -supply * current, *window) * 1e3:.4f}"
    figures["cref1_ff"] = f"{ramp_capacitance(chain.first, 'i(vcr)') * 1e15:.3f}"
    return figures


def offset_figures(plan, chain):
    """x1 at the end of each counted p2, its ramp a cycle, and that ramp
    referred to the sensor through Cint1 and the excitation swing."""
    cycles = np.arange(plan.first_counted, plan.first_counted + plan.cycles + 1)
    late_p2 = cycles * TCLK - LEAD
    late_p1 = late_p2 - TCLK / 2
    time, x1p = chain.waves["v(x1p)"]
    _, x1n = chain.waves["v(x1n)"]
    if late_p1[0] < time[0] or late_p2[-1] > time[-1]:
        raise measure.MeasurementError("the counted clocks lie outside the run")
    x1 = np.interp(late_p2, time, x1p - x1n)
    step, swing = measure.alternating_slope(cycles, x1)

    time, exp = chain.waves["v(exp)"]
    vexc = float(np.mean(np.interp(late_p2, time, exp) - np.interp(late_p1, time, exp)))
    cint1 = ramp_capacitance(chain.first, "i(vci)")
    return {"offset_pct_fs": f"{measure.offset_pct_fs(step, cint1, vexc):.4f}",
            "x1_step_uv": f"{step * 1e6:.3f}",
            "dac_swing_mv": f"{2 * swing * 1e3:.2f}",
            "vexc_v": f"{vexc:.4f}",
            "cint1_ff": f"{cint1 * 1e15:.2f}"}


def integ1_figures(plan, chain):
    """Retention a cycle of the held x1, and the overshoot of the output
    step into p2 of clock 3 and back into p1 of clock 4."""
    time, xap = chain.waves["v(xap)"]
    xa = xap - chain.waves["v(xan)"][1]
    xb = chain.waves["v(xbp)"][1] - chain.waves["v(xbn)"][1]

    def at(wave, instant):
        if not time[0] <= instant <= time[-1]:
            raise measure.MeasurementError(f"{instant:.4g} s lies outside the run")
        return float(np.interp(instant, time, wave))

    def span(start, stop):
        inside = (time >= start) & (time <= stop)
        if not np.any(inside):
            raise measure.MeasurementError(f"no point between {start:.4g} s and {stop:.4g} s")
        return xa[inside]

    first = plan.first_counted * TCLK - 3e-9
    last = (plan.first_counted + plan.cycles) * TCLK - 3e-9
    held = (xa - xb) / 2
    x_start, x_end = at(held, first), at(held, last)
    if x_start == 0 or x_end / x_start <= 0:
        raise measure.MeasurementError("the held x1 changed sign or was never set")

    p2_rise = 3.5 * TCLK
    p2_from, p2_to = at(xa, p2_rise - 10e-9), at(xa, 4 * TCLK - 3e-9)
    p2_peak = max(float(np.max(span(p2_rise, 4 * TCLK - 3e-9))), p2_to)
    p1_from, p1_to = p2_to, at(xa, 4.475 * TCLK)
    p1_low = min(float(np.min(span(4 * TCLK, 4.475 * TCLK))), p1_to)
    return {"x_start": f"{x_start:.6g}",
            "x_end": f"{x_end:.6g}",
            "retention": f"{(x_end / x_start) ** (1 / plan.cycles):.6f}",
            "overshoot_p1_pct": f"{100 * (p1_to - p1_low) / (p1_from - p1_to):.3f}",
            "overshoot_p2_pct": f"{100 * (p2_peak - p2_to) / (p2_to - p2_from):.3f}"}


def cmfb_levels(folder, header, netlist):
    """Output common mode and cmc of integ1 under its real CMFB, late in p1
    and late in p2 of the last clock, and the output common mode's drift
    over the clocks before it (V)."""
    plan = PLANS["cmfb"]
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    chain = run_chain(folder, plan, header, netlist, plan.dcfs, "Enacel CMFB settling",
                      WATCHED["cmfb"])
    if chain is None:
        raise measure.MeasurementError("the CMFB settling run stopped on every rung")
    time, xap = chain.waves["v(xap)"]
    common = (xap + chain.waves["v(xan)"][1]) / 2
    cmc = chain.waves["v(xia.cmc)"][1]

    last = plan.first_counted + plan.cycles
    late_p2 = last * TCLK - LEAD
    late_p1 = late_p2 - TCLK / 2
    early = plan.first_counted * TCLK - LEAD
    if early < time[0] or late_p2 > time[-1]:
        raise measure.MeasurementError("the settling clocks lie outside the run")

    def at(wave, instant):
        return float(np.interp(instant, time, wave))

    return {"cm_out_p1": at(common, late_p1), "cmc_p1": at(cmc, late_p1),
            "cm_out_p2": at(common, late_p2), "cmc_p2": at(cmc, late_p2),
            "cm_drift": at(common, late_p2) - at(common, early)}


def cm_differences(bench, settled):
    """Printed figures: the settled levels, and the largest difference (mV)
    of the bench's output common mode and cmc from them over both phases."""
    figures = {f"{name}_settled_v": f"{settled[name]:.6f}"
               for name in ("cm_out_p1", "cmc_p1", "cm_out_p2", "cmc_p2")}
    figures["cm_drift_mv"] = f"{settled['cm_drift'] * 1e3:.3f}"
    for level in ("cm_out", "cmc"):
        worst = max(abs(bench[f"{level}_{phase}_v"] - settled[f"{level}_{phase}"])
                    for phase in ("p1", "p2"))
        figures[f"{level}_diff_mv"] = f"{worst * 1e3:.3f}"
    return figures


def rung_figures(chain):
    """How many segments a chain ran, how many needed a rerun, and the
    highest rung that any used."""
    return {"segments": len(chain.rungs),
            "segments_rerun": sum(rung > 0 for rung in chain.rungs),
            "highest_rung": max(chain.rungs)}


WATCHED = {"modulator": ("v(bs)", "v(vsrc)", "i(vsup)", "i(vcr)"),
           "startup": ("v(bs)", "i(vcr)"),
           "offset": ("v(x1p)", "v(x1n)", "v(exp)", "i(vci)"),
           "integ1": ("v(xap)", "v(xan)", "v(xbp)", "v(xbn)"),
           "cmfb": ("v(xap)", "v(xan)", "v(xia.cmc)")}


# ----------------------------------------------------------------------------
# offset DAC setting of the offset plan
# ----------------------------------------------------------------------------
def offset_setting(environment):
    """Sensor imbalance in full scales and offset DAC code, from SIGNOFF_IMB
    and SIGNOFF_OFS. The code is None when the trim is to choose it."""
    imbalance = float(environment.get("SIGNOFF_IMB", 0))
    text = environment.get("SIGNOFF_OFS")
    if text is None:
        return imbalance, None
    code = float(text)
    if code != math.floor(code) or not -32 <= code <= 31:
        raise ValueError(f"SIGNOFF_OFS = {text} is not a code of OFS[5:0]")
    return imbalance, int(code)


def trim(folder, header, netlist, vdd, imbalance, code):
    """The code to run and the offset DAC's mean step (F) at the corner. With
    no code given, 0 at no imbalance, else the code whose dC, read from the
    DAC alone as a hub's trim would read it, cancels the imbalance best. At
    no imbalance and no code the DAC is not run, and the step is None."""
    # imported here because offset_dac builds on this module
    from enacel import offset_dac

    if imbalance == 0 and code is None:
        return 0, None
    dac = offset_dac.transfer(folder, header, netlist, vdd)
    if code is None:
        code = 0 if imbalance == 0 else offset_dac.cancelling_code(dac, imbalance)
    return code, dac.step


def trim_figures(figures, code, step):
    """The code, the step and the offset left over, in steps, or the code
    alone when the DAC was not run."""
    if step is None:
        return {"ofs_code": code}
    residual = float(figures["offset_pct_fs"]) / 100 * kit.FULL_SCALE / step
    return {"ofs_code": code,
            "step_ff": f"{step * 1e15:.4f}",
            "residual_steps": f"{residual:.4f}"}


def with_params(plan, params):
    """The plan with parameters added to every segment."""
    return replace(plan, first={**plan.first, **params}, later={**plan.later, **params})


def report(figures, chain, since):
    """Print the figures of a chained run with its rung figures and the CPU
    minutes its simulations took after the rusage snapshot since."""
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures = {**figures, **rung_figures(chain)}
    figures["cpu_minutes"] = \
        f"{(used.ru_utime + used.ru_stime - since.ru_utime - since.ru_stime) / 60:.2f}"
    for name, value in figures.items():
        print(f"{name} = {value}")


def signoff_paths():
    """Run folder, header and netlist that signoff gives a command bench;
    KeyError when one is missing."""
    return (Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_HEADER"]).resolve(),
            Path(os.environ["SIGNOFF_NETLIST"]).resolve())


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    # the modulator plan runs from enacel.model_bench, beside the model, and
    # the cmfb plan from the ota1_ac and noise benches
    parser.add_argument("plan", choices=sorted(set(PLANS) - {"modulator", "cmfb"}))
    args = parser.parse_args(argv)
    plan = PLANS[args.plan]

    try:
        folder, header, netlist = signoff_paths()
        dcfs = plan.dcfs if plan.dcfs is not None else float(os.environ["SIGNOFF_DCFS"])
    except (KeyError, ValueError) as error:
        print(f"checkpoint: environment lacks {error}", file=sys.stderr)
        return 2
    if args.plan == "offset":
        try:
            imbalance, code = offset_setting(os.environ)
        except ValueError as error:
            print(f"checkpoint: {error}", file=sys.stderr)
            return 2
    vdd = float(os.environ.get("SIGNOFF_VDD", kit.VDD))
    title = f"Enacel {args.plan} at dcfs {dcfs:g}"
    os.chdir(ROOT)

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        if args.plan == "offset":
            code, step = trim(folder / "ofsdac", header, netlist, vdd, imbalance, code)
            plan = with_params(plan, {"imb": f"{imbalance:g}", "ofs": str(code)})
        chain = run_chain(folder, plan, header, netlist, dcfs, title, WATCHED[args.plan])
        if chain is None:
            return 1
        if args.plan == "offset":
            figures = offset_figures(plan, chain)
            figures.update(trim_figures(figures, code, step))
        elif args.plan == "integ1":
            figures = integ1_figures(plan, chain)
        else:
            figures = density_figures(plan, chain, dcfs, vdd, folder)
    except (OSError, measure.MeasurementError) as failure:
        print(f"checkpoint: {failure}", file=sys.stderr)
        return 1
    report(figures, chain, cpu)
    return 0


if __name__ == "__main__":
    sys.exit(main())
