#!/usr/bin/env python3
"""DR-3 calibration sweep on the real-number model (`make sweep`, outside CI).

1. The OTA's input-offset spread: the model bench's offset deck (the OTA in unity DC feedback,
   benches/model.py) at tt with the kit's mismatch models (mos_tt_mismatch), seeds 1..N_OTA.
2. N parts drawn with a fixed seed from the mismatch figures, around model/params_tt.txt:
     vos_1..3    normal, the mean and spread of step 1
     cerr_*      normal, cap_cmim 1 %/sqrt(area in um2) a unit (kit notes): 0.133 % for the 7.5 um
                 square, over sqrt(units) for each branch and integrating capacitor
     dac_inl_bk  normal, 2.5 % a unit current cell (cells/gailad_dac.sp), sqrt(2^k) cells: bit k's
                 weight error 0.025 sqrt(2^k) LSB
     dac_dither_lsb  1 unit: 2.5 %
     dac_lsb_v   the 96-unit master (0.26 %) and the one-unit C_ref (0.13 %): 0.29 %
     cmp_vos     normal, 3.33 mV (the architecture's comparator offset, 10 mV at 3 sigma)
     cmp_noise_vrms  --noise (default 188.4 uVrms: the noise bench's out_noise_uvrms at tt, run C)
   and the model's own seed for the decisions. Each part runs rtl/gailad_cal.sv around the model
   (model/tb_cal.sv): DONE, ERR, the final code, the calibration time and the offset after.
3. Cases: a reset in the middle of each search, an offset outside the span (ERR), and a
   calibration with a 0.3 V peak 100 kHz tone at the input.

Writes build/sweep/parts_TAG.csv and prints a summary: yield against 1.5 mV (a part passes with DONE,
no ERR and |offset after| <= 1.5 mV), the worst part and its draws, and the cases. Exits 1 if a
run fails to give its result line.
"""
import argparse
import csv
import math
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import model  # noqa: E402
import model_measure as mm  # noqa: E402

OUT = os.path.join(ROOT, "build", "sweep")
UNIT_SIGMA = 0.01 / math.sqrt(7.5 * 7.5)
CELL_SIGMA = 0.025
LSB_SIGMA = math.sqrt((CELL_SIGMA / math.sqrt(96)) ** 2 + UNIT_SIGMA ** 2)
CMP_SIGMA = 10e-3 / 3
LIMIT_MV = 1.5


class SweepError(Exception):
    pass


def header(seed):
    pdk = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice", "models")
    libs = [("cornerMOSlv.lib", "mos_tt_mismatch"), ("cornerMOShv.lib", "mos_tt_mismatch"),
            ("cornerRES.lib", "res_typ"), ("cornerCAP.lib", "cap_typ"), ("cornerHBT.lib", "hbt_typ"),
            ("cornerDIO.lib", "dio_tt")]
    lines = ["* tt with mismatch, seed %d" % seed]
    lines += [".lib %s %s" % (os.path.join(pdk, f), s) for f, s in libs]
    lines += [".option seed=%d" % seed, ".temp 27", ".param vdd=1.2", ".param vddh=3.3"]
    return "\n".join(lines) + "\n"


def ota_offsets(n, workdir):
    os.environ.setdefault("PDK_ROOT", "/opt/pdk")
    model.spiceinit(workdir)
    out = []
    for s in range(1, n + 1):
        deck = os.path.join(workdir, "ota_offset_%d.sp" % s)
        open(deck, "w").write("* OTA offset with mismatch, seed %d\n%s.include %s\n%s\n.end\n" % (
            s, header(s), os.path.join(ROOT, "cells", "gailad_ota.sp"), model.OFFSET_BODY))
        r = subprocess.run(["ngspice", "-b", deck], cwd=workdir, capture_output=True, text=True, timeout=300)
        log = r.stdout + r.stderr
        m = re.findall(r"^vos_v\s*=\s*([-+0-9.eE]+)\s*$", log, re.M)
        if r.returncode != 0 or len(m) != 1 or re.search(r"^Error", log, re.M):
            raise SweepError("OTA offset deck, seed %d, failed" % s)
        out.append(float(m[0]))
    return np.array(out)


