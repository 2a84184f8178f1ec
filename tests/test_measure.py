"""benches/measure.py on synthetic runs with known answers, and on missing or garbled input.

The synthetic OUT is valid only in the last 3 ns before each falling edge of PHI2 and garbage
elsewhere, so sampling on the wrong edge or phase gives a wrong answer, not a lucky one.
"""
import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import measure  # noqa: E402

VDD, VDDH, T = 1.2, 3.3, 100e-9


def deck(name):
    return open(os.path.join(ROOT, "benches", name + ".sp")).read() + "\n.param vdd=%g\n.param vddh=%g\n" % (VDD, VDDH)


def clocks(t, t_clk):
    ph = np.mod(t - t_clk, T)
    phi2 = np.where((t >= t_clk) & (ph >= 52e-9) & (ph < 98e-9), VDDH, 0.0)
    clk = np.where((t >= t_clk) & (ph < 50e-9), VDD, 0.0)
    valid = (t >= t_clk) & (ph >= 95e-9) & (ph < 98e-9)
    return phi2, clk, valid


def write(path, cols):
    names = list(cols)
    a = np.column_stack([cols[n] for n in names])
    with open(path, "w") as f:
        f.write(" ".join(names) + "\n")
        np.savetxt(f, a, fmt="%.9e")


# ------------------------------------------------------------------ ac

AC_GAINS = {"dc": 0.5, "b": 10 ** (-9.0 / 20), "c1": 10 ** (-6.2 / 20), "c2": 10 ** (-40.0 / 20)}


OVL_SWING = (0.43, 0.25, 0.16)     # each OTA's peak swing a side in the overload segment
OVL_SETTLED = 0.8e-3               # OUT's settled value after the overload
OVL_RECOVER = 2.0e-6               # OUT is off its settled value until t_o1 + this


def make_ac(tmp, gains=AC_GAINS, phase=0.7, swing=OVL_SWING, recover=OVL_RECOVER, excursion=5e-3,
            flip=(False, False, False)):
    p = measure.read_params_text(deck("ac"))
    t = np.arange(0.0, p["t_stop"], 1e-9)
    phi2, _, valid = clocks(t, p["t_clk"])
    u = lambda x: (t >= x).astype(float)  # noqa: E731
    a = 1 - u(p["t_c"])
    c = u(p["t_c"]) * (1 - u(p["t_o0"]))
    o = u(p["t_o0"]) * (1 - u(p["t_o1"]))
    ind = ((p["a_dc1"] + p["a_b"] * np.sin(2 * math.pi * p["f_b"] * (t - p["t_clk"]))) * a
           + (p["a_dc2"] + p["a_c1"] * np.sin(2 * math.pi * p["f_c1"] * (t - p["t_c"]))
              + p["a_c2"] * np.sin(2 * math.pi * p["f_c2"] * (t - p["t_c"]))) * c)
    # a fixed output offset of 20 mV: the DC gain comes from two levels, so it must cancel
    out = (0.02 + (gains["dc"] * p["a_dc1"] + gains["b"] * p["a_b"]
                   * np.sin(2 * math.pi * p["f_b"] * (t - p["t_clk"]) - phase)) * a
           + (gains["dc"] * p["a_dc2"]
              + gains["c1"] * p["a_c1"] * np.sin(2 * math.pi * p["f_c1"] * (t - p["t_c"]) - phase)
              + gains["c2"] * p["a_c2"] * np.sin(2 * math.pi * p["f_c2"] * (t - p["t_c"]) - 2 * phase)) * c)
    # overload segment: a tone, then OUT off its settled value by `excursion` until t_o1 + recover
    w = np.sin(2 * math.pi * p["f_o"] * (t - p["t_o0"]))
    ind = ind + p["a_o"] * w * o
    after = u(p["t_o0"])
    out = out * (1 - after) + after * (OVL_SETTLED + 0.3 * w * o
                                       + excursion * (t >= p["t_o1"]) * (t < p["t_o1"] + recover))
    out = np.where(valid, out, 0.4)
    vocm = np.full_like(t, 0.6)
    cols = {"time": t, "v(phi2)": phi2, "outd": out, "ind": ind, "outcm": vocm, "vocm": vocm}
    for k in range(3):
        # each side swings by its OTA's peak in the segment; `flip` puts the larger on the N side
        big, small = swing[k] * w * o, 0.9 * swing[k] * w * o
        sp, sn = (small, -big) if flip[k] else (big, -small)
        cols["v%dp" % (k + 1)] = 0.6 + sp
        cols["v%dn" % (k + 1)] = 0.6 + sn
    os.makedirs(tmp, exist_ok=True)
    open(os.path.join(tmp, "run.sp"), "w").write(deck("ac"))
    write(os.path.join(tmp, "ac.data"), cols)
    return tmp


