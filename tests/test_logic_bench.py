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
