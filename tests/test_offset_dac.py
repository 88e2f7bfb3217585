# ============================================================================
# test_offset_dac.py: known answers for the offset DAC bench
# ============================================================================
import numpy as np
import pytest

from enacel import kit, measure, offset_dac

UNIT = 2.1e-15
VDD = 3.3


def write_raw(path, names, rows):
    """A binary raw file as ngspice writes it for a transient."""
    lines = ["Title: test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}"
              for index, name in enumerate(names)]
    body = np.asarray(rows, dtype="<f8").tobytes()
    path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + body)


def fixture_run(path, unit=UNIT, bump=None, stop=None):
    """The vectors of a fixture run whose code c moves c units (plus bump,
    a dict of code to extra farads) at each p2 edge."""
    tclk, start = offset_dac.TCLK, offset_dac.START
    stop = stop or start + offset_dac.COUNT * tclk + tclk / 2
    time = np.arange(0, stop, 1e-9)
    held = np.zeros_like(time)
    for clock in range(offset_dac.COUNT):
        code = offset_dac.code_of_clock(clock)
        moved = (code * unit + (bump or {}).get(code, 0.0)) * VDD
        inside = (time >= start + (clock + 0.5) * tclk) & (time < start + (clock + 1) * tclk)
        held[inside] = moved / offset_dac.CHARGE_CAP
    rows = np.column_stack((time, held / 2, -held / 2))
    write_raw(path, ["time", "v(qp)", "v(qn)"], rows)
    return path


# ----------------------------------------------------------------------------
# counter
# ----------------------------------------------------------------------------
def test_clocks_count_through_every_code_once():
    codes = [offset_dac.code_of_clock(clock) for clock in range(offset_dac.COUNT)]
    assert codes[:2] == [0, 1]
    assert codes[31:34] == [31, -32, -31]
    assert sorted(codes) == list(range(-32, 32))


# ----------------------------------------------------------------------------
# transfer and figures
# ----------------------------------------------------------------------------
def test_transfer_of_an_ideal_array(tmp_path):
    result = offset_dac.read_transfer(fixture_run(tmp_path / "a.raw"), VDD)
    assert list(result.codes) == list(range(-32, 32))
    assert result.at(-32) == pytest.approx(-32 * UNIT, rel=1e-9)
    assert result.at(31) == pytest.approx(31 * UNIT, rel=1e-9)
    assert result.step == pytest.approx(UNIT, rel=1e-9)
    assert np.allclose(result.dc_fall, result.dc, rtol=0, atol=1e-21)

    figures = offset_dac.figures(result)
    assert float(figures["range_fs"]) == pytest.approx(31 * UNIT / kit.FULL_SCALE, abs=1e-4)
    assert float(figures["step_min_ff"]) == pytest.approx(2.1, abs=1e-4)
    assert float(figures["step_max_ff"]) == pytest.approx(2.1, abs=1e-4)
    assert figures["monotonic"] == 1


def test_a_step_that_falls_is_not_monotonic(tmp_path):
    # code 16 moves 1.5 units less than it should, so 15 to 16 falls
    path = fixture_run(tmp_path / "a.raw", bump={16: -1.5 * UNIT})
    figures = offset_dac.figures(offset_dac.read_transfer(path, VDD))
    assert figures["monotonic"] == 0
    assert float(figures["step_min_ff"]) == pytest.approx(-0.5 * 2.1, abs=1e-4)
    assert float(figures["step_max_ff"]) == pytest.approx(2.5 * 2.1, abs=1e-4)


def test_range_is_the_shorter_side(tmp_path):
    path = fixture_run(tmp_path / "a.raw", bump={-32: 3 * UNIT})
    figures = offset_dac.figures(offset_dac.read_transfer(path, VDD))
    assert float(figures["range_fs"]) == pytest.approx(29 * UNIT / kit.FULL_SCALE, abs=1e-4)


def test_a_run_that_stops_early_fails(tmp_path):
    path = fixture_run(tmp_path / "a.raw", stop=10e-6)
    with pytest.raises(measure.MeasurementError):
        offset_dac.read_transfer(path, VDD)


def test_a_run_without_its_integrators_fails(tmp_path):
    write_raw(tmp_path / "a.raw", ["time", "i(vsp)"], [[0.0, 0.0], [1e-9, 0.0]])
    with pytest.raises(measure.MeasurementError):
        offset_dac.read_transfer(tmp_path / "a.raw", VDD)


# ----------------------------------------------------------------------------
# trim and table
# ----------------------------------------------------------------------------
def test_cancelling_code_opposes_the_imbalance(tmp_path):
    result = offset_dac.read_transfer(fixture_run(tmp_path / "a.raw", unit=2.13e-15), VDD)
    # 39 fF over 2.13 fF is 18.3 steps
    assert offset_dac.cancelling_code(result, 1.0) == -18
    assert offset_dac.cancelling_code(result, -0.5) == 9
    assert offset_dac.cancelling_code(result, 0.0) == 0
    # beyond the range, the end code
    assert offset_dac.cancelling_code(result, 3.0) == -32


def test_table_reads_back(tmp_path):
    result = offset_dac.read_transfer(fixture_run(tmp_path / "a.raw"), VDD)
    offset_dac.write_table(tmp_path / offset_dac.TABLE, result, "slow_cold")
    corner, codes, dc_ff = offset_dac.read_table(tmp_path / offset_dac.TABLE)
    assert corner == "slow_cold"
    assert list(codes) == list(range(-32, 32))
    assert dc_ff[-1] == pytest.approx(31 * 2.1, abs=1e-4)
