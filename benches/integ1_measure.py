#!/usr/bin/env python3
"""INTEG1's transfer coefficient a1 from the settling staircase of benches/integ1.sp.

    python3 benches/integ1_measure.py [RUN_DIR]     RUN_DIR defaults to $SIGNOFF_DIR

Reads RUN_DIR/run.sp (the deck that ran: .param vin, t0, tper, nsamp) and RUN_DIR/integ1.data
(ngspice wrdata: time, d1 = V1P - V1N, di = INP - INN, cm1). The input and V1 are sampled at
t0 + k*tper (the end of each phi2, when V1 holds): k = 0 before the input steps, k = 1 after it
and before V1's first transfer, then one transfer a sample. With V2 at zero, V1(n+1) = V1(n) + a1*(Vin - V1(n)); the steps
d(n) = V1(n+1) - V1(n) then fall by r = 1 - a1 each period, offset or not. a1 is 1 - r, r the
least-squares slope of log d(n) over the first steps that exceed 2% of the input (the later
ones are too small to read). Prints a1_meas, a1_first (the first step over the input, which also
holds the OTA's finite gain), vin_v and a1_err_pct = (a1 - 5/16)/(5/16)*100.

A missing or garbled file, a step against the input's sign, a staircase that does not decay, or
fewer than 3 readable steps stops with exit status 1, and prints no figure.
"""
import math
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
from measure import MeasureError, need, read_params, read_wrdata  # noqa: E402

A1_DESIGN = 5 / 16


def sample(t, y, at):
    """y linearly interpolated at time `at`; at must lie inside t."""
    if not t or at < t[0] or at > t[-1]:
        raise MeasureError("sample time %.4g s outside the simulated %s" % (at, "window" if t else "(empty) data"))
    lo, hi = 0, len(t) - 1
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if t[mid] <= at:
            lo = mid
        else:
            hi = mid
    if t[hi] == t[lo]:
        return y[lo]
    return y[lo] + (y[hi] - y[lo]) * (at - t[lo]) / (t[hi] - t[lo])


def staircase_a1(v1, vin, floor=0.02):
    """(a1 from the decay of the steps, a1 from the first step) of the samples v1 after a step vin."""
    if not vin or not math.isfinite(vin):
        raise MeasureError("input step is zero or not a number")
    if len(v1) < 4 or not all(math.isfinite(v) for v in v1):
        raise MeasureError("fewer than 4 samples of V1, or a sample that is not a number")
    # the first sample is V1 before its first transfer; the steps follow
    steps = [b - a for a, b in zip(v1, v1[1:])]
    if steps[0] / vin <= 0:
        raise MeasureError("V1's first step (%.4g V) is against the input step (%.4g V)" % (steps[0], vin))
    used = []
    for d in steps:
        if abs(d) <= floor * abs(vin):
            break
        if d / vin <= 0:
            raise MeasureError("V1 steps against the input (%.4g V): no damped staircase" % d)
        used.append(abs(d))
    if len(used) < 3:
        raise MeasureError("only %d steps above %.0f%% of the input: no staircase to fit" % (len(used), floor * 100))
    xs = list(range(len(used)))
    ys = [math.log(d) for d in used]
    xm, ym = sum(xs) / len(xs), sum(ys) / len(ys)
    slope = sum((x - xm) * (y - ym) for x, y in zip(xs, ys)) / sum((x - xm) ** 2 for x in xs)
    r = math.exp(slope)
    if not 0 < r < 1:
        raise MeasureError("the steps do not decay (ratio %.4g a period)" % r)
    return 1 - r, steps[0] / vin


def measure(run_dir):
    params = read_params(os.path.join(run_dir, "run.sp"))
    t0, tper, nsamp = need(params, "t0", "tper", "nsamp")
    vin_set = need(params, "vin")
    data = read_wrdata(os.path.join(run_dir, "integ1.data"))
    for name in ("time", "d1", "di"):
        if name not in data:
            raise MeasureError("integ1.data has no column %s" % name)
    t, d1, di = (list(data[name]) for name in ("time", "d1", "di"))
    times = [t0 + k * tper for k in range(int(nsamp))]
    # times[0]: before the input steps; times[1]: after it, before V1's first transfer
    v1 = [sample(t, d1, x) for x in times[1:]]
    vin = sample(t, di, times[1]) - sample(t, di, times[0])
    if abs(vin - vin_set) > 0.05 * abs(vin_set):
        raise MeasureError("the input stepped by %.4g V, not the deck's vin = %.4g V" % (vin, vin_set))
    a1, a1_first = staircase_a1(v1, vin)
    return {"a1_meas": a1, "a1_first": a1_first, "vin_v": vin,
            "a1_err_pct": (a1 - A1_DESIGN) / A1_DESIGN * 100}


def main(argv):
    run_dir = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "")
    if not run_dir:
        print("integ1_measure: no run folder (argument or $SIGNOFF_DIR)", file=sys.stderr)
        return 1
    try:
        figures = measure(run_dir)
    except (MeasureError, ValueError, OSError) as error:
        print("integ1_measure: FAIL: %s" % error, file=sys.stderr)
        return 1
    for name, value in figures.items():
        print("%s = %.6g" % (name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