def compile_cal(workdir):
    exe = os.path.join(workdir, "tb_cal.vvp")
    srcs = [os.path.join(ROOT, "model", "gailad_model.sv"), os.path.join(ROOT, "model", "tb_cal.sv"),
            os.path.join(ROOT, "rtl", "gailad_cal.sv")]
    r = subprocess.run(["iverilog", "-g2012", "-o", exe, "-s", "tb_cal"] + srcs, capture_output=True, text=True)
    if r.returncode != 0:
        raise SweepError("iverilog: %s" % (r.stdout + r.stderr))
    return exe


RESULT = re.compile(r"result done=(\d) err=(\d) code=(\d+) dither=(\d) cycles=(\d+) "
                    r"before_mv=(\S+) after_mv=(\S+)")


def run_part(exe, params_path, seed, extra=()):
    r = subprocess.run(["vvp", "-n", exe, "+params=" + params_path, "+seed=%d" % seed] + list(extra),
                       capture_output=True, text=True, timeout=120)
    m = RESULT.search(r.stdout)
    if r.returncode != 0 or not m or "FATAL" in r.stdout:
        raise SweepError("part with seed %d: no result (%s)" % (seed, (r.stdout + r.stderr)[-300:]))
    return {"done": int(m.group(1)), "err": int(m.group(2)), "code": int(m.group(3)),
            "dither": int(m.group(4)), "cycles": int(m.group(5)), "before_mv": float(m.group(6)),
            "after_mv": float(m.group(7))}


def write_params(path, p):
    with open(path, "w") as f:
        f.write("# a part of the DR-3 sweep (scripts/model_sweep.py), drawn around model/params_tt.txt\n")
        for n in model.PARAM_ORDER:
            f.write("%s %.12g\n" % (n, p[n]))


BRANCH_UNITS = {"c1": "c1_units", "l2": "l2_units", "c3": "c3_units"}


