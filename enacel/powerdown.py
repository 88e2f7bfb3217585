# ============================================================================
# powerdown.py: power-down current and idle outputs bench
# ============================================================================
import os
import resource
import sys

import numpy as np

from enacel import measure
from enacel.checkpoint import (FROM_RESET, LATER, LEAD, ROOT, TCLK, Plan, report, run_chain,
                               signoff_paths, window_average)

# ----------------------------------------------------------------------------
# run plan
# ----------------------------------------------------------------------------
PD_RISE = 6.25
SETTLED = 4

PLAN = Plan(
    fixture="benches/modulator.sp",
    ends=(12, 16),
    first_counted=16 - SETTLED,
    first={**FROM_RESET, "pd_start": "0", "tpd": f"{{{PD_RISE}*tclk}}", "pd_end": "1"},
    later={**LATER, "pd_start": "1", "tpd": "1n", "pd_end": "1"},
    cycles=SETTLED,
    power=False,
    dcfs=0.0)

# normal operation, between the first clocks out of reset and PD
ACTIVE = (3, 6)

WATCHED = ("i(vsup)", "i(viref)", "v(iref)", "v(exp)", "v(exn)", "v(bs)",
           "v(xdut.p1)", "v(xdut.lat)")


# ----------------------------------------------------------------------------
# figures
# ----------------------------------------------------------------------------
def supply_current(waves):
    """VDD current into the circuit less the IREF current, in amperes.
    i(vsup) is negative while Vsup delivers, and i(viref) is positive into
    the IREF pin, so both enter with these signs."""
    time, supply = waves["i(vsup)"]
    reference_time, reference = waves["i(viref)"]
    if reference_time.shape != time.shape or np.any(reference_time != time):
        reference = np.interp(time, reference_time, reference)
    return time, -supply - reference


def span(time, wave, start, stop):
    inside = (time >= start) & (time <= stop)
    if not np.any(inside):
        raise measure.MeasurementError(f"no point between {start:.4g} s and {stop:.4g} s")
    return wave[inside]


def powerdown_figures(plan, waves):
    end = plan.ends[-1] * TCLK - LEAD
    window = (end - plan.cycles * TCLK, end)
    active = (ACTIVE[0] * TCLK, ACTIVE[1] * TCLK)

    time, current = supply_current(waves)
    idle = window_average(time, current, *window)
    running = window_average(time, current, *active)

    # a wrong sign or a dead circuit must never pass as a small idle current
    if running <= 0:
        raise measure.MeasurementError(
            f"supply current in normal operation reads {running * 1e6:.3f} uA")

    time, iref = waves["v(iref)"]
    outputs = max(float(np.max(span(*waves[name], *window)))
                  for name in ("v(exp)", "v(exn)", "v(bs)"))
    swing = 0.0
    for name in ("v(xdut.p1)", "v(xdut.lat)"):
        levels = span(*waves[name], *window)
        swing = max(swing, float(np.max(levels) - np.min(levels)))

    return {"pd_current_ua": f"{idle * 1e6:.4f}",
            "active_current_ua": f"{running * 1e6:.2f}",
            "iref_v": f"{window_average(time, iref, *window):.4f}",
            "outputs_high_v": f"{outputs:.4f}",
            "clock_swing_v": f"{swing:.4f}"}


# ----------------------------------------------------------------------------
# command bench
# ----------------------------------------------------------------------------
def main():
    try:
        folder, header, netlist = signoff_paths()
    except KeyError as error:
        print(f"powerdown: environment lacks {error}", file=sys.stderr)
        return 2
    title = f"Enacel power-down at dcfs {PLAN.dcfs:g}"
    os.chdir(ROOT)

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        chain = run_chain(folder, PLAN, header, netlist, PLAN.dcfs, title, WATCHED)
        if chain is None:
            return 1
        figures = powerdown_figures(PLAN, chain.waves)
    except KeyError as error:
        print(f"powerdown: vector {error} missing from the run", file=sys.stderr)
        return 1
    except measure.MeasurementError as failure:
        print(f"powerdown: {failure}", file=sys.stderr)
        return 1
    report(figures, chain, cpu)
    return 0


if __name__ == "__main__":
    sys.exit(main())
