# ============================================================================
# test_feedforward.py: known answers for the driven and held ota1_ac runs
# ============================================================================
import math

import pytest

from enacel import feedforward

DECK = """ota1_ac title
.param vdd=3.3
.param ffpath=1
Vdd   vdd  0    {vdd}
Xota  spg  sng  fgp  fgn  outpo outno cmcg vbcm ib vdd 0 ota_rfc
.control
set probe_p2 = 0
set probe_p1 = 0
set cm_target_p2 = 0
set cm_target_p1 = 0
.endc
.end
"""

OUTPUT = "".join(f"{name} = {value}\n" for name, value in zip(
    feedforward.FIGURES,
    (76.0, 35.7, 68.8, 73.1, 71.3, 68.8, -2.3, 88.3, 16.2, 27.3, 721.0, 188.2, 2.9, 160.0,
     1.650, 0.910, 1.651, 0.911)))

CROSSOVERS = {"probe_p2": 16.15e6, "probe_p1": 27.27e6}
TARGETS = {"cm_target_p2": 1.6436, "cm_target_p1": 1.65507}


def both(tmp_path, deck=DECK):
    return feedforward.decks(deck, tmp_path / "header.spice", tmp_path / "cells.spice",
                             CROSSOVERS, TARGETS)


# ----------------------------------------------------------------------------
# decks
# ----------------------------------------------------------------------------
def test_driven_deck_keeps_the_path_and_drops_the_supply_line(tmp_path):
    driven, held = both(tmp_path)
    assert ".param ffpath=1\n" in driven
    assert "set probe_p2 = 0\n" in driven and "set probe_p1 = 0\n" in driven
    assert ".param vdd" not in driven and ".param vdd" not in held
    assert driven.index(".include") < driven.index("Xota")


def test_held_deck_holds_the_path_and_probes_the_crossovers(tmp_path):
    _, held = both(tmp_path)
    assert ".param ffpath=0\n" in held and "ffpath=1" not in held
    assert "set probe_p2 = 1.615000e+07\n" in held
    assert "set probe_p1 = 2.727000e+07\n" in held
    assert "Xota  spg  sng  fgp  fgn  outpo outno cmcg vbcm ib vdd 0 ota_rfc\n" in held


def test_both_decks_hold_the_settled_common_mode(tmp_path):
    for deck in both(tmp_path):
        assert "set cm_target_p2 = 1.643600\n" in deck
        assert "set cm_target_p1 = 1.655070\n" in deck


def test_deck_without_a_target_fails(tmp_path):
    with pytest.raises(feedforward.BenchError):
        both(tmp_path, DECK.replace("set cm_target_p2 = 0\n", ""))


def test_deck_without_the_path_switch_fails(tmp_path):
    with pytest.raises(feedforward.BenchError):
        both(tmp_path, DECK.replace(".param ffpath=1\n", ""))


def test_deck_without_a_probe_fails(tmp_path):
    with pytest.raises(feedforward.BenchError):
        both(tmp_path, DECK.replace("set probe_p1 = 0\n", ""))


# ----------------------------------------------------------------------------
# figures
# ----------------------------------------------------------------------------
def test_figures_are_read():
    found = feedforward.figures(OUTPUT + "noise line\n")
    assert found["ugf_mhz"] == pytest.approx(35.7)
    assert len(found) == len(feedforward.FIGURES)


def test_missing_figure_fails():
    with pytest.raises(feedforward.BenchError):
        feedforward.figures(OUTPUT.replace("pm_deg = 68.8\n", ""))


def test_missing_probe_fails_in_the_held_run():
    with pytest.raises(feedforward.BenchError):
        feedforward.figures(OUTPUT, feedforward.FIGURES + feedforward.PROBES)


def test_unreadable_figure_fails():
    with pytest.raises(feedforward.BenchError):
        feedforward.figures(OUTPUT.replace("68.8", "nan)"))


def test_nan_figure_fails():
    with pytest.raises(feedforward.BenchError):
        feedforward.figures(OUTPUT.replace("68.8", "nan"))


def test_held_names_keep_their_unit():
    assert feedforward.renamed("pm_deg") == "pm_noff_deg"
    assert feedforward.renamed("fc_p2_mhz") == "fc_p2_noff_mhz"


# ----------------------------------------------------------------------------
# share of the loop gain
# ----------------------------------------------------------------------------
def test_share_is_the_loop_gain_the_held_run_lacks():
    assert feedforward.share_pct(0.0) == pytest.approx(0.0)
    assert feedforward.share_pct(20 * math.log10(0.6)) == pytest.approx(40.0)
    assert feedforward.share_pct(-6.0206) == pytest.approx(50.0, abs=1e-3)


def test_share_is_negative_when_the_path_subtracts():
    assert feedforward.share_pct(3.0) < 0
