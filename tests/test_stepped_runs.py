# ============================================================================
# test_stepped_runs.py: sources that step during a checkpointed run
# ============================================================================
import re

import numpy as np
import pytest

from enacel import checkpoint, kit, modes

TCLK = checkpoint.TCLK
LEAD = checkpoint.LEAD


def plan(*stepped, ends=(4, 14, 24)):
    return checkpoint.Plan(fixture="benches/frontend.sp", ends=ends, first_counted=8,
                           first=checkpoint.FROM_RESET, later=checkpoint.LATER,
                           cycles=10, power=False, granule=2, stepped=stepped)


# ----------------------------------------------------------------------------
# segment parameters
# ----------------------------------------------------------------------------
def test_plans_without_steps_keep_their_stimulus():
    for name, existing in checkpoint.PLANS.items():
        ends = (0, *existing.ends)
        assert checkpoint.stimulus(existing, 0, ends[1]) == existing.first, name
        for start, end in zip(ends[1:], ends[2:]):
            assert checkpoint.stimulus(existing, start, end) == existing.later, name


def test_a_step_is_timed_from_its_segment_start():
    code = checkpoint.Steps("ofs", "tofs", "ofs_end", "0", ((12, "8"),))
    later = checkpoint.stimulus(plan(code), 4, 14)
    assert float(later["tofs"]) == pytest.approx(8 * TCLK + LEAD)
    assert (later["ofs"], later["ofs_end"]) == ("0", "8")
    first = checkpoint.stimulus(plan(code, ends=(14, 24)), 0, 14)
    assert float(first["tofs"]) == pytest.approx(12 * TCLK)


def test_a_passed_step_sets_the_level_and_never_steps_again():
    code = checkpoint.Steps("ofs", "tofs", "ofs_end", "0", ((12, "8"),))
    params = checkpoint.stimulus(plan(code), 14, 24)
    assert (params["ofs"], params["tofs"], params["ofs_end"]) == ("8", checkpoint.NEVER, "8")


def test_a_step_past_the_segment_end_waits_there():
    power = checkpoint.Steps("pd_start", "tpd", "pd_end", "0", ((18.75, "1"), (21.75, "0")))
    params = checkpoint.stimulus(plan(power), 4, 14)
    assert (params["pd_start"], params["pd_end"]) == ("0", "1")
    assert float(params["tpd"]) > 10 * TCLK


def test_two_steps_of_one_source_in_a_segment_fail():
    power = checkpoint.Steps("pd_start", "tpd", "pd_end", "0", ((18.75, "1"), (21.75, "0")))
    with pytest.raises(ValueError):
        checkpoint.stimulus(plan(power), 14, 24)


def test_every_modes_segment_can_be_written():
    ends = (0, *modes.PLAN.ends)
    for start, end in zip(ends, ends[1:]):
        params = checkpoint.stimulus(modes.PLAN, start, end)
        for source in modes.PLAN.stepped:
            instant = params[source.time]
            assert instant == checkpoint.NEVER or float(instant) > 0
    # in power-down from the start of the segment, released inside it
    held = checkpoint.stimulus(modes.PLAN, 20, 24)
    assert (held["pd_start"], held["pd_end"], held["rst_start"]) == ("1", "0", "0")
    assert float(held["tpd"]) == pytest.approx((modes.PD_FALL - 20) * TCLK + LEAD)


def test_the_frontend_fixture_declares_every_stepped_parameter():
    text = (checkpoint.ROOT / "benches" / "frontend.sp").read_text()
    declared = set(re.findall(r"^\.param\s+(\w+)", text, re.M))
    for source in modes.PLAN.stepped:
        assert {source.start, source.time, source.end} <= declared


# ----------------------------------------------------------------------------
# offset plan setting
# ----------------------------------------------------------------------------
def test_offset_setting_defaults_to_no_imbalance_and_the_trim():
    assert checkpoint.offset_setting({}) == (0.0, None)
    assert checkpoint.offset_setting({"SIGNOFF_IMB": "1", "SIGNOFF_OFS": "-18"}) == (1.0, -18)


@pytest.mark.parametrize("code", ["32", "-33", "2.5", "x"])
def test_offset_setting_refuses_a_code_outside_ofs(code):
    with pytest.raises(ValueError):
        checkpoint.offset_setting({"SIGNOFF_OFS": code})


def test_residual_in_steps():
    # 1 % of full scale is 0.39 fF, a quarter of a 1.56 fF step
    found = checkpoint.trim_figures({"offset_pct_fs": "1.0"}, -18, 1.56e-15)
    assert float(found["residual_steps"]) == pytest.approx(0.25)
    assert found["ofs_code"] == -18


def test_with_params_reaches_every_segment():
    offset = checkpoint.with_params(checkpoint.PLANS["offset"], {"imb": "1", "ofs": "-18"})
    assert offset.first["ofs"] == offset.later["ofs"] == "-18"
    assert offset.first["trel"] == checkpoint.PLANS["offset"].first["trel"]


# ----------------------------------------------------------------------------
# figures of the modes run
# ----------------------------------------------------------------------------
def test_mode_figures_of_a_known_run():
    step, cint1, vdd = 2.13e-15, 1.5e-12, kit.VDD
    one_step = step * vdd / cint1
    time = np.linspace(0, 32 * TCLK, 32 * 400 + 1)
    clock = time / TCLK
    # 0.1 step a cycle, 8 more on each p2 from clock 12's, half a step extra
    # at the change, cleared in power-down, and the ramp again after reset
    ramp = 0.1 * one_step * clock + 8 * one_step * np.clip(np.ceil(clock - 12), 0, None)
    ramp += 0.5 * one_step * (clock > 12)
    restart = 8.1 * one_step * np.clip(clock - 24, 0, None)
    swing = 0.08 * np.cos(np.pi * np.floor(clock + 0.5))
    x1 = np.where(clock < modes.PD_RISE, ramp + swing,
                  np.where(clock < modes.RST_RISE, 0.0, restart + swing))
    found = modes.mode_figures(time, x1, step, cint1, vdd)
    assert float(found["ofs_gain"]) == pytest.approx(1.0, abs=1e-3)
    assert float(found["extra_steps"]) == pytest.approx(0.5, abs=2e-3)
    assert float(found["x1_pd_max_mv"]) == pytest.approx(0.0, abs=1e-9)
    assert float(found["release_gain"]) == pytest.approx(1.0, abs=1e-3)
