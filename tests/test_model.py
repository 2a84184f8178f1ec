"""model/gailad_model.sv in Icarus: known answers against design/ladder.py and values derived from the charge equations,
the calibration around it, and the refusal of a bad parameter file.

Case tests/cases/model/params_ideal.txt: the drawn counts, OTA gain 1e12, no errors, offsets or
noise, dac_lsb_v = 0.7 mV.
"""
import math
import os
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
IDEAL = os.path.join(ROOT, "tests", "cases", "model", "params_ideal.txt")
sys.path.insert(0, os.path.join(ROOT, "design"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import ladder  # noqa: E402
import model_measure as mm  # noqa: E402

MODEL = os.path.join(ROOT, "model", "gailad_model.sv")


@pytest.fixture(scope="module")
def exes(tmp_path_factory):
    d = tmp_path_factory.mktemp("model")
    out = {}
    for tb, extra in (("tb_tone", []), ("tb_cal", [os.path.join(ROOT, "rtl", "gailad_cal.sv")])):
        exe = str(d / (tb + ".vvp"))
        r = subprocess.run(["iverilog", "-g2012", "-o", exe, "-s", tb, MODEL,
                            os.path.join(ROOT, "model", tb + ".sv")] + extra, capture_output=True, text=True)
        assert r.returncode == 0, r.stdout + r.stderr
        out[tb] = exe
    return out


def params(tmp_path, name="p.txt", drop=(), add=(), **changes):
    """The ideal case with names changed, dropped or lines added."""
    lines = []
    seen = set()
    for line in open(IDEAL):
        m = re.match(r"^(\w+)\s", line)
        if m and m.group(1) in drop:
            continue
        if m and m.group(1) in changes:
            line = "%s %r\n" % (m.group(1), float(changes[m.group(1)]))
            seen.add(m.group(1))
        lines.append(line)
    assert seen == set(changes), set(changes) - seen
    lines += [a + "\n" for a in add]
    path = tmp_path / name
    path.write_text("".join(lines))
    return str(path)


def tone(exes, tmp_path, p, f, amp=0.1, settle=300, nsamp=200, code=64, seed=1):
    out = str(tmp_path / "rec.txt")
    r = subprocess.run(["vvp", "-n", exes["tb_tone"], "+params=" + p, "+seed=%d" % seed,
                        "+freq_hz=%r" % f, "+amp_v=%r" % amp, "+settle=%d" % settle,
                        "+nsamp=%d" % nsamp, "+code=%d" % code, "+out=" + out],
                       capture_output=True, text=True)
    assert r.returncode == 0 and "FATAL" not in r.stdout, r.stdout + r.stderr
    return mm.read_record(out)


def cal(exes, p, seed=1, *extra):
    r = subprocess.run(["vvp", "-n", exes["tb_cal"], "+params=" + p, "+seed=%d" % seed] + list(extra),
                       capture_output=True, text=True)
    assert r.returncode == 0 and "FATAL" not in r.stdout, r.stdout + r.stderr
    m = re.search(r"result done=(\d) err=(\d) code=(\d+) dither=(\d) cycles=(\d+) before_mv=(\S+) after_mv=(\S+)",
                  r.stdout)
    assert m, r.stdout
    return {"done": int(m.group(1)), "err": int(m.group(2)), "code": int(m.group(3)),
            "dither": int(m.group(4)), "cycles": int(m.group(5)), "before_mv": float(m.group(6)),
            "after_mv": float(m.group(7))}


# ---------------------------------------------------------------- ideal parts: ladder.py

@pytest.mark.parametrize("f", [100e3, 500e3, 2e6])
def test_ideal_gain_is_ladders(exes, tmp_path, f):
    # 200 samples hold whole periods of all three tones
    rec = tone(exes, tmp_path, IDEAL, f)
    assert mm.model_gain_db(rec, f, ladder.FS) == pytest.approx(ladder.gain_db(f), abs=1e-6)


def test_ideal_phase_is_ladders(exes, tmp_path):
    # the record pairs the input sampled at edge k (u(n+1/2), n the phi1 before it) with OUT after
    # edge k (V3(n)): ladder.py's H = C (zI - A)^-1 B relates exactly these two sequences
    f = 500e3
    rec = tone(exes, tmp_path, IDEAL, f)
    h = mm.tone(rec["vout"], f, ladder.FS) / mm.tone(rec["vin"], f, ladder.FS)
    want = ladder.response(f)
    assert abs(h - want) < 1e-6 * abs(want)


def test_dac_lsb_and_sign(exes, tmp_path):
    # one code up moves OUT's DC level by -dac_lsb_v (a larger code drives OUT negative)
    v64 = np.mean(tone(exes, tmp_path, IDEAL, 100e3, amp=0.0, code=64, settle=400)["vout"])
    v65 = np.mean(tone(exes, tmp_path, IDEAL, 100e3, amp=0.0, code=65, settle=400)["vout"])
    v0 = np.mean(tone(exes, tmp_path, IDEAL, 100e3, amp=0.0, code=0, settle=400)["vout"])
    assert v64 == pytest.approx(0.0, abs=1e-12)
    assert v65 - v64 == pytest.approx(-0.7e-3, rel=1e-6)
    assert v0 == pytest.approx(64 * 0.7e-3, rel=1e-6)


def test_finite_gain_dc(exes, tmp_path):
    # A = 100, linear, no parasitics. At DC the charge equations give, per integrator:
    # INTEG2: V1 - V3 = 2 V2/A;  INTEG1: Vin - V1 - V2 = 3 V1/A;  INTEG3: V2 = V3 (1 + 2/A)
    a = 100.0
    v3 = 1.0
    v2 = v3 * (1 + 2 / a)
    v1 = v3 + 2 * v2 / a
    vin = v1 * (1 + 3 / a) + v2
    want = 20 * math.log10(v3 / vin)          # -6.3237 dB
    p = params(tmp_path, **{"a0_%d" % k: a for k in (1, 2, 3)}, **{"asw_%d" % k: a for k in (1, 2, 3)})
    rec = tone(exes, tmp_path, p, 10e3, settle=600, nsamp=1000)
    assert mm.model_gain_db(rec, 10e3, ladder.FS) == pytest.approx(want, abs=2e-3)


def test_settling_error_lowers_each_transfer(exes, tmp_path):
    # eps = 0.5 on INTEG2 alone halves its step: its integrator gain a2 becomes a2/2 per period.
    # The DC gain is set by the ratios of INTEG1 and INTEG3 and does not move; 500 kHz does.
    p = params(tmp_path, eps_2=0.5)
    rec = tone(exes, tmp_path, p, 500e3)
    g = mm.model_gain_db(rec, 500e3, ladder.FS)
    a1, a2, a3 = 5 / 16, 5 / 32 / 2, 5 / 16
    z = np.exp(2j * math.pi * 500e3 / ladder.FS)
    d1, d3 = z - 1 + a1, z * (1 + a3) - 1
    h = (a3 / d3) * (a1 * a2 / d1) / ((1 - 1 / z) + a1 * a2 / d1 + a2 * a3 / d3)
    assert g == pytest.approx(20 * math.log10(abs(h)), abs=1e-6)


def test_compression_makes_a_third_harmonic(exes, tmp_path):
    lin = tone(exes, tmp_path, IDEAL, 100e3, amp=0.3, nsamp=1000)
    p = params(tmp_path, **{"a0_%d" % k: 1000.0 for k in (1, 2, 3)}, **{"asw_%d" % k: 20.0 for k in (1, 2, 3)})
    cmp_ = tone(exes, tmp_path, p, 100e3, amp=0.3, nsamp=1000)
    s_lin, s_cmp = mm.spectrum_db(lin["vout"]), mm.spectrum_db(cmp_["vout"])
    k0 = 10
    assert s_lin[k0] - s_lin[3 * k0] > 200          # ideal: no harmonic
    assert 20 < s_cmp[k0] - s_cmp[3 * k0] < 120     # compressed: a third harmonic
    assert s_cmp[3 * k0] - s_cmp[2 * k0] > 100      # fully differential: no second


# ---------------------------------------------------------------- calibration around the logic

@pytest.mark.parametrize("cmp_vos", [5e-3, -5e-3])
def test_calibration_cancels_comparator_offset(exes, tmp_path, cmp_vos):
    # an INTEG3 offset of 10 mV and a comparator offset of either sign, no noise
    p = params(tmp_path, vos_3=10e-3, cmp_vos=cmp_vos)
    r = cal(exes, p)
    assert r["done"] == 1 and r["err"] == 0
    assert abs(r["before_mv"]) > 5.0
    assert abs(r["after_mv"]) <= 0.5 * 0.7 + 0.01
    assert r["cycles"] <= 480


def test_offset_outside_span_sets_err(exes, tmp_path):
    p = params(tmp_path, vos_3=0.2)
    r = cal(exes, p)
    assert r["done"] == 1 and r["err"] == 1


def test_unknown_seed_or_params_fail(exes, tmp_path):
    for args in ([], ["+params=" + IDEAL], ["+seed=1"], ["+params=" + str(tmp_path / "none.txt"), "+seed=1"]):
        r = subprocess.run(["vvp", "-n", exes["tb_cal"]] + args, capture_output=True, text=True)
        assert r.returncode != 0 or "FATAL" in r.stdout, args


@pytest.mark.parametrize("kind", ["missing", "unknown", "garbled", "twice", "extra_field"])
def test_bad_parameter_file_is_fatal(exes, tmp_path, kind):
    if kind == "missing":
        p = params(tmp_path, drop=("a0_2",))
    elif kind == "unknown":
        p = params(tmp_path, add=("a0_4 1000",))
    elif kind == "garbled":
        p = params(tmp_path, drop=("vos_1",), add=("vos_1 1.5x",))
    elif kind == "twice":
        p = params(tmp_path, add=("cmp_vos 0.001",))
    else:
        p = params(tmp_path, drop=("cmp_vos",), add=("cmp_vos 0.001 0.002",))
    out = str(tmp_path / "rec.txt")
    r = subprocess.run(["vvp", "-n", exes["tb_tone"], "+params=" + p, "+seed=1", "+freq_hz=1e5",
                        "+amp_v=0.1", "+settle=1", "+nsamp=10", "+code=64", "+out=" + out],
                       capture_output=True, text=True)
    assert r.returncode != 0 or "FATAL" in r.stdout
    assert "gailad_model" in r.stdout + r.stderr


def test_default_parameter_file_is_complete():
    p = mm.read_params_file(os.path.join(ROOT, "model", "params_tt.txt"))
    ideal = mm.read_params_file(IDEAL)
    assert set(p) == set(ideal)
    head = open(os.path.join(ROOT, "model", "params_tt.txt")).readline()
    assert "generated by benches/model.py" in head
