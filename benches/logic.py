#!/usr/bin/env python3
"""gailad logic bench (command bench, runs once): the calibration logic in Icarus.

Compiles rtl/gailad_cal.sv with three benches and runs them:
  tests/logic/tb_gailad_cal_reset.sv  every output known through reset and after -> unknown_outputs
  tests/logic/tb_gailad_cal_unit.sv   instant-plant searches (half-LSB residual, ERR, DONE time)
                                      -> unit_checks, unit_failures
  tests/logic/tb_gailad_cal_model.sv  the self-checking bench around the real-number model
                                      model/gailad_model.sv, one run a case -> failures
Each case in tests/cases/logic/*.txt is a short list of 'name value' overrides of the model's
default parameter file model/params_tt.txt, and 'expect_err 0|1', the bench's own line (not passed
to the model). Every case is checked for
  - no model period begun with TRIM, DITHER or CAL unknown (the model's unknown_periods);
  - DONE within 1000 cycles of reset release, and cal_cycles <= 480 (the specification's row);
  - ERR as the case expects;
  - without ERR: the final code within half an LSB plus the noise term of the null, the code at
    which OUT is zero: |OUT| with the final code applied (CAL = 1, the 8 periods before DONE) at most
    (0.5 + 3 cmp_noise_vrms / sqrt(5) / dac_lsb_v) LSB; the noise term is the offset budget's
    decision noise after the 5-strobe majority at 3 sigma (0.40 mV for 0.3 mV rms a strobe);
  - with ERR and the offset before calibration outside the span: the code at the end of the span
    on the offset's side.
failures is the number of cases with a failed check; each is listed by name. A compile error, a
crash, a time-out, a missing file or a missing or garbled line exits 1 with no figure.
"""
import glob
import math
import os
import re
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RTL = [os.path.join(ROOT, "rtl", "gailad_cal.sv")]
MODEL = os.path.join(ROOT, "model", "gailad_model.sv")
DEFAULT_PARAMS = os.path.join(ROOT, "model", "params_tt.txt")
CASES = os.path.join(ROOT, "tests", "cases", "logic")
MODEL_TB = os.path.join(ROOT, "tests", "logic", "tb_gailad_cal_model.sv")

CAL_CYCLES_MAX = 480          # the specification's calibration time, CLK cycles
CODE_MAX = 127                # 7-bit trim
BENCH_KEYS = ("expect_err",)  # a case's own lines, not model parameters
SEED = 1                      # the comparator noise's seed, the same for every case


class LogicError(Exception):
    pass


def run_bench(tb, workdir, extra_sources=(), plusargs=(), timeout=120, vvp=None):
    """Compile tb with the RTL (unless vvp is given, compiled already) and run it; its stdout."""
    if vvp is None:
        vvp = os.path.join(workdir, os.path.basename(tb) + ".vvp")
        c = subprocess.run(["iverilog", "-g2012", "-o", vvp, tb] + RTL + list(extra_sources),
                           capture_output=True, text=True, timeout=timeout)
        if c.returncode != 0:
            raise LogicError("iverilog failed on %s: %s" % (tb, c.stderr.strip()[:400]))
    r = subprocess.run(["vvp", "-n", vvp] + list(plusargs), capture_output=True, text=True,
                       timeout=timeout)
    if r.returncode != 0:
        raise LogicError("vvp failed on %s: %s" % (tb, (r.stderr + r.stdout).strip()[-400:]))
    return r.stdout


def closing_counts(text):
    """(passed, failed) from the closing line 'N passed, M failed'; exactly one such line."""
    m = re.findall(r"^(\d+) passed, (\d+) failed$", text, re.M)
    if len(m) != 1:
        raise LogicError("expected one closing line 'N passed, M failed', found %d" % len(m))
    return int(m[0][0]), int(m[0][1])


def figure(text, name):
    m = re.findall(r"^%s = (\d+)$" % re.escape(name), text, re.M)
    if len(m) != 1:
        raise LogicError("expected one line '%s = N', found %d" % (name, len(m)))
    return int(m[0])


# ---- parameter and case files -------------------------------------------------------------

def read_pairs(path):
    """'name value' lines ('#' comments, blank lines) as a list of (name, float) in file order.
    A missing file, a line that is not one name and one number, or a name given twice fails."""
    if not os.path.isfile(path):
        raise LogicError("missing file %s" % path)
    pairs, seen = [], set()
    with open(path) as f:
        for n, raw in enumerate(f, 1):
            line = raw.split("#", 1)[0].strip()
            if not line:
                continue
            parts = line.split()
            if len(parts) != 2:
                raise LogicError("%s line %d is not 'name value': %r" % (path, n, raw.rstrip()))
            try:
                val = float(parts[1])
            except ValueError:
                raise LogicError("%s line %d: %r is not a number" % (path, n, parts[1]))
            if not math.isfinite(val):
                raise LogicError("%s line %d: %r is not finite" % (path, n, parts[1]))
            if parts[0] in seen:
                raise LogicError("%s line %d: %s given twice" % (path, n, parts[0]))
            seen.add(parts[0])
            pairs.append((parts[0], val))
    if not pairs:
        raise LogicError("%s holds no 'name value' line" % path)
    return pairs


