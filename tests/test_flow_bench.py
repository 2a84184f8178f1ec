"""benches/flow.py: its reading of the flow's reports, on a trimmed copy of one run's reports
(tests/cases/flow/run_ok), and failure on missing, garbled or disagreeing reports."""
import os
import shutil
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import flow  # noqa: E402

RUN = os.path.join(ROOT, "tests", "cases", "flow", "run_ok")
REP = os.path.join("reports", flow.SUB)
LOGS = os.path.join("logs", flow.SUB)


def _read(rel):
    with open(os.path.join(RUN, rel)) as f:
        return f.read()


def _copy(tmp_path):
    dst = tmp_path / "run"
    shutil.copytree(RUN, dst)
    return dst


def test_figures_known_answer():
    figs = dict(flow.figures(RUN))
    assert figs["setup_slack_ns"] == pytest.approx(29.842257)
    assert figs["hold_slack_ns"] == pytest.approx(0.100093)
    assert figs["setup_slack_slow_ns"] == pytest.approx(29.891930)
    assert figs["hold_slack_slow_ns"] == pytest.approx(0.311552)
    assert figs["route_violations"] == 0
    # 31.7 uW at 1.2 V: 26.4 uA (a factor of 2 or the slow corner's 1.08 V would show)
    assert figs["logic_power_uw"] == pytest.approx(31.7)
    assert figs["logic_current_ua"] == pytest.approx(31.7 / 1.2, rel=1e-3)
    assert figs["stdcell_area_um2"] == pytest.approx(5294.42)


def test_parse_finish_known_answer():
    setup, hold = flow.parse_finish(_read(os.path.join(REP, "6_finish.rpt")))
    assert setup == 29.84
    assert hold == 0.10          # the lower of the two paths' 0.19 and 0.10


def test_parse_finish_hold_both_orders():
    text = _read(os.path.join(REP, "6_finish.rpt"))
    swapped = text.replace("0.19   slack (MET)", "@@").replace("0.10   slack (MET)", "0.19   slack (MET)") \
                  .replace("@@", "0.10   slack (MET)")
    assert flow.parse_finish(swapped)[1] == 0.10
    violated = text.replace("0.10   slack (MET)", "-0.07   slack (VIOLATED)")
    assert flow.parse_finish(violated)[1] == -0.07


@pytest.mark.parametrize("edit", [
    lambda t: t.replace("worst slack max 29.84", "worst slack max"),
    lambda t: t.replace("worst slack max 29.84", "worst slack max 29.84\nworst slack max 1.00"),
    lambda t: t.replace("finish report_checks -path_delay min", "finish report_checks"),
    lambda t: t.replace("slack (MET)", "slack"),
    lambda t: "",
])
def test_parse_finish_garbled(edit):
    with pytest.raises(flow.FlowError):
        flow.parse_finish(edit(_read(os.path.join(REP, "6_finish.rpt"))))


def test_worst_both_orders():
    a = {("slow", "setup"): 1.5, ("fast", "setup"): 2.5, ("slow", "hold"): 0.3, ("fast", "hold"): 0.1}
    b = {("slow", "setup"): 2.5, ("fast", "setup"): 1.5, ("slow", "hold"): 0.1, ("fast", "hold"): 0.3}
    for s in (a, b):
        assert flow.worst(s, "setup", 1.50) == 1.5
        assert flow.worst(s, "hold", 0.10) == 0.1
    with pytest.raises(flow.FlowError):          # disagrees with the stock report
        flow.worst(a, "setup", 2.5)


def test_parse_corners_known_answer():
    slacks, power = flow.parse_corners(_read(os.path.join(REP, "6_corners.rpt")))
    assert slacks[("fast", "hold")] == pytest.approx(0.100093)
    assert slacks[("slow", "setup")] == pytest.approx(29.891930)
    assert power == pytest.approx(3.17e-05)


@pytest.mark.parametrize("edit", [
    lambda t: t.replace("corner fast hold_slack_ns", "corner fast hold"),        # a corner lacking
    lambda t: t.replace("corner slow hold_slack_ns 0.311552", "corner slow hold_slack_ns x"),
    lambda t: t + "corner fast hold_slack_ns 0.2 x/D\n",                         # doubled
    lambda t: t.replace("corner slow", "corner typ", 1),                         # unknown corner
    lambda t: t.replace("power at typ", "power"),                                # no power section
    lambda t: t.replace("Total ", "All "),                                       # no total line
    lambda t: t.replace("3.17e-05 100.0%", "6.34e-05 100.0%"),                   # total against parts
    lambda t: "",
])
def test_parse_corners_garbled(edit):
    with pytest.raises(flow.FlowError):
        flow.parse_corners(edit(_read(os.path.join(REP, "6_corners.rpt"))))


def test_parse_route():
    assert flow.parse_route('{"detailedroute__route__drc_errors": 0}', "") == 0
    drc = ("violation type: Short\n\tsrcs: net1 net2\n\tbbox = ( 1, 2 ) - ( 3, 4 ) on Layer Metal2\n"
           "violation type: Metal2.Spacing\n\tsrcs: net3\n\tbbox = ( 1, 2 ) - ( 3, 4 ) on Layer Metal2\n")
    assert flow.parse_route('{"detailedroute__route__drc_errors": 2}', drc) == 2
    for metrics, listed in [('{"detailedroute__route__drc_errors": 0}', drc),   # count against list
                            ('{"detailedroute__route__drc_errors": 2}', ""),
                            ('{"detailedroute__route__wirelength": 9715}', ""),  # no count
                            ('{"detailedroute__route__drc_errors": "0"}', ""),
                            ("not json", "")]:
        with pytest.raises(flow.FlowError):
            flow.parse_route(metrics, listed)


@pytest.mark.parametrize("rel", [os.path.join(REP, "6_finish.rpt"), os.path.join(REP, "6_corners.rpt"),
                                 os.path.join(REP, "5_route_drc.rpt"), os.path.join(LOGS, "5_2_route.json"),
                                 os.path.join(LOGS, "6_report.json")])
def test_missing_report_fails(tmp_path, rel):
    run = _copy(tmp_path)
    os.remove(run / rel)
    with pytest.raises(flow.FlowError):
        flow.figures(str(run))


def test_corners_disagreeing_with_stock_fail(tmp_path):
    run = _copy(tmp_path)
    p = run / REP / "6_corners.rpt"
    p.write_text(p.read_text().replace("corner fast setup_slack_ns 29.842257",
                                       "corner fast setup_slack_ns 28.842257"))
    with pytest.raises(flow.FlowError):
        flow.figures(str(run))


def test_main_on_missing_folder(tmp_path, capsys):
    assert flow.main(["--reports", str(tmp_path / "none")]) == 1
    assert "setup_slack_ns" not in capsys.readouterr().out


def test_flow_that_cannot_run_fails(tmp_path, monkeypatch, capsys):
    # no OpenROAD-flow-scripts: flow/run.sh stops at once, and the bench prints no figure
    monkeypatch.setenv("FLOW_HOME", "")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert flow.main([]) == 1
    assert "slack_ns" not in capsys.readouterr().out
