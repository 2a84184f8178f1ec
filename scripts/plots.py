#!/usr/bin/env python3
"""Datasheet plots (generated PNGs in docs/img/; this script is their generator).

    python3 scripts/plots.py AC_RUN_DIR WHOLE_RUN_DIR LABEL

AC_RUN_DIR and WHOLE_RUN_DIR are run folders of the ac and whole benches (each holds run.sp and
its data file); LABEL names the run in each plot's title (for example "signoff run, tt").
response.png: the design response of design/ladder.py and the gains measured by the ac bench.
calibration.png: OUT sampled at the end of phi2 and the trim code through the calibration.
"""
import math
import os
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


def response(ac_dir, label, out):
    fig = measure.measure_ac(ac_dir)
    f = np.logspace(4, math.log10(4.99e6), 400)
    g = [ladder.gain_db(x) for x in f]
    plt.figure(figsize=(6, 3.6), dpi=100)
    plt.semilogx(f, g, label="design (z-domain, drawn ratios, ideal parts)")
    pts = [(1e4, fig["gain_dc_db"]), (1e5, fig["gain_100k_db"]), (5e5, fig["gain_500k_db"]), (2e6, fig["gain_2mhz_db"])]
    plt.semilogx([p[0] for p in pts], [p[1] for p in pts], "o", label="transistors (ac bench; DC drawn at 10 kHz)")
    plt.ylim(-60, 0)
    plt.grid(True, which="both", alpha=0.3)
    plt.xlabel("frequency (Hz)")
    plt.ylabel("gain (dB)")
    plt.title("gailad response, %s" % label, fontsize=9)
    plt.legend(fontsize=7)
    plt.tight_layout()
    plt.savefig(out)
    plt.close()


def calibration(whole_dir, label, out):
    p = measure.read_params(os.path.join(whole_dir, "run.sp"))
    data = measure.read_wrdata(os.path.join(whole_dir, "whole.data"))
    t = data["time"]
    ts = measure.end_of_phi2(t, data["phi2"], p["vddh"])
    y = measure.sample(t, data["outd"], ts)
    code = measure.code_at(data, t, ts, p["vdd"])
    sel = ts < p["t_tone"]
    fig, ax = plt.subplots(2, 1, figsize=(6, 4.2), dpi=100, sharex=True)
    ax[0].plot(ts[sel] * 1e6, y[sel] * 1e3, lw=0.8)
    ax[0].set_ylabel("OUT (mV, diff.)")
    ax[0].grid(True, alpha=0.3)
    ax[1].step(ts[sel] * 1e6, code[sel], where="post", lw=0.8)
    ax[1].set_ylabel("trim code")
    ax[1].set_xlabel("time (us)")
    ax[1].grid(True, alpha=0.3)
    ax[0].set_title("gailad start-up calibration, %s" % label, fontsize=9)
    plt.tight_layout()
    plt.savefig(out)
    plt.close()


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    os.makedirs(os.path.join(ROOT, "docs", "img"), exist_ok=True)
    try:
        response(argv[0], argv[2], os.path.join(ROOT, "docs", "img", "response.png"))
        calibration(argv[1], argv[2], os.path.join(ROOT, "docs", "img", "calibration.png"))
    except measure.MeasureError as e:
        print("plots.py: %s" % e, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
