# ============================================================================
# test_powerdown.py: figure arithmetic of the power-down bench
# ============================================================================
import numpy as np
import pytest

from enacel import measure, powerdown
from enacel.checkpoint import LEAD, TCLK

END = powerdown.PLAN.ends[-1] * TCLK - LEAD
PD_AT = powerdown.PD_RISE * TCLK


def waves(active=400e-6, idle=0.5e-6, iref=10e-6, lat_toggles=False, bs_high=0.0):
    """Flat waveforms of a run that draws active until PD and idle after,
    with IREF flowing in both, sampled every nanosecond."""
    time = np.arange(0.0, END + 0.5e-9, 1e-9)
    time[-1] = END
    drawn = np.where(time < PD_AT, active, idle)
    lat = np.zeros_like(time)
    if lat_toggles:
        lat = np.where(np.floor(time / (TCLK / 2)) % 2 == 1, 3.3, 0.0)
    return {"i(vsup)": (time, -(drawn + iref)),
            "i(viref)": (time, np.full_like(time, iref)),
            "v(iref)": (time, np.full_like(time, 0.5)),
            "v(exp)": (time, np.zeros_like(time)),
            "v(exn)": (time, np.full_like(time, -2e-5)),
            "v(bs)": (time, np.full_like(time, bs_high)),
            "v(xdut.p1)": (time, np.full_like(time, 3.3)),
            "v(xdut.lat)": (time, lat)}


# ----------------------------------------------------------------------------
# supply current
# ----------------------------------------------------------------------------
def test_iref_is_taken_out_of_the_supply_current():
    time, current = powerdown.supply_current(waves())
    assert current[0] == pytest.approx(400e-6)
    assert current[-1] == pytest.approx(0.5e-6)


def test_figures_of_a_quiet_power_down():
    figures = powerdown.powerdown_figures(powerdown.PLAN, waves())
    assert float(figures["pd_current_ua"]) == pytest.approx(0.5, abs=1e-4)
    assert float(figures["active_current_ua"]) == pytest.approx(400, abs=0.01)
    assert float(figures["iref_v"]) == pytest.approx(0.5)
    assert float(figures["outputs_high_v"]) == pytest.approx(0.0)
    assert float(figures["clock_swing_v"]) == pytest.approx(0.0)


def test_reversed_supply_sign_fails():
    flipped = waves()
    time, current = flipped["i(vsup)"]
    flipped["i(vsup)"] = (time, -current)
    with pytest.raises(measure.MeasurementError):
        powerdown.powerdown_figures(powerdown.PLAN, flipped)


# ----------------------------------------------------------------------------
# outputs and clocks
# ----------------------------------------------------------------------------
def test_a_running_clock_shows_its_swing():
    figures = powerdown.powerdown_figures(powerdown.PLAN, waves(lat_toggles=True))
    assert float(figures["clock_swing_v"]) == pytest.approx(3.3)


def test_a_high_output_is_reported():
    figures = powerdown.powerdown_figures(powerdown.PLAN, waves(bs_high=3.3))
    assert float(figures["outputs_high_v"]) == pytest.approx(3.3)


def test_a_short_run_fails():
    short = {name: (time[time < 10 * TCLK], level[time < 10 * TCLK])
             for name, (time, level) in waves().items()}
    with pytest.raises(measure.MeasurementError):
        powerdown.powerdown_figures(powerdown.PLAN, short)
