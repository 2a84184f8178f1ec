#!/usr/bin/env python3
"""The datasheet's plots: this script is the generator of docs/img/response.png,
docs/img/calibration.png and docs/img/sfdr.png.

    python3 scripts/plots.py response LABEL AC_RUN_DIR [AC_RUN_DIR ...] [--model MODEL_DIR SFDR_DIR]
    python3 scripts/plots.py calibration LABEL WHOLE_RUN_DIR
    python3 scripts/plots.py sfdr LABEL SFDR_RUN_DIR

LABEL names the run in each plot's title (for example "CI run of commit abc1234"). A run folder
is one that `signoff run` or `signoff sim` leaves (build/signoff/gailad/spec/BENCH/CORNER/): it
holds the deck that ran (run.sp) and its data file; its corner is the folder's name.

response.png: the design response of design/ladder.py (z-domain, drawn ratios, ideal parts) as a
line, and the gains that benches/measure.py measures from each ac run's data (DC drawn at 10 kHz) as
points, one marker a corner. The model's points join it with --model, the model bench's run folder
at tt (gain at 500 kHz) and the sfdr bench's (gain at 100 kHz): MODEL_POINTS names the figures
they must print ("name = number" in a command.log or post.log).
calibration.png: OUT sampled at the end of phi2 and the trim code from RST_N rising to the tone,
from a whole-bench run folder (run.sp, whole.data).
sfdr.png: the output spectrum of the sfdr bench on the model (its run folder's spectrum file,
SFDR_SPECTRUM: two columns, frequency in Hz and level in dB relative to the tone; benches/sfdr.py
writes it).
docs/img/integ1_layout.png is not made here: `make layout-png` (scripts/layout_png.py).

Every missing folder, file, column or figure stops the script with exit 1; a plot is written only
when its inputs were all read. Plots are about 600 x 360 px, under 60 kB.
"""
import argparse
import math
import os
import re
import sys

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "design"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import ladder  # noqa: E402
import measure  # noqa: E402

IMG = os.path.join(ROOT, "docs", "img")
SIZE = (6.0, 3.6)  # inches at 100 dpi: 600 x 360 px
DPI = 100
MARKERS = {"tt": "o", "ss_cold": "v", "ff_hot": "^"}
# the model's printed gains (dB) at the ac bench's frequencies: the model bench's at 500 kHz, the sfdr bench's at 100 kHz
MODEL_POINTS = {1e5: "gain_100k_model_db", 5e5: "gain_500k_model_db"}
SFDR_SPECTRUM = "sfdr_spectrum.txt"


class PlotError(Exception):
    pass


def folder(path):
    if not os.path.isdir(path):
        raise PlotError("%s: no such run folder" % path)
    return path


