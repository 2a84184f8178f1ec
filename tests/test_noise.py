"""Known-answer tests of the noise bench's estimator (benches/noise.py) and of the ladder's OTA
noise paths (design/ladder.py: out_phasor, ota_noise_gain2)."""
import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "design"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import ladder  # noqa: E402
import noise  # noqa: E402

FS = ladder.FS


def grid(lo=10.0, hi=1e10, per_decade=20):
    n = int(round(math.log10(hi / lo) * per_decade)) + 1
    return np.logspace(math.log10(lo), math.log10(hi), n)


# ---------------------------------------------------------------- band_power

def test_white_band_power():
    f = grid()
    assert noise.band_power(f, np.full(len(f), 4e-16), 10, 1e6) == pytest.approx(4e-16 * (1e6 - 10), rel=1e-9)
    # a band between grid points
    assert noise.band_power(f, np.full(len(f), 4e-16), 5e6, 1e10) == pytest.approx(4e-16 * (1e10 - 5e6), rel=1e-9)


def test_flicker_band_power():
    f = grid()
    k = 3e-11
    assert noise.band_power(f, k / f, 10, 1e6) == pytest.approx(k * math.log(1e5), rel=1e-9)
    # flicker from 10 Hz, not from 1 Hz or 100 Hz
    assert noise.band_power(f, k / f, 100, 1e6) == pytest.approx(k * math.log(1e4), rel=1e-9)


def test_band_power_refuses_bad_input():
    f = grid()
    s = np.full(len(f), 1e-16)
    with pytest.raises(noise.NoiseError):
        noise.band_power(f, s, 1, 1e6)                 # band not covered
    with pytest.raises(noise.NoiseError):
        noise.band_power(f[::-1], s, 10, 1e6)          # decreasing frequencies
    bad = s.copy()
    bad[5] = float("nan")
    with pytest.raises(noise.NoiseError):
        noise.band_power(f, bad, 10, 1e6)
    bad[5] = -1e-16
    with pytest.raises(noise.NoiseError):
        noise.band_power(f, bad, 10, 1e6)
    with pytest.raises(noise.NoiseError):
        noise.band_power(f, s[:-1], 10, 1e6)           # lengths differ


# ---------------------------------------------------------------- the ladder's OTA noise paths

def test_signal_path_is_the_ladder_response():
    for f in (0.0, 1e5, 5e5, 2e6):
        assert abs(ladder.out_phasor(f, {"u": 1.0})) == pytest.approx(abs(ladder.response(f)), rel=1e-9)


@pytest.mark.parametrize("r", [1.0, 1.3])
def test_ota_paths_at_dc(r):
    """Hand-solved charge equations at DC (z = 1), OUT = V3 state + OTA3's hold-phase output:
    OTA1: 1.5 v (lf), (3 + r)/2 x (transfer), -e/2 (hold); OTA2: v (lf and transfer), no reader of
    its hold phase; OTA3: (1 + r)/2 v (lf), (1 - r)/2 x (transfer), e (hold)."""
    g = lambda k, part: float(ladder.ota_noise_gain2([0.0], k, part, r=r)[0])
    assert g(0, "lf") == pytest.approx(1.5 ** 2, rel=1e-9)
    assert g(0, "transfer") == pytest.approx(((3 + r) / 2) ** 2, rel=1e-9)
    assert g(0, "hold") == pytest.approx(0.25, rel=1e-9)
    assert g(1, "lf") == pytest.approx(1.0, rel=1e-9)
    assert g(1, "transfer") == pytest.approx(1.0, rel=1e-9)
    assert g(1, "hold") == 0.0
    assert g(2, "lf") == pytest.approx(((1 + r) / 2) ** 2, rel=1e-9)
    assert g(2, "transfer") == pytest.approx(((1 - r) / 2) ** 2, abs=1e-12)
    assert g(2, "hold") == pytest.approx(1.0, rel=1e-9)


def test_ota3_hold_noise_reaches_out_at_every_frequency():
    f = np.linspace(0, 1e6, 11)
    assert np.allclose(ladder.ota_noise_gain2(f, 2, "hold"), 1.0, rtol=1e-12)


def test_ota_paths_refuse_bad_arguments():
    with pytest.raises(ValueError):
        ladder.ota_noise_gain2([0.0], 3, "lf")
    with pytest.raises(ValueError):
        ladder.ota_noise_gain2([0.0], 0, "settled")
    with pytest.raises(ValueError):
        ladder.ota_noise_gain2([0.0], 0, "lf", r=0)
    with pytest.raises(ValueError):
        ladder.out_phasor(0.0, {"x4": 1.0})


# ---------------------------------------------------------------- ota_terms

