"""benches/logic.py: its parsing on known text, and failure on garbled or missing results."""
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import logic  # noqa: E402


def test_closing_counts_known_answer():
    assert logic.closing_counts("x\n12 passed, 3 failed\n") == (12, 3)
    assert logic.closing_counts("3 passed, 12 failed\n") == (3, 12)


@pytest.mark.parametrize("text", ["", "12 passed\n", "1 passed, 0 failed\n2 passed, 0 failed\n",
                                  "passed, failed\n", "12 passed, x failed\n"])
def test_closing_counts_garbled(text):
    with pytest.raises(logic.LogicError):
        logic.closing_counts(text)


def test_figure_missing_or_doubled():
    assert logic.figure("unknown_outputs = 4\n", "unknown_outputs") == 4
    with pytest.raises(logic.LogicError):
        logic.figure("unknown_outputs = \n", "unknown_outputs")
    with pytest.raises(logic.LogicError):
        logic.figure("unknown_outputs = 1\nunknown_outputs = 0\n", "unknown_outputs")


def test_missing_bench_fails(tmp_path):
    with pytest.raises(logic.LogicError):
        logic.run_bench(str(tmp_path / "nothing.sv"), str(tmp_path))


def test_logic_runs_clean(tmp_path):
    out = logic.run_bench(os.path.join(ROOT, "tests", "logic", "tb_gailad_cal_reset.sv"), str(tmp_path))
    assert logic.figure(out, "unknown_outputs") == 0
    out = logic.run_bench(os.path.join(ROOT, "tests", "logic", "tb_gailad_cal_unit.sv"), str(tmp_path))
    assert logic.closing_counts(out)[1] == 0


# ---- the model bench: parameter and case files, its output, its checks ----------------------

CASES_LB = os.path.join(ROOT, "tests", "cases", "logic_bench")


def _text(name):
    with open(os.path.join(CASES_LB, name)) as f:
        return f.read()


def test_read_pairs_known_answer():
    pairs = logic.read_pairs(os.path.join(CASES_LB, "defaults.txt"))
    assert pairs == [("dac_lsb_v", 0.0007), ("dac_mid", 64.0), ("cmp_noise_vrms", 0.0003),
                     ("vos_1", 0.0001)]


@pytest.mark.parametrize("text", ["vos_1\n", "vos_1 0.1 0.2\n", "vos_1 abc\n", "vos_1 nan\n",
                                  "vos_1 1\nvos_1 2\n", "# only a comment\n", ""])
def test_read_pairs_garbled(tmp_path, text):
    p = tmp_path / "p.txt"
    p.write_text(text)
    with pytest.raises(logic.LogicError):
        logic.read_pairs(str(p))


def test_read_pairs_missing(tmp_path):
    with pytest.raises(logic.LogicError):
        logic.read_pairs(str(tmp_path / "none.txt"))


def test_merge_case():
    defaults = logic.read_pairs(os.path.join(CASES_LB, "defaults.txt"))
    params, expect_err = logic.merge_case(defaults, logic.read_pairs(os.path.join(CASES_LB, "case_ok.txt")))
    assert params["vos_1"] == -0.002 and params["dac_mid"] == 64.0 and expect_err == 0
    assert "expect_err" not in params
    with pytest.raises(logic.LogicError):       # a name the defaults lack
        logic.merge_case(defaults, [("vos_9", 0.0), ("expect_err", 0.0)])
    with pytest.raises(logic.LogicError):       # no expect_err
        logic.merge_case(defaults, [("vos_1", 0.0)])
    with pytest.raises(logic.LogicError):       # expect_err neither 0 nor 1
        logic.merge_case(defaults, [("expect_err", 2.0)])


def test_parse_observations_known_answer():
    obs = logic.parse_observations(_text("tb_ok.txt"))
    assert obs["done"] == 1 and obs["err"] == 0 and obs["cal_cycles"] == 423
    assert obs["c1"] == 74 and obs["code_x2"] == 147
    assert obs["vout_final_v"] == pytest.approx(2.078e-4)


@pytest.mark.parametrize("edit", [
    lambda t: t.replace("end\n", ""),                              # no end
    lambda t: t.replace("c1 = 74", "c1 = x"),                      # garbled value
    lambda t: t.replace("c1 = 74", "c1 74"),                       # unparsed line
    lambda t: t.replace("c1 = 74", "c3 = 74"),                     # unknown name
    lambda t: t.replace("err = 0\n", "err = 0\nerr = 1\n"),        # doubled
    lambda t: t.replace("vout_final_v = 2.078000000e-04\n", ""),   # done = 1 without a line
    lambda t: t.replace("done = 1\n", ""),                         # no done
    lambda t: t.replace("unknown_periods = 0\n", ""),              # no unknown_periods
    lambda t: t + "stray\n",                                       # a line after end
    lambda t: t.replace("vout_after_v = 2.081000000e-04", "vout_after_v = inf"),
])
def test_parse_observations_garbled(edit):
    with pytest.raises(logic.LogicError):
        logic.parse_observations(edit(_text("tb_ok.txt")))


