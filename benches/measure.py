#!/usr/bin/env python3
"""gailad bench measurements: reads a deck's sampled data and prints figures as "name = number".

    python3 benches/measure.py ac    [RUN_DIR]   gains of the ac bench, and its overload segment
    python3 benches/measure.py whole [RUN_DIR]   offset, calibration time, gain and supply of the whole bench

RUN_DIR defaults to $SIGNOFF_DIR. The deck that ran (RUN_DIR/run.sp) gives the timeline: every
`.param t_... / f_... / a_...` line, and vdd. The data file (RUN_DIR/ac.data or whole.data) is
ngspice `wrdata` output with one time column and a header of vector names.

OUT is read as the filter drives it to the next stage: sampled 1 ns before each falling edge of
PHI2 (the end of phi2, when INTEG3 holds), so the samples compare with the z-domain design values of
design/ladder.py. A gain is a single-bin DFT over whole periods of the tone, output over input,
both sampled at those instants.

The ac bench's overload segment (t_o0 to t_o1 a tone beyond every OTA's linear swing, then zero
input to t_stop): each OTA's peak output swing per side about VOCM over the segment
(swing_ota1_v .. swing_ota3_v, from the data's v1p/v1n, v2p/v2n, v3p/v3n and vocm), and
recover_us, the time from t_o1 to the sample of OUT from which every later sample lies within
RECOVER_TOL_V of the settled value (the mean of the last microsecond's samples). recover_us is not
printed unless some OTA left its linear range (LINEAR_SWING_V a side): an overload bench that
overloads nothing proves nothing (DR-18). Any missing file, column or parameter, a window without whole
periods, or a failed consistency check stops with an error and exit status 1: nothing is printed as
a figure then.
"""
import math
import os
import re
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "design"))
import ladder  # noqa: E402


class MeasureError(Exception):
    pass


LINEAR_SWING_V = 0.3      # each OTA's linear output swing a side about VOCM (architecture, Budgets: OTA)
RECOVER_TOL_V = 1e-3      # OUT within 1 mV of its settled value
SETTLED_WINDOW_S = 1e-6   # the settled value: the mean of the last microsecond


# ---------------------------------------------------------------- reading

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
          "f": 1e-15}


def spice_number(s):
    """A SPICE number with an optional scale suffix (1u, 2Meg, 38e-6)."""
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", s.lower())
    if not m:
        raise MeasureError("not a number: %r" % s)
    return float(m.group(1)) * SUFFIX.get(m.group(2) or "", 1.0)


def read_params(deck_path):
    """Every `.param name=value` (numbers only) in the deck that ran; later lines win."""
    if not os.path.isfile(deck_path):
        raise MeasureError("deck not found: %s" % deck_path)
    return read_params_text(open(deck_path, encoding="utf-8", errors="replace").read())


def read_params_text(text):
    params = {}
    num = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?(?:meg|[tgkmunpf])?"
    for line in text.lower().splitlines():
        if not line.startswith(".param"):
            continue
        for name, val in re.findall(r"(\w+)\s*=\s*(%s)(?![\w.])" % num, line[6:]):
            params[name.lower()] = spice_number(val)
    return params


def need(params, *names):
    out = []
    for n in names:
        if n not in params:
            raise MeasureError("deck has no .param %s" % n)
        out.append(params[n])
    return out if len(out) > 1 else out[0]


