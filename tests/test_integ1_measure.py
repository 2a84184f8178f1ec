"""benches/integ1_measure.py on synthetic staircases with known answers, and on bad input.

V1 moves only during phi1 (garbage there) and holds elsewhere, as INTEG1's output does, so a
reading at the wrong instant gives a wrong answer rather than a lucky one.
"""
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import integ1_measure as im  # noqa: E402
from measure import MeasureError  # noqa: E402

T, TSTEP, VIN = 100e-9, 1010e-9, 0.2


def write_run(folder, a1, vin=VIN, offset=3e-3, sign=1.0, garble=False):
    """A run folder: the deck's parameters and a wrdata file of a damped integrator's staircase."""
    deck = open(os.path.join(ROOT, "benches", "integ1.sp")).read() + "\n.param vdd=1.2 vddh=3.3\n"
    (folder / "run.sp").write_text(deck)
    rows, v1, t = [], offset, 0.0
    transferred = set()
    while t < 2200e-9:
        n, ph = int(t // T), (t % T)
        di = vin if t >= TSTEP else 0.0
        # the input sampled in phi2 of period n-1 is transferred in phi1 (2.5-48 ns) of period n
        held = vin if (n - 1) * T + 52e-9 > TSTEP else 0.0
        if 2.5e-9 <= ph < 48e-9:
            if n not in transferred:
                v1 = v1 + sign * a1 * (held - v1 + offset)
                transferred.add(n)
            out = v1 + 0.05 * ((t * 1e10) % 1.0)  # garbage while the OTA settles
        else:
            out = v1
        rows.append("%.12e %.9e %.9e %.6f" % (t, out, di, 0.6))
        t += 0.5e-9
    text = "time d1 di cm1\n" + "\n".join(rows) + "\n"
    if garble:
        text = text.replace(rows[500], rows[500].replace(" ", " x", 1))
    (folder / "integ1.data").write_text(text)
    return folder


def test_known_answer(tmp_path):
    got = im.measure(str(write_run(tmp_path, 5 / 16)))
    assert abs(got["a1_err_pct"]) < 0.01
    assert abs(got["a1_meas"] - 5 / 16) < 1e-5
    assert abs(got["vin_v"] - VIN) < 1e-9


def test_half_and_double_coefficient(tmp_path):
    half = tmp_path / "half"
    half.mkdir()
    assert abs(im.measure(str(write_run(half, 5 / 32)))["a1_err_pct"] + 50) < 0.05
    double = tmp_path / "double"
    double.mkdir()
    assert abs(im.measure(str(write_run(double, 10 / 16)))["a1_err_pct"] - 100) < 0.05


def test_small_error_both_ways(tmp_path):
    up, down = tmp_path / "up", tmp_path / "down"
    up.mkdir()
    down.mkdir()
    assert abs(im.measure(str(write_run(up, 5 / 16 * 1.008)))["a1_err_pct"] - 0.8) < 0.01
    assert abs(im.measure(str(write_run(down, 5 / 16 * 0.992)))["a1_err_pct"] + 0.8) < 0.01


def test_swapped_sign_fails(tmp_path):
    with pytest.raises(MeasureError):
        im.measure(str(write_run(tmp_path, 5 / 16, sign=-1.0)))


def test_garbled_and_missing_fail(tmp_path):
    bad = tmp_path / "bad"
    bad.mkdir()
    write_run(bad, 5 / 16, garble=True)
    run = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "integ1_measure.py"), str(bad)],
                         capture_output=True, text=True)
    assert run.returncode == 1 and "a1_err_pct" not in run.stdout
    empty = tmp_path / "empty"
    empty.mkdir()
    run = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "integ1_measure.py"), str(empty)],
                         capture_output=True, text=True)
    assert run.returncode == 1 and run.stdout == ""


def test_no_staircase_fails():
    with pytest.raises(MeasureError):
        im.staircase_a1([0.0, 0.0, 0.0, 0.0, 0.0], 0.2)
    with pytest.raises(MeasureError):
        im.staircase_a1([0.0, 0.05, 0.12, 0.2, 0.3], 0.2)  # growing steps
