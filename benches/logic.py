#!/usr/bin/env python3
"""gailad logic bench (command bench, runs once): the calibration logic in Icarus.

Compiles rtl/gailad_cal.sv with two benches and runs them:
  tests/logic/tb_gailad_cal_reset.sv  every output known through reset and after -> unknown_outputs
  tests/logic/tb_gailad_cal_unit.sv   instant-plant searches (half-LSB residual, ERR, DONE time)
                                      -> unit_checks, unit_failures
The specification's self-checking bench around the real-number model is not built yet, so no
`failures` figure is printed here. A compile error, a crash, a time-out or a missing or garbled
result line exits 1 with no figure.
"""
import os
import re
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RTL = [os.path.join(ROOT, "rtl", "gailad_cal.sv")]


class LogicError(Exception):
    pass


def run_bench(tb, workdir, timeout=120):
    vvp = os.path.join(workdir, os.path.basename(tb) + ".vvp")
    c = subprocess.run(["iverilog", "-g2012", "-o", vvp, tb] + RTL, capture_output=True, text=True,
                       timeout=timeout)
    if c.returncode != 0:
        raise LogicError("iverilog failed on %s: %s" % (tb, c.stderr.strip()[:400]))
    r = subprocess.run(["vvp", "-n", vvp], capture_output=True, text=True, timeout=timeout)
    if r.returncode != 0:
        raise LogicError("vvp failed on %s: %s" % (tb, r.stderr.strip()[:400]))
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


def main():
    workdir = os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="gailad_logic_")
    os.makedirs(workdir, exist_ok=True)
    try:
        reset = run_bench(os.path.join(ROOT, "tests", "logic", "tb_gailad_cal_reset.sv"), workdir)
        unknown = figure(reset, "unknown_outputs")
        closing_counts(reset)
        unit = run_bench(os.path.join(ROOT, "tests", "logic", "tb_gailad_cal_unit.sv"), workdir)
        passed, failed = closing_counts(unit)
    except (LogicError, subprocess.TimeoutExpired, OSError) as e:
        print("logic.py: %s" % e, file=sys.stderr)
        return 1
    print("simulated: rtl/gailad_cal.sv in Icarus (reset bench, instant-plant unit bench)")
    print("unknown_outputs = %d" % unknown)
    print("unit_checks = %d" % (passed + failed))
    print("unit_failures = %d" % failed)
    return 0


if __name__ == "__main__":
    sys.exit(main())