def test_ac_known_answer(tmp_path):
    fig = measure.measure_ac(make_ac(str(tmp_path)))
    import ladder
    d = ladder.design_table()
    assert fig["gain_dc_db"] == pytest.approx(-6.0206, abs=0.002)
    assert fig["gain_500k_db"] == pytest.approx(-9.0, abs=0.01)
    assert fig["gain_100k_db"] == pytest.approx(-6.2, abs=0.01)
    assert fig["gain_2mhz_db"] == pytest.approx(-40.0, abs=0.01)
    assert fig["atten_2mhz_db"] == pytest.approx(40.0 - 6.0206, abs=0.01)
    assert fig["gain_100k_err_db"] == pytest.approx(-6.2 - d["gain_100k_db"], abs=0.01)
    assert fig["gain_500k_err_db"] == pytest.approx(-9.0 - d["gain_500k_db"], abs=0.01)


def test_ac_overload_known_answer(tmp_path):
    fig = measure.measure_ac(make_ac(str(tmp_path)))
    assert [fig["swing_ota%d_v" % k] for k in (1, 2, 3)] == pytest.approx(list(OVL_SWING), abs=1e-4)
    assert fig["overload_left_range"] == 1
    assert fig["overload_settled_mv"] == pytest.approx(OVL_SETTLED * 1e3, abs=1e-6)
    # OUT samples lie 97 ns into each period: the first one at or after t_o1 + 2 us is 97 ns later
    assert fig["recover_us"] == pytest.approx(2.097, abs=1e-3)


def test_ac_overload_recovery_factor_of_two_and_sign(tmp_path):
    fig = measure.measure_ac(make_ac(str(tmp_path / "a"), recover=4.0e-6))
    assert fig["recover_us"] == pytest.approx(4.097, abs=1e-3)
    # an excursion below the settled value counts the same as one above
    fig = measure.measure_ac(make_ac(str(tmp_path / "b"), excursion=-5e-3))
    assert fig["recover_us"] == pytest.approx(2.097, abs=1e-3)
    # within 1 mV all along: recovered at the first sample
    fig = measure.measure_ac(make_ac(str(tmp_path / "c"), excursion=0.9e-3))
    assert fig["recover_us"] == pytest.approx(0.097, abs=1e-3)


def test_ac_overload_swing_either_side_and_any_ota(tmp_path):
    # the larger excursion on the N side (going down) is the one counted
    fig = measure.measure_ac(make_ac(str(tmp_path / "a"), flip=(True, False, True)))
    assert [fig["swing_ota%d_v" % k] for k in (1, 2, 3)] == pytest.approx(list(OVL_SWING), abs=1e-4)
    # only OTA3 leaves its range: that is enough for a recover figure; only OTA1 likewise
    for name, sw in (("b", (0.2, 0.25, 0.31)), ("c", (0.31, 0.2, 0.25))):
        fig = measure.measure_ac(make_ac(str(tmp_path / name), swing=sw))
        assert fig["overload_left_range"] == 1 and "recover_us" in fig


def test_ac_overload_that_overloads_nothing_gives_no_recover(tmp_path):
    fig = measure.measure_ac(make_ac(str(tmp_path), swing=(0.29, 0.25, 0.16)))
    assert fig["overload_left_range"] == 0
    assert "recover_us" not in fig
    assert "gain_500k_db" in fig


def test_ac_overload_not_settled_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.measure_ac(make_ac(str(tmp_path), recover=6.95e-6))


