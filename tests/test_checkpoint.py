# ============================================================================
# test_checkpoint.py: known answers for the checkpointed run
# ============================================================================
import numpy as np
import pytest

from enacel import checkpoint, measure


def write_raw(path, names, rows, declared=None):
    """A binary raw file as ngspice writes it for a transient."""
    lines = ["Title: test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names) if declared is None else declared}",
             f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}"
              for index, name in enumerate(names)]
    body = np.asarray(rows, dtype="<f8").tobytes()
    path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + body)


# ----------------------------------------------------------------------------
# raw files
# ----------------------------------------------------------------------------
def test_raw_file_reads_back(tmp_path):
    rows = [[0.0, 1.0, -2.0], [1e-9, 1.5, -2.5], [2e-9, 3.3, 0.25]]
    write_raw(tmp_path / "a.raw", ["time", "v(BS)", "i(vsup)"], rows)
    names, values = checkpoint.read_raw(tmp_path / "a.raw")
    assert names == ["time", "v(bs)", "i(vsup)"]
    assert values.shape == (3, 3)
    assert values[2, 1] == 3.3
    assert values[1, 2] == -2.5


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(measure.MeasurementError):
        checkpoint.read_raw(tmp_path / "absent.raw")


def test_truncated_raw_file_fails(tmp_path):
    path = tmp_path / "a.raw"
    write_raw(path, ["time", "v(a)"], [[0.0, 1.0], [1e-9, 2.0]])
    path.write_bytes(path.read_bytes()[:-4])
    with pytest.raises(measure.MeasurementError):
        checkpoint.read_raw(path)


def test_raw_file_with_a_wrong_count_fails(tmp_path):
    path = tmp_path / "a.raw"
    write_raw(path, ["time", "v(a)"], [[0.0, 1.0]], declared=3)
    with pytest.raises(measure.MeasurementError):
        checkpoint.read_raw(path)


def test_raw_file_with_text_in_its_header_fails(tmp_path):
    path = tmp_path / "a.raw"
    path.write_bytes(b"Title: x\nNo. Variables: 2\nNo. Points: 1\nVariables:\n"
                     b"\t0\ttime\ttime\n\tincomplete or empty netlist\nBinary:\n" + bytes(16))
    with pytest.raises(measure.MeasurementError):
        checkpoint.read_raw(path)


# ----------------------------------------------------------------------------
# checkpoint state
# ----------------------------------------------------------------------------
def test_final_state_takes_the_last_point_of_circuit_nodes():
    names = ["time", "v(xdut.x1p)", "v(vsrc)", "i(vsup)", "v(n.xdut.xm1.nsg13_hv_nmos#bi)", "v(bs)"]
    values = np.array([[0.0, 0.1, 3.3, -1e-3, 0.7, 0.0],
                       [1e-9, 0.2, 3.3, -2e-3, 0.8, 3.29]])
    state = checkpoint.final_state(names, values, driven={"vsrc"})
    assert state == {"xdut.x1p": 0.2, "bs": 3.29}


def test_driven_nodes_are_those_of_grounded_voltage_sources():
    text = "Vsup vsrc 0 {vdd}\nRsup vsrc vddi 0.5\nVclk clks 0 pulse(0 1)\nVx a b 1\nIref vddi IREF 10u\n"
    assert checkpoint.driven_nodes(text) == {"vsrc", "clks"}


def test_first_segment_ends_before_a_rising_edge():
    plan = checkpoint.PLANS["modulator"]
    first = checkpoint.Segment(0, 0, plan.ends[0], plan.first)
    later = checkpoint.Segment(1, plan.ends[0], plan.ends[1], plan.later)
    assert first.duration == pytest.approx(plan.ends[0] * checkpoint.TCLK - 10e-9)
    assert later.duration == pytest.approx((plan.ends[1] - plan.ends[0]) * checkpoint.TCLK)
    assert plan.ends[-1] >= plan.first_counted + plan.cycles


# ----------------------------------------------------------------------------
# joined waveforms
# ----------------------------------------------------------------------------
def test_join_drops_the_repeated_point():
    first = (np.array([0.0, 1.0, 2.0]), np.array([0.0, 1.0, 2.0]))
    second = (np.array([2.0 - 1e-21, 3.0, 4.0]), np.array([9.0, 3.0, 4.0]))
    time, value = checkpoint.join([first, second])
    assert list(time) == [0.0, 1.0, 2.0, 3.0, 4.0]
    assert list(value) == [0.0, 1.0, 2.0, 3.0, 4.0]


def test_window_average_of_a_ramp():
    time = np.array([0.0, 1.0, 3.0])
    value = np.array([0.0, 1.0, 3.0])
    assert checkpoint.window_average(time, value, 0.0, 2.0) == pytest.approx(1.0)
    # a window late in the ramp reads higher: swapped ends or a factor of 2 fail
    assert checkpoint.window_average(time, value, 2.0, 3.0) == pytest.approx(2.5)


def test_window_outside_the_waveform_fails():
    time = np.array([0.0, 1.0])
    value = np.array([1.0, 1.0])
    with pytest.raises(measure.MeasurementError):
        checkpoint.window_average(time, value, 0.5, 1.5)
    with pytest.raises(measure.MeasurementError):
        checkpoint.window_average(time, value, 0.8, 0.2)