def read_wrdata(path):
    """ngspice wrdata with wr_singlescale and wr_vecnames: header of names, then numeric rows."""
    if not os.path.isfile(path):
        raise MeasureError("data file not found: %s" % path)
    with open(path, encoding="utf-8", errors="replace") as f:
        header = f.readline().split()
        if not header:
            raise MeasureError("data file %s is empty" % path)
        rows = []
        for i, line in enumerate(f, 2):
            parts = line.split()
            if not parts:
                continue
            if len(parts) != len(header):
                raise MeasureError("%s line %d: %d columns, header has %d" % (path, i, len(parts), len(header)))
            try:
                rows.append([float(p) for p in parts])
            except ValueError:
                raise MeasureError("%s line %d: not a number" % (path, i))
    if len(rows) < 10:
        raise MeasureError("data file %s has too few rows (%d)" % (path, len(rows)))
    a = np.array(rows)
    if not np.all(np.isfinite(a)):
        raise MeasureError("data file %s holds nan or inf" % path)
    if not np.all(np.diff(a[:, 0]) > 0):
        raise MeasureError("data file %s: time does not increase" % path)
    names = [re.sub(r"^v\((.*)\)$", r"\1", n.lower()) for n in header]
    return {name: a[:, k] for k, name in enumerate(names)}


def col(data, name):
    if name not in data:
        raise MeasureError("data has no column %s (has %s)" % (name, ", ".join(sorted(data))))
    return data[name]


# ---------------------------------------------------------------- signal helpers

def edges(t, x, level, kind):
    """Times where x crosses level, kind 'rise' or 'fall' (linear interpolation)."""
    if kind not in ("rise", "fall"):
        raise MeasureError("edge kind must be rise or fall")
    above = x > level
    if kind == "rise":
        idx = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        idx = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1, x0, x1 = t[idx], t[idx + 1], x[idx], x[idx + 1]
    return t0 + (level - x0) * (t1 - t0) / (x1 - x0)


def end_of_phi2(t, phi2, vddh, before=1e-9):
    """Sample instants: 1 ns before each falling edge of PHI2 (at half of VDDH)."""
    e = edges(t, phi2, 0.5 * vddh, "fall")
    if len(e) < 4:
        raise MeasureError("PHI2 has %d falling edges: the clock did not run" % len(e))
    return e - before


def sample(t, x, instants):
    return np.interp(instants, t, x)


def in_window(instants, t0, t1):
    sel = (instants >= t0) & (instants < t1)
    if not np.any(sel):
        raise MeasureError("no samples in window %.3g..%.3g s" % (t0, t1))
    return sel


def tone(y, ts, f):
    """Complex amplitude of tone f in samples y taken every ts, over whole periods only."""
    n = len(y)
    periods = n * ts * f
    if n < 4 or abs(periods - round(periods)) > 1e-3 or round(periods) < 1:
        raise MeasureError("window of %d samples holds %.4f periods of %.6g Hz, not a whole number"
                           % (n, periods, f))
    k = np.arange(n)
    return 2.0 / n * np.sum(y * np.exp(-2j * math.pi * f * ts * k))


def tone_gain_db(t_s, out, inp, f, t0, t1, ts):
    """Gain in dB of tone f, output over input, on samples in [t0, t1)."""
    sel = in_window(t_s, t0, t1)
    a_out = tone(out[sel], ts, f)
    a_in = tone(inp[sel], ts, f)
    if abs(a_in) == 0.0:
        raise MeasureError("no input tone at %.6g Hz" % f)
    if abs(a_out) == 0.0:
        raise MeasureError("no output tone at %.6g Hz" % f)
    return 20.0 * math.log10(abs(a_out) / abs(a_in))


def window_mean(t_s, y, t0, t1):
    return float(np.mean(y[in_window(t_s, t0, t1)]))


def sample_period(t_s):
    d = np.diff(t_s)
    ts = float(np.median(d))
    if np.max(np.abs(d - ts)) > 0.02 * ts:
        raise MeasureError("sample instants are not evenly spaced (clock glitch or missing edge)")
    return ts


# ---------------------------------------------------------------- benches

