# ============================================================================
# test_characterise.py: block-run parsing for the model parameters
# ============================================================================
import pytest

from enacel import characterise, kit, measure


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
    assert sizes["cs2"] == ("11.49", "11.49")
    assert sizes["ci2"] == ("16.28", "16.28")


def test_a_missing_capacitor_fails(monkeypatch):
    monkeypatch.setitem(characterise.DRAWN, "ci2", ("spice/integ2.sp", "XCnone"))
    with pytest.raises(measure.MeasurementError):
        characterise.drawn_sizes()


# ----------------------------------------------------------------------------
# first integrator's network
# ----------------------------------------------------------------------------
def test_network_takes_cx_from_the_more_loaded_sense_node(monkeypatch, tmp_path):
    printed = {"cref1p_ff": 39.4, "cref1n_ff": 39.6, "cint1p_ff": 1520.0, "cint1n_ff": 1530.0,
               "csnsp_ff": 185.0, "csnsn_ff": 188.0, "carrp_ff": 76.0, "carrn_ff": 78.0}
    monkeypatch.setattr(characterise, "run_deck", lambda folder, name, text, names: printed)
    found = characterise.network(tmp_path, tmp_path / "h.spice", tmp_path / "n.spice")
    assert found["cref1"] == pytest.approx(39.5e-15)
    assert found["cint1"] == pytest.approx(1525e-15)
    rest = 2 * kit.CS_REST + kit.SENSE_PARASITIC + kit.OTA1_INPUT_CAP
    assert found["cx"] == pytest.approx(rest + 188e-15)
    assert found["ofs_step"] == pytest.approx(77e-15 / 32)


def test_network_reads_every_figure_it_needs():
    text = (characterise.ROOT / "benches/integ1_sc_caps.sp").read_text()
    for name in characterise.NETWORK:
        assert f"echo {name} = " in text
