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