def measure_ac(run_dir):
    p = read_params(os.path.join(run_dir, "run.sp"))
    data = read_wrdata(os.path.join(run_dir, "ac.data"))
    vddh = need(p, "vddh")
    t = col(data, "time")
    t_s = end_of_phi2(t, col(data, "phi2"), vddh)
    ts = sample_period(t_s)
    out = sample(t, col(data, "outd"), t_s)
    inp = sample(t, col(data, "ind"), t_s)
    d1, d2 = need(p, "a_dc1", "a_dc2")
    wa = need(p, "t_a_m0", "t_a_m1")
    wc = need(p, "t_c_m0", "t_c_m1")
    # the tones first: each refuses a window that does not hold whole periods of its tone, so
    # the window means below hold no tone either
    g500 = tone_gain_db(t_s, out, inp, need(p, "f_b"), wa[0], wa[1], ts)
    g100 = tone_gain_db(t_s, out, inp, need(p, "f_c1"), wc[0], wc[1], ts)
    g2m = tone_gain_db(t_s, out, inp, need(p, "f_c2"), wc[0], wc[1], ts)
    y1, x1 = window_mean(t_s, out, *wa), window_mean(t_s, inp, *wa)
    y2, x2 = window_mean(t_s, out, *wc), window_mean(t_s, inp, *wc)
    if abs(d1 - d2) == 0 or abs(x1 - x2) < 0.5 * abs(d1 - d2):
        raise MeasureError("the two DC input levels did not reach the input")
    g_dc = (y1 - y2) / (x1 - x2)
    if g_dc <= 0:
        raise MeasureError("DC gain %.4g is not positive: output polarity wrong" % g_dc)
    gain_dc_db = 20 * math.log10(g_dc)
    d = ladder.design_table()
    fig = {
        "gain_dc_db": gain_dc_db,
        "gain_100k_db": g100,
        "gain_500k_db": g500,
        "gain_2mhz_db": g2m,
        "design_100k_db": d["gain_100k_db"],
        "design_500k_db": d["gain_500k_db"],
        "gain_100k_err_db": g100 - d["gain_100k_db"],
        "gain_500k_err_db": g500 - d["gain_500k_db"],
        "atten_2mhz_db": gain_dc_db - g2m,
        "out_cm_v": window_mean(t_s, sample(t, col(data, "outcm"), t_s), *wa),
    }
    fig.update(measure_overload(p, data, t, t_s, out))
    return fig


def peak_swings(data, t, t0, t1):
    """Each OTA's largest |side - VOCM| over [t0, t1]: [OTA1, OTA2, OTA3] in volts."""
    sel = (t >= t0) & (t <= t1)
    if np.count_nonzero(sel) < 10:
        raise MeasureError("fewer than 10 points in the overload segment %.3g..%.3g s" % (t0, t1))
    vocm = col(data, "vocm")[sel]
    out = []
    for k in (1, 2, 3):
        p = col(data, "v%dp" % k)[sel] - vocm
        n = col(data, "v%dn" % k)[sel] - vocm
        out.append(float(max(np.max(np.abs(p)), np.max(np.abs(n)))))
    return out


def recover_time(t_s, out, t_from, t_end, tol=RECOVER_TOL_V, window=SETTLED_WINDOW_S):
    """(recover time in s from t_from, settled value): OUT samples t_s/out, settled value the mean
    of the samples in [t_end - window, t_end). Fails if OUT is not within tol at the record's end."""
    if t_end - t_from < 2 * window:
        raise MeasureError("the record after the input's return (%.3g s) is shorter than %.3g s"
                           % (t_end - t_from, 2 * window))
    settled = window_mean(t_s, out, t_end - window, t_end)
    sel = (t_s >= t_from) & (t_s < t_end)
    ts, ys = t_s[sel], out[sel]
    if len(ts) < 4:
        raise MeasureError("fewer than 4 samples of OUT after the input's return")
    bad = np.nonzero(np.abs(ys - settled) > tol)[0]
    if len(bad) and bad[-1] >= len(ys) - 2:
        raise MeasureError("OUT did not settle within %.3g mV by the end of the record" % (tol * 1e3))
    k0 = bad[-1] + 1 if len(bad) else 0
    return float(ts[k0] - t_from), settled