def merge_case(defaults, case_pairs):
    """(parameters, expect_err): the defaults with the case's overrides. Every override must name
    a default parameter; expect_err (0 or 1) must be given."""
    params = dict(defaults)
    expect_err = None
    for name, val in case_pairs:
        if name == "expect_err":
            if val not in (0.0, 1.0):
                raise LogicError("expect_err must be 0 or 1, not %g" % val)
            expect_err = int(val)
        elif name not in params:
            raise LogicError("override of %s, which the default parameter file lacks" % name)
        else:
            params[name] = val
    if expect_err is None:
        raise LogicError("the case has no 'expect_err 0|1' line")
    return params, expect_err


def write_params(path, params):
    with open(path, "w") as f:
        f.write("# written by benches/logic.py: model/params_tt.txt with one case's overrides\n")
        for name, val in params.items():
            f.write("%s %.12g\n" % (name, val))


# ---- the model bench's output and its checks ----------------------------------------------

INT_KEYS = ("done", "err", "cal_cycles", "c1", "code_x2", "dither_irregular", "unknown_periods")
REAL_KEYS = ("vout_before_v", "vout_final_v", "vout_after_v")


def parse_observations(text):
    """The model bench's 'name = value' lines up to 'end'. Fails on an unknown, doubled or
    unparsed line, or without 'end' or 'done'. With done = 1 every line must be there."""
    obs, ended = {}, False
    for raw in text.splitlines():
        line = raw.strip()
        if not line:
            continue
        if line == "end":
            ended = True
            continue
        if ended:
            raise LogicError("a line after 'end': %r" % line)
        m = re.match(r"^(\w+) = (\S+)$", line)
        if not m:
            raise LogicError("unparsed line %r" % line)
        name, val = m.groups()
        if name in obs:
            raise LogicError("%s given twice" % name)
        try:
            if name in INT_KEYS:
                obs[name] = int(val)
            elif name in REAL_KEYS:
                obs[name] = float(val)
                if not math.isfinite(obs[name]):
                    raise ValueError
            else:
                raise LogicError("unknown line %r" % line)
        except ValueError:
            raise LogicError("garbled value in %r" % line)
    if not ended:
        raise LogicError("the bench's output has no 'end' line")
    for key in ("done", "err", "unknown_periods"):
        if key not in obs:
            raise LogicError("the bench's output has no '%s' line" % key)
    if obs["done"] == 1:
        need = ["cal_cycles", "c1", "vout_before_v", "vout_final_v", "vout_after_v"]
        missing = [k for k in need if k not in obs]
        if "code_x2" not in obs and "dither_irregular" not in obs:
            missing.append("code_x2")
        if missing:
            raise LogicError("done = 1 but no line for %s" % ", ".join(missing))
    return obs


def tolerance_lsb(params):
    """Half an LSB plus the noise term: 3 sigma of the comparator's decision noise after the
    5-strobe majority, in LSB."""
    lsb = params["dac_lsb_v"]
    if not lsb > 0:
        raise LogicError("dac_lsb_v must be positive, not %g" % lsb)
    return 0.5 + 3.0 * params["cmp_noise_vrms"] / math.sqrt(5.0) / lsb


def check_case(obs, params, expect_err):
    """(summary dict, list of misses) for one case's observations."""
    misses = []
    lsb = params["dac_lsb_v"]
    tol = tolerance_lsb(params)
    s = {"tol_lsb": tol}
    if obs["unknown_periods"] != 0:
        misses.append("the model saw TRIM, DITHER or CAL unknown in %d periods" % obs["unknown_periods"])
    if obs["done"] != 1:
        misses.append("DONE did not rise within 1000 cycles")
    if obs["err"] != expect_err:
        misses.append("ERR = %d, expected %d" % (obs["err"], expect_err))
    if obs["done"] != 1:
        return s, misses
    s["cycles"] = obs["cal_cycles"]
    if obs["cal_cycles"] > CAL_CYCLES_MAX:
        misses.append("cal_cycles %d > %d" % (obs["cal_cycles"], CAL_CYCLES_MAX))
    if "code_x2" not in obs:
        misses.append("DITHER neither toggles every cycle nor rests after DONE")
        return s, misses
    code = obs["code_x2"] / 2.0
    s["code"] = code
    s["c1"] = obs["c1"]
    s["c2"] = obs["code_x2"] - 1 - obs["c1"]
    s["before_mv"] = obs["vout_before_v"] * 1e3
    s["final_mv"] = obs["vout_final_v"] * 1e3
    s["after_mv"] = obs["vout_after_v"] * 1e3
    # a larger code drives OUT more negative: OUT = (null - code) LSB
    s["null_before"] = params["dac_mid"] + obs["vout_before_v"] / lsb
    s["null"] = code + obs["vout_final_v"] / lsb
    resid = obs["vout_final_v"] / lsb
    s["resid_lsb"] = resid
    if not expect_err:
        if abs(resid) > tol:
            misses.append("final code %.1f is %.3f LSB from the null %.3f (limit %.3f)"
                          % (code, -resid, s["null"], tol))
    else:
        nb = s["null_before"]
        if nb > CODE_MAX and code < CODE_MAX - 1:
            misses.append("offset above the span but final code %.1f" % code)
        if nb < 0 and code > 1:
            misses.append("offset below the span but final code %.1f" % code)
    return s, misses


