# ============================================================================
# test_logic.py: report parsing of the decimator runner
# ============================================================================
import pytest

from enacel import logic


# ----------------------------------------------------------------------------
# figures
# ----------------------------------------------------------------------------
def test_read_figures_known_answer():
    text = "word 3: 12, sinc3 of the bits gives 12\nfailures = 0\ncompared = 232\n"
    assert logic.read_figures(text, ("failures", "compared")) == {"failures": 0.0,
                                                                 "compared": 232.0}


def test_read_figures_ignores_other_names():
    text = "worst_density_error = 3.150e-06\nfailures = 2\ncompared = 101\n"
    assert logic.read_figures(text, ("failures",)) == {"failures": 2.0}


@pytest.mark.parametrize("text", [
    "",
    "compared = 232\n",
    "failures =\ncompared = 232\n",
    "failures = 0x3\ncompared = 232\n",
    "failures = nan\ncompared = 232\n",
    "failures = inf\ncompared = 232\n",
    "failures = 0\nfailures = 0\ncompared = 232\n",
    "failures = 1 2\ncompared = 232\n",
])
def test_read_figures_refuses_garbled(text):
    with pytest.raises(logic.LogicError):
        logic.read_figures(text, ("failures", "compared"))


# ----------------------------------------------------------------------------
# route reports
# ----------------------------------------------------------------------------
DRC = """violation type: Short
    srcs: net12 net40
    bbox = ( 61.2, 40.3 ) - ( 61.4, 40.5) on Layer Metal2
violation type: Metal1.a
    srcs: _0412_
    bbox = ( 70.1, 22.0 ) - ( 70.3, 22.2) on Layer Metal1
"""


def test_count_route_drc():
    assert logic.count_route_drc(DRC) == 2
    assert logic.count_route_drc("") == 0


ANTENNA = """[INFO ANT-0002] Found 3 net violations.
[INFO ANT-0001] Found 5 pin violations.
antenna_complete
"""


def test_count_antenna():
    assert logic.count_antenna(ANTENNA) == 3
    assert logic.count_antenna(ANTENNA.replace("Found 3", "Found 0")) == 0


@pytest.mark.parametrize("text", [
    "",
    ANTENNA.replace("antenna_complete\n", ""),
    ANTENNA.replace("[INFO ANT-0002] Found 3 net violations.\n", ""),
    ANTENNA + ANTENNA,
])
def test_count_antenna_refuses_unread_log(text):
    with pytest.raises(logic.LogicError):
        logic.count_antenna(text)


def test_missing_report_fails(tmp_path):
    with pytest.raises(logic.LogicError):
        logic.read_text(tmp_path / "5_route_drc.rpt")


# ----------------------------------------------------------------------------
# STA logs
# ----------------------------------------------------------------------------
STA = """Found 2 unannotated drivers.
 clkload0/Y
 clkload12/Y
Found 0 partially unannotated drivers.
setup_slack = 389.1234
hold_slack = 0.2170
sta_complete
"""


def test_read_sta_known_answer():
    assert logic.read_sta(STA) == {"setup_slack": 389.1234, "hold_slack": 0.217}


def test_read_sta_refuses_cut_log():
    with pytest.raises(logic.LogicError):
        logic.read_sta(STA.replace("sta_complete\n", ""))


@pytest.mark.parametrize("text", [
    STA.replace(" clkload12/Y", " _0412_/Y"),
    STA.replace("Found 2 unannotated", "Found 3 unannotated"),
    STA.replace("Found 2 unannotated drivers.", "unannotated"),
])
def test_read_sta_refuses_missing_parasitics(text):
    with pytest.raises(logic.LogicError):
        logic.read_sta(text)


def test_read_sta_refuses_missing_slack():
    with pytest.raises(logic.LogicError):
        logic.read_sta(STA.replace("hold_slack = 0.2170\n", ""))


# ----------------------------------------------------------------------------
# runner
# ----------------------------------------------------------------------------
def test_failed_command_raises(tmp_path):
    with pytest.raises(logic.LogicError):
        logic.run(["false"], tmp_path, "false.log")


# ----------------------------------------------------------------------------
# first word after reset
# ----------------------------------------------------------------------------
@pytest.fixture
def early_valid(tmp_path, monkeypatch):
    """A copy of the decimator that flags every word from reset on."""
    source = logic.DECIMATOR.read_text()
    right = "valid <= tick && settled;"
    assert source.count(right) == 1
    copy = tmp_path / "sinc3_decimator.sv"
    copy.write_text(source.replace(right, "valid <= tick;"))
    monkeypatch.setattr(logic, "DECIMATOR", copy)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))


def test_reset_test_refuses_early_words(early_valid):
    # three resets, each followed by an early word, and three short words of all ones
    with pytest.raises(logic.LogicError, match="6 words early"):
        logic.reset_test()


def test_bench_counts_an_early_word(early_valid):
    assert logic.model_bench()["failures"] == 1