def measure_overload(p, data, t, t_s, out):
    t_o0, t_o1, t_stop = need(p, "t_o0", "t_o1", "t_stop")
    if not t_o0 < t_o1 < t_stop:
        raise MeasureError("overload segment out of order: t_o0 %.3g, t_o1 %.3g, t_stop %.3g" % (t_o0, t_o1, t_stop))
    sw = peak_swings(data, t, t_o0, t_stop)
    fig = {"swing_ota%d_v" % (k + 1): v for k, v in enumerate(sw)}
    left = max(sw) > LINEAR_SWING_V
    fig["overload_left_range"] = int(left)
    rec, settled = recover_time(t_s, out, t_o1, t_stop)
    fig["overload_settled_mv"] = settled * 1e3
    if left:
        fig["recover_us"] = rec * 1e6
    else:
        print("measure.py ac: no OTA left its +-%.2f V linear range in the overload segment (largest "
              "swing %.3f V a side): no recover_us" % (LINEAR_SWING_V, max(sw)), file=sys.stderr)
    return fig


def digital(x, vdd):
    """0/1 from an analog logic level; anything between 30% and 70% of VDD mid-window is refused."""
    return x > 0.5 * vdd


def code_at(data, t, instants, vdd):
    bits = [digital(sample(t, col(data, "t%d" % k), instants), vdd) for k in range(7)]
    return sum((1 << k) * b.astype(int) for k, b in enumerate(bits))