def dense(k, part, r, lo, hi, log=True):
    """An independent integral of |H|^2 on a dense grid (trapezoid)."""
    f = np.logspace(math.log10(lo), math.log10(hi), 4001) if log else np.linspace(lo, hi, 4001)
    return f, ladder.ota_noise_gain2(f, k, part, r=r)


def spectra(x_lf, x_t_wb, e_h_wb, r, flicker=0.0):
    """x: white x_lf below f_s/2 plus flicker/f, x_t_wb above; hold-phase x the same below f_s/2
    and e = r x there; e_h_wb above f_s/2."""
    f = grid()
    lo = f < FS / 2
    sx_t = np.where(lo, x_lf + flicker / f, x_t_wb)
    sx_h = np.where(lo, x_lf + flicker / f, x_t_wb)
    se_h = np.where(lo, r * r * (x_lf + flicker / f), e_h_wb)
    se_t = sx_t * 2.0
    return f, se_t, sx_t, se_h, sx_h


def white_known_answer_misses(mod, k):
    """The terms of ota_terms (module mod) that miss their known answer for white spectra."""
    r = 1.25
    x_lf, x_t, e_h = 2e-16, 3e-16, 7e-16          # unequal, so a swapped term shows
    f, se_t, sx_t, se_h, sx_h = spectra(x_lf, x_t, e_h, r)
    lf, wbt, wbh, rr = mod.ota_terms(k, f, se_t, sx_t, se_h, sx_h)
    fl, gl = dense(k - 1, "lf", r, 10, 1e6)
    fw, gt = dense(k - 1, "transfer", r, 0, 1e6, log=False)
    _, gh = dense(k - 1, "hold", r, 0, 1e6, log=False)
    want = {"r": r, "lf": x_lf * np.trapezoid(gl, fl),
            "wb_transfer": x_t * (f[-1] - FS / 2) * 2 / FS * np.trapezoid(gt, fw),
            "wb_hold": e_h * (f[-1] - FS / 2) * 2 / FS * np.trapezoid(gh, fw)}
    got = {"r": rr, "lf": lf ** 2, "wb_transfer": wbt ** 2, "wb_hold": wbh ** 2}
    return [n for n in want if not (got[n] == pytest.approx(want[n], rel=5e-3, abs=1e-30))]


@pytest.mark.parametrize("k", [1, 2, 3])
def test_white_spectrum_known_answer(k):
    assert white_known_answer_misses(noise, k) == []
    if k == 2:
        assert noise.ota_terms(2, *spectra(2e-16, 3e-16, 7e-16, 1.25))[2] == 0.0   # nobody reads OTA2 in phi1


