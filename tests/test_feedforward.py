# ============================================================================
# test_feedforward.py: known answers for the pair-removed ota1_ac run
# ============================================================================
import pytest

from enacel import feedforward

DECK = """ota1_ac title
.param vdd=3.3
Vdd   vdd  0    {vdd}
Xota  spg  sng  outp outn cmcg vbcm ib vdd 0 ota_rfc
.end
"""

SCHEMATIC_NETLIST = """.subckt ota_rfc_core inp inn outp outn cmc vbcm ib vdd vss vbn fp fn
.ends ota_rfc_core
.subckt ota_rfc inp inn outp outn cmc vbcm ib vdd vss
.ends ota_rfc
"""

DRAWN_NETLIST = """.subckt ota_rfc inp inn outp outn cmc vbcm ib vdd vss
.ends ota_rfc
"""

OUTPUT = """gain_db = 80.8
ugf_mhz = 62.7
pm_deg = 70.3
cm_pm_deg = 88.6
fc_p2_mhz = 22.7
fc_p1_mhz = 42.8
"""


def write(tmp_path, text):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    return path


# ----------------------------------------------------------------------------
# decks
# ----------------------------------------------------------------------------
def test_core_replaces_the_ota_and_the_supply_line_goes(tmp_path):
    netlist = write(tmp_path, SCHEMATIC_NETLIST)
    real, bare = feedforward.decks(DECK, tmp_path / "header.spice", netlist)
    assert "Xota  spg  sng  outp outn cmcg vbcm ib vdd 0 ota_rfc\n" in real
    assert "ib vdd 0 core_vbn core_fp core_fn ota_rfc_core" in bare
    assert ".param vdd" not in real and ".param vdd" not in bare
    assert ".subckt" not in bare


def test_drawn_netlist_takes_the_core_from_the_schematic(tmp_path):
    netlist = write(tmp_path, DRAWN_NETLIST)
    _, bare = feedforward.decks(DECK, tmp_path / "header.spice", netlist)
    assert ".subckt ota_rfc_core" in bare
    assert bare.index(".subckt ota_rfc_core") < bare.index("ota_rfc_core\n.end")


def test_two_ota_instances_fail(tmp_path):
    netlist = write(tmp_path, SCHEMATIC_NETLIST)
    deck = DECK.replace(".end", "Xota  a b c d e f g vdd 0 ota_rfc\n.end")
    with pytest.raises(feedforward.BenchError):
        feedforward.decks(deck, tmp_path / "header.spice", netlist)


# ----------------------------------------------------------------------------
# figures
# ----------------------------------------------------------------------------
def test_figures_are_read():
    found = feedforward.figures(OUTPUT + "noise line\n")
    assert found["ugf_mhz"] == pytest.approx(62.7)
    assert len(found) == len(feedforward.FIGURES)


def test_missing_figure_fails():
    with pytest.raises(feedforward.BenchError):
        feedforward.figures(OUTPUT.replace("pm_deg = 70.3\n", ""))


def test_unreadable_figure_fails():
    with pytest.raises(feedforward.BenchError):
        feedforward.figures(OUTPUT.replace("70.3", "nan)"))


def test_nan_figure_fails():
    with pytest.raises(feedforward.BenchError):
        feedforward.figures(OUTPUT.replace("70.3", "nan"))


def test_noff_names_keep_their_unit():
    assert feedforward.renamed("pm_deg") == "pm_noff_deg"
    assert feedforward.renamed("fc_p2_mhz") == "fc_p2_noff_mhz"