def test_ac_overload_missing_swing_column_fails(tmp_path):
    run = make_ac(str(tmp_path))
    lines = open(os.path.join(run, "ac.data")).read().splitlines()
    k = lines[0].split().index("v2n")
    with open(os.path.join(run, "ac.data"), "w") as f:
        for line in lines:
            parts = line.split()
            f.write(" ".join(parts[:k] + parts[k + 1:]) + "\n")
    r = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "measure.py"), "ac", run],
                       capture_output=True, text=True)
    assert r.returncode == 1 and "v2n" in r.stderr and r.stdout == ""


def test_ac_factor_of_two_is_seen(tmp_path):
    g = dict(AC_GAINS, b=2 * AC_GAINS["b"])
    fig = measure.measure_ac(make_ac(str(tmp_path), gains=g))
    assert fig["gain_500k_db"] == pytest.approx(-9.0 + 6.0206, abs=0.01)


def test_ac_dc_factor_of_two_is_seen(tmp_path):
    g = dict(AC_GAINS, dc=2 * AC_GAINS["dc"])
    fig = measure.measure_ac(make_ac(str(tmp_path), gains=g))
    assert fig["gain_dc_db"] == pytest.approx(0.0, abs=0.002)
    assert fig["atten_2mhz_db"] == pytest.approx(40.0, abs=0.01)


def test_ac_negative_dc_gain_fails(tmp_path):
    g = dict(AC_GAINS, dc=-0.5)
    with pytest.raises(measure.MeasureError):
        measure.measure_ac(make_ac(str(tmp_path), gains=g))


def test_ac_wrong_edge_is_not_a_pass(tmp_path):
    run = make_ac(str(tmp_path))
    data = measure.read_wrdata(os.path.join(run, "ac.data"))
    t = data["time"]
    rising = measure.edges(t, data["phi2"], VDDH / 2, "rise") - 1e-9
    out = measure.sample(t, data["outd"], rising)
    assert np.allclose(out, 0.4)  # only garbage away from the end of phi2


def test_ac_missing_column_fails(tmp_path):
    run = make_ac(str(tmp_path))
    lines = open(os.path.join(run, "ac.data")).read().splitlines()
    hdr = lines[0].split()
    k = hdr.index("ind")
    with open(os.path.join(run, "ac.data"), "w") as f:
        for line in lines:
            parts = line.split()
            f.write(" ".join(parts[:k] + parts[k + 1:]) + "\n")
    r = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "measure.py"), "ac", run],
                       capture_output=True, text=True)
    assert r.returncode == 1 and "ind" in r.stderr and r.stdout == ""


def test_ac_garbled_line_fails(tmp_path):
    run = make_ac(str(tmp_path))
    with open(os.path.join(run, "ac.data"), "a") as f:
        f.write("1.0 2.0 abc 4 5\n")
    with pytest.raises(measure.MeasureError):
        measure.measure_ac(run)


def test_ac_missing_files_fail(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.measure_ac(str(tmp_path))
    r = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "measure.py"), "ac"],
                       capture_output=True, text=True, env={k: v for k, v in os.environ.items() if k != "SIGNOFF_DIR"})
    assert r.returncode != 0


def test_tone_needs_whole_periods():
    y = np.sin(2 * math.pi * 0.1 * np.arange(25))
    with pytest.raises(measure.MeasureError):
        measure.tone(y, 1.0, 0.1)  # 2.5 periods
    a = measure.tone(np.sin(2 * math.pi * 0.1 * np.arange(30)), 1.0, 0.1)
    assert abs(a) == pytest.approx(1.0, abs=1e-12)


# ------------------------------------------------------------------ whole