def case_line(name, s, misses):
    if "code" in s:
        text = ("case %s: code %.1f (c1 %d, c2 %d, c1+c2 %s), %d cycles, before %+.3f mV, "
                "final %+.4f mV (%+.3f LSB, limit %.3f), after %+.4f mV"
                % (name, s["code"], s["c1"], s["c2"], "odd" if (s["c1"] + s["c2"]) % 2 else "even",
                   s["cycles"], s["before_mv"], s["final_mv"], s["resid_lsb"], s["tol_lsb"],
                   s["after_mv"]))
    else:
        text = "case %s: no final code" % name
    return text + (": MISS: " + "; ".join(misses) if misses else ": ok")


def model_cases(workdir, cases_dir=CASES, defaults_path=DEFAULT_PARAMS):
    """Run every case; (lines, names of the failing cases)."""
    for path in (MODEL, MODEL_TB):
        if not os.path.isfile(path):
            raise LogicError("missing file %s" % path)
    defaults = dict(read_pairs(defaults_path))
    for key in ("dac_lsb_v", "dac_mid", "cmp_noise_vrms"):
        if key not in defaults:
            raise LogicError("%s has no %s" % (defaults_path, key))
    files = sorted(glob.glob(os.path.join(cases_dir, "*.txt")))
    if not files:
        raise LogicError("no case in %s" % cases_dir)
    vvp = os.path.join(workdir, "tb_gailad_cal_model.vvp")
    c = subprocess.run(["iverilog", "-g2012", "-o", vvp, MODEL_TB] + RTL + [MODEL],
                       capture_output=True, text=True, timeout=120)
    if c.returncode != 0:
        raise LogicError("iverilog failed on the model bench: %s" % c.stderr.strip()[:400])
    lines, failed = [], []
    for path in files:
        name = os.path.splitext(os.path.basename(path))[0]
        params, expect_err = merge_case(defaults, read_pairs(path))
        pfile = os.path.join(workdir, "params_%s.txt" % name)
        write_params(pfile, params)
        out = run_bench(MODEL_TB, workdir, plusargs=["+params=" + pfile, "+seed=%d" % SEED],
                        vvp=vvp)
        obs = parse_observations(out)
        s, misses = check_case(obs, params, expect_err)
        lines.append(case_line(name, s, misses))
        if misses:
            failed.append(name)
    return lines, failed


def main():
    workdir = os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="gailad_logic_")
    os.makedirs(workdir, exist_ok=True)
    try:
        reset = run_bench(os.path.join(ROOT, "tests", "logic", "tb_gailad_cal_reset.sv"), workdir)
        unknown = figure(reset, "unknown_outputs")
        closing_counts(reset)
        unit = run_bench(os.path.join(ROOT, "tests", "logic", "tb_gailad_cal_unit.sv"), workdir)
        passed, failed = closing_counts(unit)
        lines, misses = model_cases(workdir)
    except (LogicError, subprocess.TimeoutExpired, OSError) as e:
        print("logic.py: %s" % e, file=sys.stderr)
        return 1
    print("simulated: rtl/gailad_cal.sv in Icarus (reset bench, instant-plant unit bench, "
          "model bench with model/gailad_model.sv, %d cases of tests/cases/logic/, seed %d)"
          % (len(lines), SEED))
    for line in lines:
        print(line)
    print("missed cases: %s" % (", ".join(misses) if misses else "none"))
    print("unknown_outputs = %d" % unknown)
    print("unit_checks = %d" % (passed + failed))
    print("unit_failures = %d" % failed)
    print("cases = %d" % len(lines))
    print("failures = %d" % len(misses))
    return 0


if __name__ == "__main__":
    sys.exit(main())