def test_parse_observations_timeout_is_a_miss():
    obs = logic.parse_observations("done = 0\nerr = 0\nunknown_periods = 0\nend\n")
    s, misses = logic.check_case(obs, {"dac_lsb_v": 7e-4, "dac_mid": 64, "cmp_noise_vrms": 0}, 0)
    assert any("DONE" in m for m in misses)


def _params(noise=0.0):
    return {"dac_lsb_v": 0.0007, "dac_mid": 64.0, "cmp_noise_vrms": noise}


def _obs(final_v, code_x2=147, c1=74, cycles=423, err=0, before_v=7.2e-3):
    return {"done": 1, "err": err, "unknown_periods": 0, "cal_cycles": cycles, "c1": c1, "code_x2": code_x2,
            "vout_before_v": before_v, "vout_final_v": final_v, "vout_after_v": final_v}


def test_tolerance_known_answer():
    assert logic.tolerance_lsb(_params(0.0)) == pytest.approx(0.5)
    # the offset budget's 0.3 mV rms a strobe: 3 x 0.3 / sqrt(5) = 0.4025 mV, 0.575 LSB of 0.7 mV
    assert logic.tolerance_lsb(_params(0.0003)) == pytest.approx(0.5 + 0.40249 / 0.7, abs=1e-4)


def test_check_case_known_answer():
    s, misses = logic.check_case(logic.parse_observations(_text("tb_ok.txt")), _params(0.0003), 0)
    assert not misses
    assert s["code"] == 73.5 and s["c2"] == 72
    assert s["resid_lsb"] == pytest.approx(0.2969, abs=1e-4)
    # a positive OUT with the final code: the null lies above the code (a larger code pulls OUT down)
    assert s["null"] == pytest.approx(73.7969, abs=1e-4)
    assert s["null_before"] == pytest.approx(64 + 7.202 / 0.7, abs=1e-4)


@pytest.mark.parametrize("final_v, ok", [(0.34e-3, True), (-0.34e-3, True), (0.36e-3, False),
                                         (-0.36e-3, False), (0.42e-3, False)])
def test_check_case_half_lsb(final_v, ok):
    # no noise: half an LSB (0.35 mV) is the limit, on both sides; 0.6 LSB fails, so a doubled
    # limit would be caught
    s, misses = logic.check_case(_obs(final_v), _params(0.0), 0)
    assert (not misses) == ok


@pytest.mark.parametrize("final_v, ok", [(0.75e-3, True), (-0.75e-3, True), (0.76e-3, False)])
def test_check_case_noise_term(final_v, ok):
    s, misses = logic.check_case(_obs(final_v), _params(0.0003), 0)   # limit 1.075 LSB = 0.7525 mV
    assert (not misses) == ok


def test_check_case_cycles_and_err():
    assert not logic.check_case(_obs(0.0, cycles=480), _params(), 0)[1]
    assert logic.check_case(_obs(0.0, cycles=481), _params(), 0)[1]
    assert logic.check_case(_obs(0.0, err=1), _params(), 0)[1]          # ERR not expected
    assert logic.check_case(_obs(0.0, err=0), _params(), 1)[1]          # ERR expected, absent


def test_check_case_err_rails():
    # beyond the span: the code must sit at the end on the offset's side
    top = dict(before_v=+54e-3, err=1, final_v=9.7e-3)
    bottom = dict(before_v=-54e-3, err=1, final_v=-9.7e-3)
    assert not logic.check_case(_obs(code_x2=255, c1=127, **top), _params(), 1)[1]
    assert logic.check_case(_obs(code_x2=128, c1=127, **top), _params(), 1)[1]
    assert not logic.check_case(_obs(code_x2=1, c1=0, **bottom), _params(), 1)[1]
    assert logic.check_case(_obs(code_x2=255, c1=127, **bottom), _params(), 1)[1]
    # inside the span, ERR from one search's end: no code check
    assert not logic.check_case(_obs(code_x2=237, c1=127, before_v=40e-3, err=1, final_v=2e-3),
                                _params(), 1)[1]


def test_check_case_unknown_periods():
    obs = _obs(0.0)
    obs["unknown_periods"] = 1
    assert logic.check_case(obs, _params(), 0)[1]


def test_check_case_irregular_dither():
    obs = _obs(0.0)
    del obs["code_x2"]
    obs["dither_irregular"] = 5
    assert logic.check_case(obs, _params(), 0)[1]


def test_model_cases_missing_inputs(tmp_path):
    with pytest.raises(logic.LogicError):        # an empty case folder
        logic.model_cases(str(tmp_path), cases_dir=str(tmp_path))
    with pytest.raises(logic.LogicError):        # no default parameter file
        logic.model_cases(str(tmp_path), defaults_path=str(tmp_path / "none.txt"))