def make_whole(tmp, offset_mv=12.0, lsb_mv=0.7, final_code=81, done_cycles=423, i_cal=1.1e-3,
               i_run=0.9e-3, gain=0.5, stuck=None):
    p = measure.read_params_text(deck("whole"))
    t = np.arange(0.0, p["t_stop"], 1e-9)
    phi2, clk, valid = clocks(t, p["t_clk"])
    t_rst = p["t_rst"]
    first_edge = p["t_clk"] + math.ceil((t_rst - p["t_clk"]) / T) * T
    t_done = first_edge + (done_cycles - 1) * T + 5e-9   # DONE just after the counted CLK edge
    # a search: 64 for 40 cycles, then 96 for 36, then 80, then the final code
    code = np.full(t.shape, 64)
    t1 = t_rst + 42 * T + 5e-9
    t2 = t1 + 36 * T
    code[t >= t1] = 96
    code[t >= t2] = 80
    code[t >= t_done - 41 * T] = final_code
    rst = np.where(t >= t_rst, VDD, 0.0)
    done = np.where(t >= t_done, VDD, 0.0)
    out = offset_mv * 1e-3 - (code - 64) * lsb_mv * 1e-3
    out = np.where(t >= t_done, offset_mv * 1e-3 - (final_code - 64) * lsb_mv * 1e-3, out)
    tone = p["a_tone"] * np.sin(2 * math.pi * p["f_tone"] * (t - p["t_tone"])) * (t >= p["t_tone"])
    out = out + gain * np.roll(tone, 300)
    out = np.where(valid, out, -0.3)
    cols = {"time": t, "phi2": phi2, "outd": out, "ind": tone, "clk": clk, "rst_n": rst, "done": done,
            "err": np.zeros_like(t)}
    for k in range(7):
        cols["t%d" % k] = np.where((code >> k) & 1, VDD, 0.0)
    cal_on = t < t_done
    sw_on = (t > t_done - 200 * T) & (t < t_done)
    cols["calh"] = np.where(cal_on, VDDH, 0.0)
    cols["connh"] = np.where(cal_on & (t > t_rst), VDDH, 0.0)
    cols["swaph"] = np.where(sw_on, VDDH, 0.0)
    if stuck:
        cols[stuck] = np.zeros_like(t)
    idd = np.where(t < t_done, i_cal, i_run)
    cols["qdd"] = np.concatenate([[0.0], np.cumsum(0.5 * (idd[1:] + idd[:-1]) * np.diff(t))]) / p["c_q"]
    os.makedirs(tmp, exist_ok=True)
    open(os.path.join(tmp, "run.sp"), "w").write(deck("whole"))
    write(os.path.join(tmp, "whole.data"), cols)
    return tmp


def test_whole_known_answer(tmp_path):
    fig = measure.measure_whole(make_whole(str(tmp_path)))
    assert fig["cal_cycles"] == 423
    assert fig["offset_before_mv"] == pytest.approx(12.0, abs=1e-3)
    assert fig["offset_after_mv"] == pytest.approx(abs(12.0 - 17 * 0.7), abs=1e-3)
    assert fig["trim_lsb_mv"] == pytest.approx(0.7, abs=1e-4)
    assert fig["trim_span_mv"] == pytest.approx(44.8, abs=1e-2)
    assert fig["gain_100k_db"] == pytest.approx(-6.0206, abs=0.01)
    assert fig["idd_ma"] == pytest.approx(1.1, abs=1e-3)
    assert fig["final_code"] == 81


def test_whole_negative_offsets_are_magnitudes(tmp_path):
    fig = measure.measure_whole(make_whole(str(tmp_path), offset_mv=-8.0, final_code=52))
    assert fig["offset_before_mv"] == pytest.approx(8.0, abs=1e-3)
    assert fig["offset_before_signed_mv"] == pytest.approx(-8.0, abs=1e-3)
    assert fig["offset_after_mv"] == pytest.approx(abs(-8.0 + 12 * 0.7), abs=1e-3)


def test_whole_supply_takes_the_larger_in_either_order(tmp_path):
    a = measure.measure_whole(make_whole(str(tmp_path / "a"), i_cal=1.3e-3, i_run=0.7e-3))
    b = measure.measure_whole(make_whole(str(tmp_path / "b"), i_cal=0.7e-3, i_run=1.3e-3))
    assert a["idd_ma"] == pytest.approx(1.3, abs=1e-3)
    assert b["idd_ma"] == pytest.approx(1.3, abs=1e-3)


def test_whole_trim_moving_the_wrong_way_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.measure_whole(make_whole(str(tmp_path), lsb_mv=-0.7))


@pytest.mark.parametrize("ctl", ["calh", "connh", "swaph"])
def test_whole_stuck_control_fails(tmp_path, ctl):
    with pytest.raises(measure.MeasureError):
        measure.measure_whole(make_whole(str(tmp_path), stuck=ctl))


def test_whole_no_done_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.measure_whole(make_whole(str(tmp_path), done_cycles=900))