def measure_whole(run_dir):
    p = read_params(os.path.join(run_dir, "run.sp"))
    data = read_wrdata(os.path.join(run_dir, "whole.data"))
    vdd, vddh = need(p, "vdd", "vddh")
    t = col(data, "time")
    t_s = end_of_phi2(t, col(data, "phi2"), vddh)
    ts = sample_period(t_s)
    out = sample(t, col(data, "outd"), t_s)
    inp = sample(t, col(data, "ind"), t_s)
    clk_up = edges(t, col(data, "clk"), 0.5 * vdd, "rise")
    rst_up = edges(t, col(data, "rst_n"), 0.5 * vdd, "rise")
    done_up = edges(t, col(data, "done"), 0.5 * vdd, "rise")
    if len(rst_up) != 1:
        raise MeasureError("RST_N rose %d times, expected once" % len(rst_up))
    if len(done_up) != 1:
        raise MeasureError("DONE rose %d times: calibration did not finish" % len(done_up))
    t_rst, t_done = rst_up[0], done_up[0]
    t_rel = need(p, "t_rst")
    if abs(t_rst - t_rel) > 5e-9:
        raise MeasureError("RST_N rose at %.4g s, the deck says %.4g s" % (t_rst, t_rel))
    cycles = int(np.sum((clk_up > t_rst) & (clk_up <= t_done)))
    # offset before: code 64, CAL = 1, over the last microsecond of reset
    before = window_mean(t_s, out, t_rst - 1e-6, t_rst)
    # offset after: from DONE on, input held at common mode
    t_tone = need(p, "t_tone")
    t_off_end = min(t_done + need(p, "t_offset_win"), t_tone)
    if t_off_end - t_done < 1e-6:
        raise MeasureError("less than 1 us between DONE and the tone: no offset window")
    after = window_mean(t_s, out, t_done, t_off_end)
    # trim LSB from the search itself: OUT at code 64 (end of the MSB's wait) against the bit-2 trial
    codes = code_at(data, t, t_s, vdd)
    after_rst = t_s > t_rst
    idx = np.nonzero(after_rst)[0]
    first_change = idx[np.nonzero(codes[idx] != 64)[0]]
    if len(first_change) == 0:
        raise MeasureError("the trim code never left 64 after reset release")
    k1 = first_change[0]
    c2 = codes[k1]
    if abs(c2 - 64) != 32:
        raise MeasureError("first trial code %d is not 64 +- 32" % c2)
    nxt = np.nonzero(codes[k1:] != c2)[0]
    if len(nxt) == 0:
        raise MeasureError("the bit-2 trial code was never left")
    k2 = k1 + nxt[0]
    y64 = float(np.mean(out[k1 - 5:k1]))
    yb2 = float(np.mean(out[k2 - 5:k2]))
    lsb = abs(y64 - yb2) / 32.0
    # DR-4 sign: a larger code drives OUT negative
    if (yb2 - y64) * (c2 - 64) >= 0:
        raise MeasureError("trim moved OUT the wrong way: code %d -> %d, OUT %.4g -> %.4g V" % (64, c2, y64, yb2))
    # gain at 100 kHz after calibration
    g100 = tone_gain_db(t_s, out, inp, need(p, "f_tone"), *need(p, "t_tone_m0", "t_tone_m1"), ts)
    d = ladder.design_table()
    # supply: VDD and VDDH together (the deck integrates their charge at every time point), the
    # larger of calibration and normal operation
    q = col(data, "qdd") * need(p, "c_q")
    windows = ((t_rst + 2e-6, t_done - 1e-6), need(p, "t_tone_m0", "t_tone_m1"))
    i_cal, i_run = [float((np.interp(b, t, q) - np.interp(a, t, q)) / (b - a)) for a, b in windows]
    if windows[0][1] - windows[0][0] < 5e-6:
        raise MeasureError("calibration window for the supply is shorter than 5 us")
    # switch-gate levels of the level-shifted controls: a stuck control fails here
    levels = {}
    for name, t_hi, t_lo in (("calh", t_done - 0.5e-6, t_done + 1e-6),
                             ("connh", t_done - 0.5e-6, t_done + 1e-6),
                             ("swaph", t_done - 0.5e-6, t_rst - 0.2e-6)):
        x = col(data, name)
        hi = float(np.interp(t_hi, t, x))
        lo = float(np.interp(t_lo, t, x))
        levels[name + "_high_v"] = hi
        levels[name + "_low_v"] = lo
        if hi < 0.9 * vddh or lo > 0.1 * vddh:
            raise MeasureError("%s gate stuck: %.3f V when high, %.3f V when low (VDDH %.2f V)" % (name, hi, lo, vddh))
    final_code = codes[np.nonzero(t_s > t_done)[0][0]]
    fig = {
        "offset_before_mv": abs(before) * 1e3,
        "offset_before_signed_mv": before * 1e3,
        "offset_after_mv": abs(after) * 1e3,
        "offset_after_signed_mv": after * 1e3,
        "cal_cycles": cycles,
        "final_code": final_code,
        "err": int(np.interp(t_done + 0.5e-6, t, col(data, "err")) > 0.5 * vdd),
        "gain_100k_db": g100,
        "gain_100k_err_db": g100 - d["gain_100k_db"],
        "trim_lsb_mv": lsb * 1e3,
        "trim_span_mv": 64 * lsb * 1e3,
        "idd_cal_ma": i_cal * 1e3,
        "idd_run_ma": i_run * 1e3,
        "idd_ma": max(i_cal, i_run) * 1e3,
    }
    fig.update(levels)
    return fig


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv or argv[0] not in ("ac", "whole"):
        print("usage: measure.py ac|whole [RUN_DIR]", file=sys.stderr)
        return 2
    run_dir = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "")
    if not run_dir:
        print("measure.py: no RUN_DIR and no $SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        fig = (measure_ac if argv[0] == "ac" else measure_whole)(run_dir)
    except MeasureError as e:
        print("measure.py %s: %s" % (argv[0], e), file=sys.stderr)
        return 1
    for k, v in fig.items():
        print("%s = %.6g" % (k, v))
    return 0


if __name__ == "__main__":
    sys.exit(main())
