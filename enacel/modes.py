# ============================================================================
# modes.py: offset code and power-down changes while running
# ============================================================================
"""Runs the open-loop front end in checkpointed segments, writes the offset
DAC code from 0 to +8 at a rising CLK edge, and later raises PD for three
clocks with RST_N held low until two clocks after PD falls. Prints the x1
ramp a cycle on either side of the code change against eight DAC steps,
read from the DAC alone at the corner, the extra x1 step at the change, x1
in power-down and the ramp after the release."""
import os
import resource
import sys

import numpy as np

from enacel import checkpoint, kit, measure, offset_dac

# ----------------------------------------------------------------------------
# run plan
# ----------------------------------------------------------------------------
OFS_CLOCK = 12
OFS_CODE = 8
PD_RISE = 18.75
PD_FALL = 21.75
RST_RISE = PD_FALL + 2

# Every segment starts on an even clock, for the alternating bit, and holds
# at most one step of each source.
PLAN = checkpoint.Plan(
    fixture="benches/frontend.sp",
    ends=(4, 14, 20, 24, 32),
    first_counted=6,
    first=checkpoint.FROM_RESET,
    later=checkpoint.LATER,
    cycles=26,
    power=False,
    dcfs=0.0,
    granule=2,
    stepped=(checkpoint.Steps("ofs", "tofs", "ofs_end", "0", ((OFS_CLOCK, str(OFS_CODE)),)),
             checkpoint.Steps("pd_start", "tpd", "pd_end", "0", ((PD_RISE, "1"), (PD_FALL, "0"))),
             checkpoint.Steps("rst_start", "trel", "rst_end", "0",
                              ((1.75, "{vdd}"), (PD_RISE, "0"), (RST_RISE, "{vdd}")))))

# x1 samples late in p2, named by the clock whose rising edge ends that p2
BEFORE = range(6, OFS_CLOCK + 1)
AFTER = range(OFS_CLOCK + 1, int(PD_RISE) + 1)
RELEASED = range(int(RST_RISE) + 2, PLAN.ends[-1] + 1)

WATCHED = ("v(x1p)", "v(x1n)", "i(vci)")


# ----------------------------------------------------------------------------
# figures
# ----------------------------------------------------------------------------
def alternating_fit(cycles, values):
    """a, b and c of a + b k + c (-1)^k, least squares."""
    cycles = np.asarray(cycles, dtype=float)
    if cycles.size < 4:
        raise measure.MeasurementError("an alternating fit needs four or more samples")
    basis = np.column_stack((np.ones_like(cycles), cycles, np.where(cycles % 2 == 0, 1.0, -1.0)))
    coefficients, *_ = np.linalg.lstsq(basis, np.asarray(values, dtype=float), rcond=None)
    return coefficients


def fitted(coefficients, cycle):
    a, b, c = coefficients
    return a + b * cycle + c * (1.0 if cycle % 2 == 0 else -1.0)


def mode_figures(time, x1, step, cint1, vdd):
    """Figures of the run from the joined differential x1 (V), the DAC's
    mean step and Cint1 (F)."""
    def at(instant):
        if not time[0] <= instant <= time[-1]:
            raise measure.MeasurementError(f"{instant:.4g} s lies outside the run")
        return float(np.interp(instant, time, x1))

    def samples(cycles):
        return [at(cycle * checkpoint.TCLK - checkpoint.LEAD) for cycle in cycles]

    before = alternating_fit(BEFORE, samples(BEFORE))
    after = alternating_fit(AFTER, samples(AFTER))
    released = alternating_fit(RELEASED, samples(RELEASED))
    one_step = step * vdd / cint1
    change = after[1] - before[1]
    extra = fitted(after, OFS_CLOCK) - fitted(before, OFS_CLOCK)

    held = (time >= (PD_RISE + 1) * checkpoint.TCLK) & (time <= PD_FALL * checkpoint.TCLK)
    if not np.any(held):
        raise measure.MeasurementError("no point of the run lies in power-down")
    return {"ramp_before_mv": f"{before[1] * 1e3:.4f}",
            "ramp_after_mv": f"{after[1] * 1e3:.4f}",
            "ofs_change_mv": f"{change * 1e3:.4f}",
            "ofs_expected_mv": f"{OFS_CODE * one_step * 1e3:.4f}",
            "ofs_gain": f"{change / (OFS_CODE * one_step):.5f}",
            "extra_step_mv": f"{extra * 1e3:.4f}",
            "extra_steps": f"{extra / one_step:.4f}",
            "x1_pd_mv": f"{at(PD_FALL * checkpoint.TCLK - checkpoint.LEAD) * 1e3:.4f}",
            "x1_pd_max_mv": f"{np.max(np.abs(x1[held])) * 1e3:.4f}",
            "x1_release_mv": f"{at(int(RST_RISE + 1) * checkpoint.TCLK - checkpoint.LEAD) * 1e3:.4f}",
            "ramp_release_mv": f"{released[1] * 1e3:.4f}",
            "release_gain": f"{released[1] / after[1]:.5f}",
            "step_ff": f"{step * 1e15:.4f}",
            "cint1_ff": f"{cint1 * 1e15:.2f}"}


def main():
    try:
        folder, header, netlist = checkpoint.signoff_paths()
    except KeyError as error:
        print(f"modes: environment lacks {error}", file=sys.stderr)
        return 2
    vdd = float(os.environ.get("SIGNOFF_VDD", kit.VDD))
    os.chdir(checkpoint.ROOT)

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        dac = offset_dac.transfer(folder / "ofsdac", header, netlist, vdd)
        chain = checkpoint.run_chain(folder, PLAN, header, netlist, PLAN.dcfs,
                                     "Enacel offset code and power-down changes", WATCHED)
        if chain is None:
            return 1
        time, x1p = chain.waves["v(x1p)"]
        x1 = x1p - chain.waves["v(x1n)"][1]
        cint1 = checkpoint.ramp_capacitance(chain.first, "i(vci)")
        figures = mode_figures(time, x1, dac.step, cint1, vdd)
    except (OSError, measure.MeasurementError) as failure:
        print(f"modes: {failure}", file=sys.stderr)
        return 1
    checkpoint.report(figures, chain, cpu)
    return 0


if __name__ == "__main__":
    sys.exit(main())