# ----------------------------------------------------------------------------
# figures of the short benches
# ----------------------------------------------------------------------------
def fake_chain(waves, cap=None):
    """A chain whose first segment carries a ramp current of cap farads."""
    time = np.linspace(0, 100e-9, 101)
    current = np.full_like(time, -(cap or 1e-12) * checkpoint.CAP_RAMP)
    first = (time, {"time": 0, "i(vci)": 1}, np.column_stack((time, current)))
    return checkpoint.Chain(waves, first, [0])


def test_offset_figures_refer_a_known_ramp():
    plan = checkpoint.PLANS["offset"]
    time = np.linspace(0, 34 * checkpoint.TCLK, 34 * 400 + 1)
    cycle = time / checkpoint.TCLK
    # 1 % of full scale a cycle, with a DAC swing alternating on top
    step = 3.3 * 0.39e-15 / 1.5e-12
    x1 = step * cycle + 0.08 * np.cos(np.pi * np.floor(cycle + 0.5))
    exp = np.where(cycle % 1 >= 0.5, 3.3, 0.0)
    waves = {"v(x1p)": (time, x1 / 2), "v(x1n)": (time, -x1 / 2), "v(exp)": (time, exp)}
    figures = checkpoint.offset_figures(plan, fake_chain(waves, 1.5e-12))
    assert float(figures["offset_pct_fs"]) == pytest.approx(1.0, rel=1e-3)
    assert float(figures["vexc_v"]) == pytest.approx(3.3)
    assert float(figures["cint1_ff"]) == pytest.approx(1500, rel=1e-3)


def test_integ1_figures_give_the_retention_of_a_decay():
    plan = checkpoint.PLANS["integ1"]
    time = np.linspace(0, 24 * checkpoint.TCLK, 24 * 800 + 1)
    cycle = time / checkpoint.TCLK
    held = 0.25 * 0.999 ** np.clip(cycle - 3, 0, None)
    waves = {"v(xap)": (time, held / 2), "v(xan)": (time, -held / 2),
             "v(xbp)": (time, -held / 2), "v(xbn)": (time, held / 2)}
    figures = checkpoint.integ1_figures(plan, fake_chain(waves))
    assert float(figures["retention"]) == pytest.approx(0.999, abs=2e-6)


# ----------------------------------------------------------------------------
# reruns
# ----------------------------------------------------------------------------
def test_rerun_ends_at_the_first_checkpoint_after_the_stop():
    segment = checkpoint.Segment(4, 43, 53, {})
    # stopped 5 ns after the edge of clock 47, counted from the segment start
    stopped = (47 - 43) * checkpoint.TCLK + 10e-9 + 5e-9
    values = np.array([[0.0, 1.0], [stopped, 1.0], [stopped + 1e-12, np.nan]])
    assert checkpoint.retry_end(segment, values) == 48
    assert checkpoint.retry_end(segment, values, granule=2) == 48
    assert checkpoint.retry_end(checkpoint.Segment(4, 44, 54, {}), values, granule=2) == 50


def test_rerun_of_the_first_segment_or_an_unread_stop_is_whole():
    values = np.array([[0.0, 1.0], [50e-9, 1.0]])
    assert checkpoint.retry_end(checkpoint.Segment(0, 0, 3, {}), values) == 3
    assert checkpoint.retry_end(checkpoint.Segment(2, 13, 23, {}), None) == 23


def test_rerun_never_runs_past_the_segment_end():
    segment = checkpoint.Segment(2, 13, 23, {})
    values = np.array([[0.0, 1.0], [9.9 * checkpoint.TCLK, 1.0]])
    assert checkpoint.retry_end(segment, values) == 23


def test_marks_fall_on_every_inner_checkpoint():
    later = checkpoint.Segment(3, 13, 16, {})
    assert checkpoint.marks(later) == [
        f"Vmark {checkpoint.MARK} 0 pwl(0 0 {checkpoint.TCLK:.12g} 0 {2 * checkpoint.TCLK:.12g} 0)"]
    first = checkpoint.Segment(0, 0, 2, {})
    assert f"{checkpoint.TCLK - 10e-9:.12g} 0)" in checkpoint.marks(first)[0]
    assert checkpoint.marks(checkpoint.Segment(1, 3, 4, {})) == []


def test_salvage_keeps_the_run_to_the_last_checkpoint_passed():
    segment = checkpoint.Segment(4, 43, 53, {})
    tclk = checkpoint.TCLK
    times = [0.0, tclk, 2 * tclk, 3 * tclk, 3 * tclk + 5e-9, 3 * tclk + 6e-9]
    values = np.column_stack((times, [1, 1, 1, 1, 1, np.nan]))
    assert checkpoint.salvage(segment, values) == (46, 3)
    # on even clocks only, from a segment that starts on clock 44
    assert checkpoint.salvage(checkpoint.Segment(4, 44, 54, {}), values, granule=2) == (46, 2)


def test_no_salvage_in_the_first_segment_or_before_a_checkpoint():
    tclk = checkpoint.TCLK
    values = np.column_stack(([0.0, tclk - 10e-9, tclk], [1, 1, np.nan]))
    assert checkpoint.salvage(checkpoint.Segment(0, 0, 3, {}), values) is None
    early = np.column_stack(([0.0, 5e-9, 6e-9], [1, 1, np.nan]))
    assert checkpoint.salvage(checkpoint.Segment(2, 13, 23, {}), early) is None
