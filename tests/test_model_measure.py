"""benches/model_measure.py (gain, SFDR, records) and the parameter generator of benches/model.py,
on known answers, on unequal spurs in both orders, and on missing or garbled input.

Cases in tests/cases/model: record_ok.txt (a 500 kHz input of 0.2 V and an output of 0.1 V, 20
samples: gain -6.0206 dB), record_garbled.txt (a line with two fields), record_gap.txt (a sample
number skipped).
"""
import math
import os
import re
import shutil
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "model")
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "design"))
import model  # noqa: E402
import model_measure as mm  # noqa: E402

FS = 10e6


def sine(n, f, a, ph=0.0):
    k = np.arange(n)
    return a * np.sin(2 * math.pi * f * k / FS + ph)


# ---------------------------------------------------------------- gain

def test_gain_known_answer():
    rec = mm.read_record(os.path.join(CASES, "record_ok.txt"))
    assert mm.model_gain_db(rec, 500e3, FS) == pytest.approx(20 * math.log10(0.5), abs=1e-9)


def test_gain_factor_two_and_sign():
    x = sine(200, 500e3, 0.2)
    rec = {"vin": x, "vout": 0.25 * x}
    assert mm.model_gain_db(rec, 500e3, FS) == pytest.approx(20 * math.log10(0.25), abs=1e-9)
    rec = {"vin": x, "vout": -0.5 * x}       # a sign swap keeps the magnitude
    assert mm.model_gain_db(rec, 500e3, FS) == pytest.approx(20 * math.log10(0.5), abs=1e-9)


def test_gain_refuses_partial_periods_and_silence():
    x = sine(205, 500e3, 0.2)        # 10.25 periods
    with pytest.raises(mm.ModelMeasureError):
        mm.model_gain_db({"vin": x, "vout": x}, 500e3, FS)
    x = sine(200, 500e3, 0.2)
    with pytest.raises(mm.ModelMeasureError):
        mm.model_gain_db({"vin": x, "vout": 0 * x}, 500e3, FS)


@pytest.mark.parametrize("name", ["record_garbled.txt", "record_gap.txt", "none.txt"])
def test_record_refused(name):
    with pytest.raises(mm.ModelMeasureError):
        mm.read_record(os.path.join(CASES, name))


# ---------------------------------------------------------------- SFDR

def test_sfdr_known_answer():
    n, f = 2000, 100e3
    y = sine(n, f, 0.3) + sine(n, 3 * f, 0.3e-3) + 0.05
    s, spur = mm.sfdr_db(y, f, FS)
    assert s == pytest.approx(60.0, abs=1e-6)
    assert spur * FS / n == pytest.approx(3 * f)
    # twice the spur: 6.02 dB less
    y2 = sine(n, f, 0.3) + sine(n, 3 * f, 0.6e-3)
    assert mm.sfdr_db(y2, f, FS)[0] == pytest.approx(60.0 - 20 * math.log10(2), abs=1e-6)


@pytest.mark.parametrize("a2,a3,want_h", [(1e-3, 0.5e-3, 2), (0.5e-3, 1e-3, 3)])
def test_sfdr_picks_the_larger_spur_in_both_orders(a2, a3, want_h):
    n, f = 2000, 100e3
    y = sine(n, f, 0.3) + sine(n, 2 * f, a2) + sine(n, 3 * f, a3)
    s, spur = mm.sfdr_db(y, f, FS)
    assert spur * FS / n == pytest.approx(want_h * f)
    assert s == pytest.approx(20 * math.log10(0.3 / max(a2, a3)), abs=1e-6)


def test_sfdr_refuses_noncoherent_and_missing_tone():
    with pytest.raises(mm.ModelMeasureError):
        mm.sfdr_db(sine(2050, 100e3, 0.3), 100e3, FS)     # 20.5 periods
    with pytest.raises(mm.ModelMeasureError):
        mm.sfdr_db(sine(2000, 200e3, 0.3), 100e3, FS)     # the tone is elsewhere
    with pytest.raises(mm.ModelMeasureError):
        mm.sfdr_db(np.array([0.1, np.nan] * 1000), 100e3, FS)


