#!/usr/bin/env python3
"""Measurements on the real-number model's records and on the model bench's transistor run.

    read_record(path)                 the model's tone record ("k vin vout" lines, '#' comments)
    model_gain_db(rec, f, fs)         tone gain, output over input, single-bin DFT (whole periods)
    tran_gain_db(run_dir, vddh)       the transistor filter's gain at 500 kHz (model_filter.data)
    spectrum_db(y)                    one-sided power spectrum of a coherent record, dB
    sfdr_db(y, f, fs)                 (fundamental over the largest other bin, DC excluded, in dB;
                                      that bin)
    read_params_file(path)            a model parameter file (name value lines), for checks

Every function refuses a missing file, a garbled line, a record that does not hold whole periods,
or a tone that is absent, with ModelMeasureError (exit status 1 from the benches): nothing is
printed as a figure then.
"""
import math
import os
import re
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import measure  # noqa: E402


class ModelMeasureError(Exception):
    pass


NUM = re.compile(r"^[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?$")


def read_record(path):
    """The model's record: {'k': ints, 'vin': V, 'vout': V}, at least 8 lines, k consecutive."""
    if not os.path.isfile(path):
        raise ModelMeasureError("record not found: %s" % path)
    ks, xs, ys = [], [], []
    with open(path, encoding="utf-8", errors="replace") as f:
        for i, line in enumerate(f, 1):
            s = line.split("#", 1)[0].split()
            if not s:
                continue
            if len(s) != 3 or not all(NUM.match(p) for p in s):
                raise ModelMeasureError("%s line %d: not 'k vin vout': %r" % (path, i, line.strip()))
            k, x, y = int(float(s[0])), float(s[1]), float(s[2])
            if not (math.isfinite(x) and math.isfinite(y)):
                raise ModelMeasureError("%s line %d: not finite" % (path, i))
            ks.append(k)
            xs.append(x)
            ys.append(y)
    if len(ks) < 8:
        raise ModelMeasureError("record %s has %d samples, too few" % (path, len(ks)))
    k = np.array(ks)
    if not np.all(np.diff(k) == 1):
        raise ModelMeasureError("record %s: sample numbers are not consecutive" % path)
    return {"k": k, "vin": np.array(xs), "vout": np.array(ys)}


def tone(y, f, fs):
    try:
        return measure.tone(np.asarray(y, dtype=float), 1.0 / fs, f)
    except measure.MeasureError as e:
        raise ModelMeasureError(str(e))


def model_gain_db(rec, f, fs):
    """Gain of tone f in dB: |DFT(vout)| / |DFT(vin)| over the whole record."""
    a_in = tone(rec["vin"], f, fs)
    a_out = tone(rec["vout"], f, fs)
    if abs(a_in) == 0.0:
        raise ModelMeasureError("no input tone at %.6g Hz" % f)
    if abs(a_out) == 0.0:
        raise ModelMeasureError("no output tone at %.6g Hz" % f)
    return 20.0 * math.log10(abs(a_out) / abs(a_in))


def tran_gain_db(run_dir, vddh, name="model_filter.data"):
    """The transistor filter's gain at f_b over t_m0..t_m1 (from the deck's .param line)."""
    try:
        p = measure.read_params(os.path.join(run_dir, "deck_filter.sp"))
        data = measure.read_wrdata(os.path.join(run_dir, name))
        t = measure.col(data, "time")
        t_s = measure.end_of_phi2(t, measure.col(data, "phi2"), vddh)
        ts = measure.sample_period(t_s)
        out = measure.sample(t, measure.col(data, "outd"), t_s)
        inp = measure.sample(t, measure.col(data, "ind"), t_s)
        f_b, t0, t1 = measure.need(p, "f_b", "t_m0", "t_m1")
        return measure.tone_gain_db(t_s, out, inp, f_b, t0, t1, ts)
    except measure.MeasureError as e:
        raise ModelMeasureError(str(e))


def spectrum_db(y):
    """One-sided power spectrum (dB, any reference) of a record, rectangular window, bins 0..N/2."""
    y = np.asarray(y, dtype=float)
    if y.ndim != 1 or len(y) < 8 or not np.all(np.isfinite(y)):
        raise ModelMeasureError("spectrum needs a finite record of at least 8 samples")
    p = np.abs(np.fft.rfft(y)) ** 2
    return 10.0 * np.log10(np.maximum(p, 1e-300))


def sfdr_db(y, f, fs):
    """SFDR of tone f in a coherent record y (sampled at fs): the fundamental's bin over the largest
    other bin, DC (bin 0) excluded. The record must hold a whole number of periods of f."""
    y = np.asarray(y, dtype=float)
    n = len(y)
    cycles = f * n / fs
    if n < 8 or abs(cycles - round(cycles)) > 1e-6 or round(cycles) < 1:
        raise ModelMeasureError("record of %d samples holds %.6f periods of %.6g Hz, not a whole number"
                                % (n, cycles, f))
    k0 = int(round(cycles))
    if k0 >= n // 2:
        raise ModelMeasureError("tone at or above half the sample rate")
    s = spectrum_db(y)
    masked = s.copy()
    masked[0] = -np.inf
    masked[k0] = -np.inf
    spur = int(np.argmax(masked))
    if not s[k0] > masked[spur]:
        raise ModelMeasureError("the tone's bin is not the largest: no tone at %.6g Hz" % f)
    return float(s[k0] - masked[spur]), spur


def read_params_file(path):
    """A model parameter file: {name: value}; a garbled line or a repeated name is refused."""
    if not os.path.isfile(path):
        raise ModelMeasureError("parameter file not found: %s" % path)
    out = {}
    with open(path, encoding="utf-8", errors="replace") as f:
        for i, line in enumerate(f, 1):
            s = line.split("#", 1)[0].split()
            if not s:
                continue
            if len(s) != 2 or not NUM.match(s[1]):
                raise ModelMeasureError("%s line %d: not 'name value': %r" % (path, i, line.strip()))
            if s[0] in out:
                raise ModelMeasureError("%s line %d: %s given twice" % (path, i, s[0]))
            out[s[0]] = float(s[1])
    return out
