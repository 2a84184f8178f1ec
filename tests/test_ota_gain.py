"""Known-answer tests of the OTA gain bench's readings (benches/ota_gain.py)."""
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import ota_gain  # noqa: E402

BIAS_LOG = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
ib_ota_a = 9.994300e-06
vocm_v = 5.999990e-01
vcmi_v = 2.999990e-01
vdd_v = 1.200000e+00
"""

GAIN_LOG = """operating point: outp 0.599768 outn 0.599768
dc_gain_db = 63.4028
out_cm_err_mv = -0.231834
in_cm_mv = 299.768
out_diff_mv = -3.18859e-10
"""


def test_bias_levels_known_answer():
    ib, vocm, vcmi = ota_gain.bias_levels(BIAS_LOG)
    assert ib == pytest.approx(9.9943e-6, rel=1e-6)
    assert vocm == pytest.approx(0.599999, abs=1e-9)
    assert vcmi == pytest.approx(0.299999, abs=1e-9)


@pytest.mark.parametrize("ib", ["1.2e-06", "-9.9943e-06", "4.1e-05"])
def test_bias_off_or_wrong_state_or_swapped_sign_fails(ib):
    # a bias that is off, an ammeter read the wrong way round, a bias in a wrong state
    with pytest.raises(ota_gain.OtaGainError):
        ota_gain.bias_levels(BIAS_LOG.replace("9.994300e-06", ib))


def test_bias_levels_off_their_divider_fail():
    with pytest.raises(ota_gain.OtaGainError, match="VOCM"):
        ota_gain.bias_levels(BIAS_LOG.replace("vocm_v = 5.999990e-01", "vocm_v = 3.000000e-01"))
    with pytest.raises(ota_gain.OtaGainError, match="VCMI"):
        ota_gain.bias_levels(BIAS_LOG.replace("vcmi_v = 2.999990e-01", "vcmi_v = 6.000000e-01"))


def test_missing_garbled_or_repeated_bias_values_fail():
    with pytest.raises(ota_gain.OtaGainError):
        ota_gain.bias_levels(BIAS_LOG.replace("vdd_v = 1.200000e+00\n", ""))
    with pytest.raises(ota_gain.OtaGainError):
        ota_gain.bias_levels(BIAS_LOG.replace("9.994300e-06", "nan"))
    with pytest.raises(ota_gain.OtaGainError):
        ota_gain.bias_levels(BIAS_LOG + "ib_ota_a = 1e-05\n")
    with pytest.raises(ota_gain.OtaGainError):
        ota_gain.bias_levels("")


def test_gain_figures_known_answer():
    f = ota_gain.gain_figures(GAIN_LOG)
    assert f["dc_gain_db"] == pytest.approx(63.4028)
    assert f["out_cm_err_mv"] == pytest.approx(-0.231834)
    assert f["in_cm_mv"] == pytest.approx(299.768)


def test_gain_deck_fail_or_missing_gain_fails():
    with pytest.raises(ota_gain.OtaGainError, match="FAIL"):
        ota_gain.gain_figures(GAIN_LOG + "FAIL: the gain at 10 Hz is not positive: -1900\n")
    with pytest.raises(ota_gain.OtaGainError):
        ota_gain.gain_figures(GAIN_LOG.replace("dc_gain_db = 63.4028\n", "dc_gain_db = \n"))
    with pytest.raises(ota_gain.OtaGainError):
        ota_gain.gain_figures("")


def test_deck_body_refuses_missing_file_and_includes(tmp_path):
    with pytest.raises(ota_gain.OtaGainError, match="missing"):
        ota_gain.deck_body(str(tmp_path / "none.sp"))
    deck = tmp_path / "d.sp"
    deck.write_text("title\n.include x.sp\nR1 a 0 1\n.end\n")
    with pytest.raises(ota_gain.OtaGainError, match="includes"):
        ota_gain.deck_body(str(deck))
    deck.write_text("title\nR1 a 0 1\n.end\n")
    assert ota_gain.deck_body(str(deck)) == "R1 a 0 1"


def test_the_gain_deck_reads_the_bias_parameters():
    body = ota_gain.deck_body(ota_gain.GAIN_DECK)
    for name in ("{ib_ota}", "{vocm_bias}", "{vcmi_bias}"):
        assert name in body
    assert "gailad_ota" in body