def printed(run_dir):
    """{name: value} of the 'name = number' lines in a run folder's logs."""
    out = {}
    for log in ("command.log", "post.log", "run.log"):
        p = os.path.join(run_dir, log)
        if os.path.isfile(p):
            with open(p, errors="replace") as f:
                for line in f:
                    m = re.match(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", line)
                    if m:
                        out.setdefault(m.group(1), float(m.group(2)))
    return out


def model_points(run_dirs):
    """[(f, gain_db)] of the model from its benches' run folders: the model bench prints the gain at
    500 kHz and the sfdr bench the gain at 100 kHz, so both folders are given."""
    if isinstance(run_dirs, str):
        run_dirs = [run_dirs]
    got = {}
    for d in run_dirs:
        for k, v in printed(folder(d)).items():
            got.setdefault(k, v)
    missing = [n for n in MODEL_POINTS.values() if n not in got]
    if missing:
        raise PlotError("%s: the model's benches printed no %s" % (", ".join(run_dirs), ", ".join(missing)))
    return [(f, got[n]) for f, n in sorted(MODEL_POINTS.items())]


def save(fig, out):
    fig.savefig(out, dpi=DPI)
    plt.close(fig)
    kb = os.path.getsize(out) / 1024
    print("%s: %.0f kB" % (os.path.relpath(out, ROOT), kb))
    if kb > 60:
        raise PlotError("%s is %.0f kB, over the 60 kB of a datasheet plot" % (out, kb))


def response(label, ac_dirs, model_dir, out):
    measured = []
    for d in ac_dirs:
        try:
            fig = measure.measure_ac(folder(d))
        except measure.MeasureError as e:
            raise PlotError("%s: %s" % (d, e))
        corner = os.path.basename(os.path.normpath(d))
        measured.append((corner, [(1e4, fig["gain_dc_db"]), (1e5, fig["gain_100k_db"]), (5e5, fig["gain_500k_db"]),
                                  (2e6, fig["gain_2mhz_db"])]))
    model = model_points(model_dir) if model_dir else None
    f = np.logspace(4, math.log10(4.99e6), 400)
    g = [ladder.gain_db(x) for x in f]
    fig, ax = plt.subplots(figsize=SIZE)
    ax.semilogx(f, g, lw=1.2, label="design (z-domain, drawn ratios, ideal parts)")
    for corner, pts in measured:
        ax.semilogx([p[0] for p in pts], [p[1] for p in pts], MARKERS.get(corner, "s"), ms=5, mfc="none",
                    label="transistors, ac bench, %s" % corner)
    if model:
        ax.semilogx([p[0] for p in model], [p[1] for p in model], "x", ms=6, label="model")
    ax.set_ylim(-60, 0)
    ax.grid(True, which="both", alpha=0.3)
    ax.set_xlabel("frequency (Hz); DC drawn at 10 kHz")
    ax.set_ylabel("gain (dB)")
    ax.set_title("gailad response, %s" % label, fontsize=8)
    ax.legend(fontsize=7, loc="lower left")
    fig.tight_layout()
    save(fig, out)


def calibration(label, whole_dir, out):
    d = folder(whole_dir)
    try:
        _calibration(label, d, out)
    except measure.MeasureError as e:
        raise PlotError("%s: %s" % (d, e))


def _calibration(label, d, out):
    whole_dir = d
    p = measure.read_params(os.path.join(d, "run.sp"))
    data = measure.read_wrdata(os.path.join(d, "whole.data"))
    t = measure.col(data, "time")
    vdd, vddh = measure.need(p, "vdd", "vddh")
    t_rst, t_tone = measure.need(p, "t_rst", "t_tone")
    ts = measure.end_of_phi2(t, measure.col(data, "phi2"), vddh)
    y = measure.sample(t, measure.col(data, "outd"), ts)
    code = measure.code_at(data, t, ts, vdd)
    done = measure.sample(t, measure.col(data, "done"), ts) > 0.5 * vdd
    sel = (ts > t_rst - 2e-6) & (ts < t_tone)
    if sel.sum() < 100:
        raise PlotError("%s: fewer than 100 samples between RST_N and the tone" % whole_dir)
    if not done[sel].any():
        raise PlotError("%s: DONE never rose before the tone" % whole_dir)
    t_done = ts[sel][np.argmax(done[sel])]
    fig, ax = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    ax[0].plot(ts[sel] * 1e6, y[sel] * 1e3, lw=0.7)
    ax[0].set_ylabel("OUT (mV, diff.)", fontsize=8)
    ax[1].step(ts[sel] * 1e6, code[sel], where="post", lw=0.7)
    ax[1].set_ylabel("trim code", fontsize=8)
    ax[1].set_xlabel("time (\u00b5s); RST_N rises at %.2f \u00b5s, DONE at %.2f \u00b5s" % (t_rst * 1e6, t_done * 1e6), fontsize=8)
    for a in ax:
        a.axvline(t_rst * 1e6, color="0.5", lw=0.6, ls="--")
        a.axvline(t_done * 1e6, color="0.5", lw=0.6, ls=":")
        a.grid(True, alpha=0.3)
        a.tick_params(labelsize=7)
    ax[0].set_title("gailad start-up calibration, %s" % label, fontsize=8)
    fig.tight_layout()
    save(fig, out)


def sfdr(label, sfdr_dir, out):
    """The sfdr bench's spectrum of OUT on the model (its run folder's sfdr_spectrum.txt)."""
    path = os.path.join(folder(sfdr_dir), SFDR_SPECTRUM)
    if not os.path.isfile(path):
        raise PlotError("%s: missing (the sfdr bench writes it)" % path)
    try:
        spec = np.loadtxt(path, ndmin=2)
    except ValueError as e:
        raise PlotError("%s: %s" % (path, e))
    if spec.shape[1] != 2 or len(spec) < 16 or not np.all(np.isfinite(spec)):
        raise PlotError("%s: needs two finite columns (Hz, dB) and at least 16 bins" % path)
    got = printed(sfdr_dir)
    if "sfdr_db" not in got:
        raise PlotError("%s: the sfdr bench printed no sfdr_db" % sfdr_dir)
    fig, ax = plt.subplots(figsize=SIZE)
    ax.plot(spec[:, 0] / 1e3, spec[:, 1], lw=0.7)
    ax.set_xlabel("frequency (kHz)")
    ax.set_ylabel("level (dB below the tone)")
    # the model is noiseless: its floor is the arithmetic's (about -300 dB); show the spurs' range
    ax.set_ylim(-160, 10)
    ax.grid(True, alpha=0.3)
    ax.set_title("gailad SFDR on the model, 0.6 Vpp 100 kHz: %.1f dB, %s" % (got["sfdr_db"], label), fontsize=8)
    fig.tight_layout()
    save(fig, out)


def main(argv):
    p = argparse.ArgumentParser(description="The datasheet's plots (docs/img/).")
    sub = p.add_subparsers(dest="plot", required=True)
    r = sub.add_parser("response")
    r.add_argument("label")
    r.add_argument("ac_dirs", nargs="+")
    r.add_argument("--model", nargs="+", help="the model bench's and the sfdr bench's run folders")
    c = sub.add_parser("calibration")
    c.add_argument("label")
    c.add_argument("whole_dir")
    s = sub.add_parser("sfdr")
    s.add_argument("label")
    s.add_argument("sfdr_dir")
    p.add_argument("--out", help="the PNG (default docs/img/PLOT.png)")
    a = p.parse_args(argv)
    out = a.out or os.path.join(IMG, a.plot + ".png")
    os.makedirs(os.path.dirname(out), exist_ok=True)
    try:
        if a.plot == "response":
            response(a.label, a.ac_dirs, a.model, out)
        elif a.plot == "calibration":
            calibration(a.label, a.whole_dir, out)
        else:
            sfdr(a.label, a.sfdr_dir, out)
    except (PlotError, measure.MeasureError, OSError) as e:
        print("plots.py: %s" % e, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
