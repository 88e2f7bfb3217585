# ============================================================================
# test_characterise.py: block-run parsing for the model parameters
# ============================================================================
import pytest

from enacel import characterise, measure


# ----------------------------------------------------------------------------
# decks and drawn sizes
# ----------------------------------------------------------------------------
def test_deck_text_drops_the_supply_and_anchors_includes(tmp_path):
    deck = tmp_path / "bench.sp"
    deck.write_text("title\n.param vdd=3.3\n.include spice/integ1.sp\nV1 a 0 {vdd}\n.end\n")
    text = characterise.deck_text(deck, tmp_path / "h.spice", tmp_path / "n.spice")
    lines = text.splitlines()
    assert lines[0] == "title"
    assert ".param vdd=3.3" not in text
    assert f'.include "{characterise.ROOT / "spice/integ1.sp"}"' in lines
    assert lines[1] == f'.include "{tmp_path / "h.spice"}"'


def test_drawn_sizes_follow_the_levels():
    sizes = characterise.drawn_sizes()
    assert sizes["cint1"] == ("31.5", "31.5")
    assert sizes["cref1"] == ("5.05", "5.05")
    assert sizes["ci2"] == ("16.28", "16.28")


def test_a_missing_capacitor_fails(monkeypatch):
    monkeypatch.setitem(characterise.DRAWN, "cint1", ("spice/integ1.sp", "XCnone"))
    with pytest.raises(measure.MeasurementError):
        characterise.drawn_sizes()
