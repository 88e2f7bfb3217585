# ============================================================================
# test_plot_loop.py: known answers for the loop gain plot parsing
# ============================================================================
import pytest

from enacel import plot_loop

WRDATA = """ 1.00000000e+06  2.00000000e+01  1.00000000e+06 -9.00000000e+01
 1.00000000e+07  1.00000000e+01  1.00000000e+07 -1.00000000e+02
 2.00000000e+07 -1.00000000e+01  2.00000000e+07 -1.20000000e+02
 3.00000000e+07 -2.00000000e+01  3.00000000e+07 -1.40000000e+02
"""


# ----------------------------------------------------------------------------
# wrdata columns
# ----------------------------------------------------------------------------
def test_columns_read_back():
    frequency, magnitude, phase = plot_loop.read_loop(WRDATA)
    assert frequency == [1e6, 1e7, 2e7, 3e7]
    assert magnitude == [20, 10, -10, -20]
    assert phase == [-90, -100, -120, -140]


@pytest.mark.parametrize("text", [
    "",
    " 1e6 20 1e6\n 2e6 10 2e6 -95\n",
    " 1e6 20 1e6 -90\n 2e6 1O 2e6 -95\n",
    " 1e6 20 1e6 -90\n 2e6 nan 2e6 -95\n",
    " 1e6 20 1e6 -90\n 2e6 10 3e6 -95\n",
    " 2e6 20 2e6 -90\n 1e6 10 1e6 -95\n",
    " 1e6 20 1e6 -90\n 1e6 10 1e6 -95\n",
    " 1e6 20 1e6 -90\nError: incomplete or empty netlist\n",
])
def test_garbled_columns_fail(text):
    with pytest.raises(plot_loop.PlotError):
        plot_loop.read_loop(text)


# ----------------------------------------------------------------------------
# crossover and margin
# ----------------------------------------------------------------------------
def test_crossover_interpolates_in_frequency():
    fc, pm, angle = plot_loop.crossover(*plot_loop.read_loop(WRDATA))
    assert fc == pytest.approx(1.5e7)
    assert angle == pytest.approx(-110)
    assert pm == pytest.approx(70)


def test_last_falling_crossing_is_taken():
    frequency = [1, 2, 3, 4, 5]
    magnitude = [10, -10, 10, 10, -30]
    phase = [-90, -90, -90, -90, -130]
    fc, pm, _ = plot_loop.crossover(frequency, magnitude, phase)
    assert fc == pytest.approx(4.25)
    assert pm == pytest.approx(80)


def test_phase_is_wrapped_before_the_margin():
    fc, pm, _ = plot_loop.crossover([1, 2], [10, -10], [250, 250])
    assert fc == pytest.approx(1.5)
    assert pm == pytest.approx(70)


def test_no_crossing_gives_none():
    assert plot_loop.crossover([1, 2], [-1, -2], [-90, -90]) is None


def test_disagreement_with_the_bench_is_reported():
    bench = {"fc_p2_mhz": 15.0, "fc_p1_mhz": 30.0, "pm_deg": 70.0}
    found = {2: (15e6, 80.0, -100.0), 1: (30e6, 70.0, -110.0)}
    assert plot_loop.compare(bench, found) == []
    found[1] = (31e6, 65.0, -115.0)
    assert len(plot_loop.compare(bench, found)) == 2


# ----------------------------------------------------------------------------
# deck and netlist
# ----------------------------------------------------------------------------
def test_wrdata_follows_the_phase_line():
    deck = plot_loop.loop_deck("x\n" + plot_loop.ANCHOR + "y\n")
    assert deck == "x\n" + plot_loop.ANCHOR + plot_loop.WRDATA + "y\n"


def test_deck_without_the_phase_line_fails():
    with pytest.raises(plot_loop.PlotError):
        plot_loop.loop_deck("x\ny\n")


def test_netlist_label():
    assert plot_loop.netlist_label("* ota_rfc, extracted by Magic\n") == "ota_rfc extracted (Magic)"
    assert plot_loop.netlist_label("* ota_rfc\n.subckt ota_rfc\n") == "ota_rfc schematic"
