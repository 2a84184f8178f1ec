"""layout/integ1_check.py: the INTEG1 layout check's arithmetic on known answers, the worst of P and N
in both orders, and figures it can't use."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "layout"))
import integ1_check as check  # noqa: E402

GOOD = {"SUMP": 30.0, "SUMN": 30.2, "OUTP": 25.0, "OUTN": 25.0}
RAILS = {"VDD": 2.4, "VSS": 2.4}


def test_wiring_known_answer():
    # a Metal5 strip 10 x 1 um: 10 um2 x 7.136 aF + 22 um x 27.527 aF = 676.9 aF
    assert check.wiring_ff([("Metal5", 10.0, 22.0)]) == pytest.approx(0.6769, abs=1e-4)
    # area and perimeter are not interchangeable, and the layers add
    assert check.wiring_ff([("Metal5", 22.0, 10.0)]) != pytest.approx(0.6769, rel=0.1)
    both = check.wiring_ff([("Metal5", 10.0, 22.0), ("Metal3", 2.0, 4.0)])
    assert both == pytest.approx(0.6769 + (2.0 * 11.994 + 4.0 * 31.352) * 1e-3, abs=1e-4)


def test_wiring_refuses_what_it_cannot_read():
    for bad in ([("Metal9", 1.0, 1.0)], [("Metal2", "x", 1.0)], [("Metal2", 1.0)], [("Metal2", -1.0, 4.0)],
                [("Metal2", float("nan"), 4.0)]):
        with pytest.raises(check.CheckError):
            check.wiring_ff(bad)


def test_centroid_known_answer():
    assert check.centroid([(1.0, 0.0), (-1.0, 0.0), (0.0, 3.0)]) == pytest.approx((0.0, 1.0))
    assert check.centroid([(2.0, 2.0)], centre=(1.0, 3.0)) == pytest.approx((1.0, -1.0))
    with pytest.raises(check.CheckError):
        check.centroid([])


def test_budgets_met():
    assert check.failures(30000.0, GOOD, RAILS) == []


def test_area_and_summing_node():
    assert len(check.failures(35001.0, GOOD, RAILS)) == 1
    over = dict(GOOD, SUMP=61.0, SUMN=61.0)
    missed = check.failures(30000.0, over, RAILS)
    assert len(missed) == 2 and all("over 60" in m for m in missed)


@pytest.mark.parametrize("p, n", [(30.0, 30.7), (30.7, 30.0)])
def test_p_and_n_apart_either_way(p, n):
    missed = check.failures(30000.0, dict(GOOD, SUMP=p, SUMN=n), RAILS)
    assert len(missed) == 1 and "apart" in missed[0]
    missed = check.failures(30000.0, dict(GOOD, OUTP=p, OUTN=n), RAILS)
    assert len(missed) == 1 and "OUTP" in missed[0]


def test_within_two_percent_passes():
    assert check.failures(30000.0, dict(GOOD, SUMP=30.0, SUMN=30.55), RAILS) == []


def test_narrow_rail():
    missed = check.failures(30000.0, GOOD, {"VDD": 1.0, "VSS": 2.4})
    assert len(missed) == 1 and "VDD" in missed[0]


def test_missing_figures_fail():
    with pytest.raises(check.CheckError):
        check.failures(30000.0, {"SUMP": 1.0, "SUMN": 1.0}, RAILS)
    with pytest.raises(check.CheckError):
        check.failures(30000.0, GOOD, {})
    with pytest.raises(check.CheckError):
        check.failures(None, GOOD, RAILS)