# ---------------------------------------------------------------- parameter files and generator

def test_params_file_refused(tmp_path):
    p = tmp_path / "p.txt"
    p.write_text("a0_1 1000\na0_1 1000\n")
    with pytest.raises(mm.ModelMeasureError):
        mm.read_params_file(str(p))
    p.write_text("a0_1 1e3x\n")
    with pytest.raises(mm.ModelMeasureError):
        mm.read_params_file(str(p))
    with pytest.raises(mm.ModelMeasureError):
        mm.read_params_file(str(tmp_path / "none.txt"))


def test_integrator_counts_from_cells():
    design, counts, wires, size = model.netlist_figures()
    assert counts == design
    assert counts["c1"] == 16 and counts["l2"] == 32 and counts["3v3"] == 5
    assert size == (7.5, 7.5)
    assert wires[2] == 15.0 and wires[3] == 10.0


def test_integrator_with_a_missing_unit_is_refused(tmp_path):
    cells = tmp_path / "cells"
    shutil.copytree(os.path.join(ROOT, "cells"), cells)
    text = (cells / "gailad_integ2.sp").read_text()
    text2 = re.sub(r"^XC\w*P05 .*\n", "", text, count=1, flags=re.M)
    assert text2 != text
    (cells / "gailad_integ2.sp").write_text(text2)
    with pytest.raises(model.ModelBenchError):
        model.netlist_figures(root=str(tmp_path))


def test_make_params_known_answer():
    design, counts, wires, size = model.netlist_figures()
    ota = {"dc_gain_db": 60.0, "gain_swing_db": 40.0, "settle_ns": 8.1}
    dac = {"lsb_na": 7.0, "dither_step_na": 3.5, "i_code64_na": 0.7}
    p = model.make_params(ota, 1e-3, dac, 100e-15, design, counts, wires)
    # R_t = (1 - 5/32) / (2 f_s 5 C_unit) = 84.375 kohm: 7 nA -> 0.590625 mV
    assert p["dac_lsb_v"] == pytest.approx(7e-9 * 0.84375 / (2 * 10e6 * 5 * 100e-15), rel=1e-12)
    assert p["dac_lsb_v"] == pytest.approx(0.590625e-3, rel=1e-9)
    assert p["dac_mid"] == pytest.approx(63.9)
    assert p["dac_dither_lsb"] == pytest.approx(0.5)
    assert p["a0_1"] == pytest.approx(1000.0) and p["asw_3"] == pytest.approx(100.0)
    assert p["vos_2"] == 1e-3
    # tau_1 = 1 ns: INTEG1's eps = exp(-45.5)
    assert p["eps_1"] == pytest.approx(math.exp(-45.5), rel=1e-9)
    # INTEG3 (C_f = 16 + 5 with its delay-free branch, C_in = 5 + 0.1, C_L = 5 + 10.35 units of
    # 100 fF) against INTEG1 (C_f 16, C_in 15 + 0.15, C_L 5 + 0.2): C_Leff / beta
    r1 = (5.2 + 16 * 15.15 / 31.15) / (16 / 31.15)
    r3 = (15.35 + 21 * 5.1 / 26.1) / (21 / 26.1)
    assert p["eps_3"] == pytest.approx(math.exp(-45.5 * r1 / r3), rel=1e-9)
    assert set(p) == set(model.PARAM_ORDER)


def test_written_file_reads_back(tmp_path):
    design, counts, wires, size = model.netlist_figures()
    p = model.make_params({"dc_gain_db": 66.0, "gain_swing_db": 43.0, "settle_ns": 25.0}, 0.0,
                          {"lsb_na": 7.06, "dither_step_na": 7.06, "i_code64_na": 0.0}, 85.6e-15,
                          design, counts, wires)
    path = str(tmp_path / "p.txt")
    model.write_params(path, p, ["test"])
    back = mm.read_params_file(path)
    assert back.keys() == p.keys()
    for k in p:
        assert back[k] == pytest.approx(p[k], rel=1e-9, abs=1e-300)