def draw(base, rng, mean_vos, sigma_vos, noise):
    p = dict(base)
    for k in (1, 2, 3):
        p["vos_%d" % k] = base["vos_%d" % k] + rng.normal(mean_vos, sigma_vos)
    for b in ("c1", "l2", "c3", "1vin", "1v1", "1v2", "2v1", "2v3", "3v2", "3v3"):
        units = base[BRANCH_UNITS[b]] if b in BRANCH_UNITS else base["cu_units"]
        p["cerr_" + b] = base["cerr_" + b] + rng.normal(0.0, UNIT_SIGMA / math.sqrt(units))
    for k in range(7):
        p["dac_inl_b%d" % k] = base["dac_inl_b%d" % k] + rng.normal(0.0, CELL_SIGMA * math.sqrt(2 ** k))
    p["dac_dither_lsb"] = base["dac_dither_lsb"] * (1.0 + rng.normal(0.0, CELL_SIGMA))
    p["dac_lsb_v"] = base["dac_lsb_v"] * (1.0 + rng.normal(0.0, LSB_SIGMA))
    p["cmp_vos"] = base["cmp_vos"] + rng.normal(0.0, CMP_SIGMA)
    p["cmp_noise_vrms"] = noise
    return p


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--parts", type=int, default=1000)
    ap.add_argument("--ota-seeds", type=int, default=40)
    ap.add_argument("--noise", type=float, default=188.4e-6, help="decision noise, V rms a strobe at OUT")
    ap.add_argument("--seed", type=int, default=2026)
    ap.add_argument("--tag", default="noise_bench", help="name of the parts file: build/sweep/parts_TAG.csv")
    a = ap.parse_args(argv)
    try:
        os.makedirs(OUT, exist_ok=True)
        base = mm.read_params_file(os.path.join(ROOT, "model", "params_tt.txt"))
        if set(base) != set(model.PARAM_ORDER):
            raise SweepError("model/params_tt.txt does not hold every parameter")
        vos = ota_offsets(a.ota_seeds, OUT)
        sigma_vos = float(np.std(vos, ddof=1))
        print("ota offset: %d mismatch seeds, mean %.3f mV, sigma %.3f mV, extremes %.3f, %.3f mV"
              % (len(vos), vos.mean() * 1e3, sigma_vos * 1e3, vos.min() * 1e3, vos.max() * 1e3))
        exe = compile_cal(OUT)
        rng = np.random.default_rng(a.seed)
        rows = []
        pp = os.path.join(OUT, "part.txt")
        for i in range(a.parts):
            p = draw(base, rng, float(vos.mean()), sigma_vos, a.noise)
            write_params(pp, p)
            r = run_part(exe, pp, seed=1000 + i)
            r.update({"part": i, "vos_1_mv": p["vos_1"] * 1e3, "vos_2_mv": p["vos_2"] * 1e3,
                      "vos_3_mv": p["vos_3"] * 1e3, "cmp_vos_mv": p["cmp_vos"] * 1e3,
                      "lsb_mv": p["dac_lsb_v"] * 1e3})
            rows.append(r)
        keys = list(rows[0].keys())
        with open(os.path.join(OUT, "parts_%s.csv" % a.tag), "w", newline="") as f:
            w = csv.DictWriter(f, fieldnames=keys)
            w.writeheader()
            w.writerows(rows)
        after = np.array([r["after_mv"] for r in rows])
        before = np.array([r["before_mv"] for r in rows])
        ok = [r["done"] == 1 and r["err"] == 0 and abs(r["after_mv"]) <= LIMIT_MV for r in rows]
        worst = max(rows, key=lambda r: abs(r["after_mv"]))
        print("parts: %d (seed %d), decision noise %.1f uVrms a strobe" % (len(rows), a.seed, a.noise * 1e6))
        print("yield against %.1f mV: %d of %d (%.2f %%)" % (LIMIT_MV, sum(ok), len(rows), 100.0 * sum(ok) / len(rows)))
        print("offset after: mean %.4f mV, sigma %.4f mV, |max| %.4f mV; 3 sigma about the mean %.4f mV"
              % (after.mean(), after.std(ddof=1), np.abs(after).max(), abs(after.mean()) + 3 * after.std(ddof=1)))
        print("offset before (code 64): sigma %.3f mV, |max| %.3f mV" % (before.std(ddof=1), np.abs(before).max()))
        print("ERR raised: %d; DONE missing: %d; cycles %d to %d" % (
            sum(r["err"] for r in rows), sum(1 - r["done"] for r in rows),
            min(r["cycles"] for r in rows), max(r["cycles"] for r in rows)))
        print("worst part: %s" % ", ".join("%s %s" % (k, ("%.4f" % v) if isinstance(v, float) else v)
                                          for k, v in worst.items()))
        # ---- cases, on the nominal file with the sweep's noise
        p = dict(base)
        p["cmp_noise_vrms"] = a.noise
        p["cmp_vos"] = 5e-3
        p["vos_1"] = 2e-3
        write_params(pp, p)
        ref = run_part(exe, pp, 1)
        print("case reference (vos_1 2 mV, cmp_vos 5 mV): %s" % ref)
        for c in (100, 200, 260):
            r = run_part(exe, pp, 1, ["+rst_again=%d" % c])
            print("case reset %d cycles after release, for 3 cycles: %s" % (c, r))
        r = run_part(exe, pp, 1, ["+tone_v=0.3", "+tone_hz=100e3", "+skip=100"])
        print("case 0.3 V peak 100 kHz at the input through the calibration (offset averaged from 100 "
              "periods after DONE, over 2 whole periods of the tone): %s" % r)
        for v3 in (0.05, -0.05):
            q = dict(p)
            q["vos_3"] = v3
            write_params(pp, q)
            r = run_part(exe, pp, 1)
            print("case offset outside the span (vos_3 %+.0f mV): %s" % (v3 * 1e3, r))
    except (SweepError, model.ModelBenchError, mm.ModelMeasureError, OSError) as e:
        print("model_sweep.py: %s" % e, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