def planted(tmp_path, name):
    """A copy of benches/noise.py with a deliberate test bug (tests/cases/NAME.patch) applied."""
    import importlib.util
    import shutil
    import subprocess
    shutil.copy(os.path.join(ROOT, "benches", "noise.py"), tmp_path / "noise.py")
    with open(os.path.join(ROOT, "tests", "cases", name + ".patch")) as fh:
        r = subprocess.run(["patch", "-s", str(tmp_path / "noise.py")], stdin=fh, capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    spec = importlib.util.spec_from_file_location("noise_planted_" + name, tmp_path / "noise.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def test_planted_factor_of_two_is_caught(tmp_path):
    mod = planted(tmp_path, "noise_factor2")
    assert white_known_answer_misses(mod, 1) == ["wb_transfer"]


def test_planted_swapped_terms_are_caught(tmp_path):
    mod = planted(tmp_path, "noise_swap")
    assert white_known_answer_misses(mod, 1) == ["wb_transfer", "wb_hold"]


def test_ota3_hold_term_is_a_fifth_of_its_variance():
    """OTA3's hold-phase noise reaches OUT with |H| = 1: white over 0..f_s/2, the 1 MHz band keeps
    2 x 1 MHz / f_s = 0.2 of the sampled variance."""
    f, se_t, sx_t, se_h, sx_h = spectra(1e-18, 1e-18, 5e-16, 1.2)
    _, _, wbh, _ = noise.ota_terms(3, f, se_t, sx_t, se_h, sx_h)
    assert wbh ** 2 == pytest.approx(5e-16 * (f[-1] - FS / 2) * 0.2, rel=1e-6)


def test_flicker_known_answer():
    """A 1/f spectrum through OTA2's path: |H|^2 is 1 at DC and near 1 over the flicker's decades."""
    r, kf = 1.2, 1e-10
    f, se_t, sx_t, se_h, sx_h = spectra(1e-22, 1e-22, 1e-22, r, flicker=kf)
    lf, _, _, _ = noise.ota_terms(2, f, se_t, sx_t, se_h, sx_h)
    fl, gl = dense(1, "lf", r, 10, 1e6)
    want = np.trapezoid(kf / fl * gl, fl)
    assert lf ** 2 == pytest.approx(want, rel=5e-3)
    # from 10 Hz: about ln(1e5) = 11.5 decades' worth of kf, far from half or double
    assert 0.7 * kf * math.log(1e5) < lf ** 2 < 1.4 * kf * math.log(1e5)


def test_terms_follow_their_own_spectra():
    """Doubling one phase's wideband spectrum doubles its own term's power and no other."""
    r = 1.2
    base = noise.ota_terms(1, *spectra(2e-16, 3e-16, 7e-16, r))
    more_t = noise.ota_terms(1, *spectra(2e-16, 6e-16, 7e-16, r))
    more_h = noise.ota_terms(1, *spectra(2e-16, 3e-16, 14e-16, r))
    more_lf = noise.ota_terms(1, *spectra(4e-16, 3e-16, 7e-16, r))
    assert more_t[1] ** 2 == pytest.approx(2 * base[1] ** 2, rel=1e-6)
    assert more_t[0] == pytest.approx(base[0], rel=1e-6) and more_t[2] == pytest.approx(base[2], rel=1e-6)
    assert more_h[2] ** 2 == pytest.approx(2 * base[2] ** 2, rel=1e-6)
    assert more_h[0] == pytest.approx(base[0], rel=1e-6) and more_h[1] == pytest.approx(base[1], rel=1e-6)
    assert more_lf[0] ** 2 == pytest.approx(2 * base[0] ** 2, rel=1e-6)
    assert more_lf[1] == pytest.approx(base[1], rel=1e-6) and more_lf[2] == pytest.approx(base[2], rel=1e-6)


def test_ota_terms_refuse_garbled_spectra():
    f, se_t, sx_t, se_h, sx_h = spectra(2e-16, 3e-16, 7e-16, 1.2)
    with pytest.raises(noise.NoiseError):
        noise.ota_terms(1, f, se_t, sx_t, se_h * 100, sx_h)      # e/x of 12: not a feedback ratio
    with pytest.raises(noise.NoiseError):
        noise.ota_terms(4, f, se_t, sx_t, se_h, sx_h)
    with pytest.raises(noise.NoiseError):
        noise.ota_terms(1, f[40:], se_t[40:], sx_t[40:], se_h[40:], sx_h[40:])   # starts above 10 Hz


# ---------------------------------------------------------------- reading ngspice output

def test_read_psd(tmp_path):
    p = tmp_path / "psd.txt"
    rows = "\n".join("%d\t%.6e\t%.6e" % (i, 10 * 10 ** (i / 20), 1e-8) for i in range(30))
    p.write_text("title\n----\nIndex frequency onoise_spectrum\n" + rows + "\n")
    f, s = noise.read_psd(str(p))
    assert len(f) == 30 and f[0] == pytest.approx(10) and s[3] == pytest.approx(1e-8)


def test_read_psd_refuses_missing_and_garbled(tmp_path):
    with pytest.raises(noise.NoiseError):
        noise.read_psd(str(tmp_path / "none.txt"))
    p = tmp_path / "g.txt"
    p.write_text("Error: no such vector onoise_spectrum\n0 10 x\n")
    with pytest.raises(noise.NoiseError):
        noise.read_psd(str(p))


def test_value_needs_exactly_one_finite_number():
    assert noise.value("a = 1\nc = 2.5e-3\n", "c") == pytest.approx(2.5e-3)
    with pytest.raises(noise.NoiseError):
        noise.value("c = 1\nc = 2\n", "c")
    with pytest.raises(noise.NoiseError):
        noise.value("d = 1\n", "c")
    with pytest.raises(noise.NoiseError):
        noise.value("c = nan\n", "c")


def test_ota_cell_follows_the_integrator(tmp_path, monkeypatch):
    assert noise.ota_cell(1) == "gailad_ota"
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "gailad_integ1.sp").write_text("* no OTA here\n")
    monkeypatch.setattr(noise, "ROOT", str(tmp_path))
    with pytest.raises(noise.NoiseError):
        noise.ota_cell(1)
    with pytest.raises(noise.NoiseError):
        noise.ota_cell(2)                                         # missing file


def test_dac_reference_capacitor_is_read():
    w, l = noise.dac_cref_size()
    assert 1e-6 < w < 100e-6 and 1e-6 < l < 100e-6


def test_bench_without_signoff_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert noise.main() == 1
    out = capsys.readouterr()
    assert "out_noise_uvrms" not in out.out
