"""benches/trim.py on written logs with known answers, and on missing or garbled input.

Case tests/cases/trim: I_u = 4 nA, C_unit = 100 fF, so R_t = 0.84375 / (2 f_s 5 C_unit) = 84.375 kohm,
OUT(0) = +43.2 mV, OUT(127) = -42.525 mV: LSB 0.675 mV, span 42.525 mV (the code-127 side).
"""
import os
import re
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASE = os.path.join(ROOT, "tests", "cases", "trim")
sys.path.insert(0, os.path.join(ROOT, "benches"))
import trim  # noqa: E402

RT = 0.84375 / (2 * 10e6 * 500e-15)


def case(tmp_path, **changes):
    """Copy the known-answer case, replacing 'name = value' lines (value None drops the line)."""
    d = tmp_path / "run"
    shutil.copytree(CASE, d)
    text = (d / "run.log").read_text()
    for name, val in changes.items():
        pat = re.compile(r"^%s = .*$" % name, re.M)
        assert pat.search(text), name
        text = pat.sub("" if val is None else "%s = %s" % (name, val), text)
    (d / "run.log").write_text(text)
    return str(d)


def run(d):
    return subprocess.run([sys.executable, os.path.join(ROOT, "benches", "trim.py"), d],
                          capture_output=True, text=True)


def figures(d):
    r = run(d)
    assert r.returncode == 0, r.stderr
    return {k: float(v) for k, v in re.findall(r"^(\w+) = (\S+)$", r.stdout, re.M)}


def test_known_answer(tmp_path):
    f = figures(case(tmp_path))
    assert RT == pytest.approx(84375.0)
    assert f["r_t_kohm"] == pytest.approx(84.375, rel=1e-5)
    assert f["lsb_mv"] == pytest.approx(RT * 8e-9 * 1e3, rel=1e-5)          # 0.675 mV
    assert f["span_mv"] == pytest.approx(RT * 504e-9 * 1e3, rel=1e-5)       # 42.525 mV
    assert f["supply_shift_mv"] == pytest.approx(0.0, abs=1e-9)


def test_factor_two_in_capacitance_is_seen(tmp_path):
    f = figures(case(tmp_path, c_unit_ff=200))
    assert f["lsb_mv"] == pytest.approx(0.5 * RT * 8e-9 * 1e3, rel=1e-5)


def test_lsb_and_span_take_the_worse_supply_in_both_orders(tmp_path):
    # hi supply 2 % larger steps: its LSB is the largest, lo's span the smallest
    f = figures(case(tmp_path / "a", i_c0_hi_na=-522.24, i_c127_hi_na=514.08, i_c127_early_na=514.08,
                     i_c0_step_na=-512))
    assert f["lsb_mv"] == pytest.approx(RT * 8.16e-9 * 1e3, rel=1e-5)
    assert f["span_mv"] == pytest.approx(RT * 504e-9 * 1e3, rel=1e-5)
    # and the other way round
    f = figures(case(tmp_path / "b", i_c0_lo_na=-522.24, i_c127_lo_na=514.08))
    assert f["lsb_mv"] == pytest.approx(RT * 8.16e-9 * 1e3, rel=1e-5)
    assert f["span_mv"] == pytest.approx(RT * 504e-9 * 1e3, rel=1e-5)


def test_supply_shift_is_the_worst_code_in_both_orders(tmp_path):
    # code 127 moves 2 nA with the step, code 0 moves 1 nA
    f = figures(case(tmp_path / "a", i_c127_hi_na=506, i_c127_early_na=506, i_c0_step_na=-511))
    assert f["supply_shift_mv"] == pytest.approx(RT * 2e-9 * 1e3, rel=1e-5)
    assert f["shift_c127_mv"] == pytest.approx(-RT * 2e-9 * 1e3, rel=1e-5)
    # code 0 moves 3 nA, code 127 moves 1 nA
    f = figures(case(tmp_path / "b", i_c127_hi_na=505, i_c127_early_na=505, i_c0_step_na=-509))
    assert f["supply_shift_mv"] == pytest.approx(RT * 3e-9 * 1e3, rel=1e-5)


@pytest.mark.parametrize("changes,says", [
    ({"c_unit_ff": None}, "lacks c_unit_ff"),
    ({"i_c64_hi_na": None}, "lacks i_c64_hi_na"),
    ({"i_c0_lo_na": "-5x12"}, "not a number"),
    ({"i_c0_lo_na": "nan"}, "not finite"),
    # the sign swapped: code 0 giving the most negative OUT
    ({"i_c0_lo_na": 512, "i_c127_lo_na": -504}, "not in order"),
    # still moving after the supply step: 1 us earlier 0.2 LSB away
    ({"i_c127_early_na": 505.6}, "still moving"),
    ({"c_unit_ff": 0.0001}, "not plausible"),
])
def test_bad_logs_fail(tmp_path, changes, says):
    r = run(case(tmp_path, **changes))
    assert r.returncode == 1
    assert says in r.stderr
    assert "lsb_mv" not in r.stdout


def test_unit_probe_must_be_cref_square(tmp_path):
    d = case(tmp_path)
    p = os.path.join(d, "run.sp")
    text = open(p).read()
    open(p, "w").write(text.replace("w=7.5u l=7.5u", "w=5.2u l=5.2u"))
    r = run(d)
    assert r.returncode == 1 and "not C_ref's square" in r.stderr


def test_missing_files_fail(tmp_path):
    d = case(tmp_path)
    os.remove(os.path.join(d, "cells.spice"))
    r = run(d)
    assert r.returncode == 1 and "no cap_cmim line" in r.stderr
    r = run(str(tmp_path / "nothing"))
    assert r.returncode == 1 and "not found" in r.stderr


def test_cref_is_the_integrators_unit_square():
    """C_ref in gailad_dac must be the integrators' unit square (cells/gen_arrays.py's UNIT), so that
    C_ref / C_u is a ratio of equal units."""
    sys.path.insert(0, os.path.join(ROOT, "cells"))
    import gen_arrays  # noqa: E402
    unit = re.search(r"w=([0-9.]+)u l=([0-9.]+)u", gen_arrays.UNIT)
    cref = trim.cap_square(open(os.path.join(ROOT, "cells", "gailad_dac.sp")).read(), r"^xcr\s")
    assert (float(unit.group(1)), float(unit.group(2))) == cref
