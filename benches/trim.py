#!/usr/bin/env python3
"""gailad trim bench measurement: span, LSB and supply shift of the trim at OUT.

    python3 benches/trim.py [RUN_DIR]

RUN_DIR defaults to $SIGNOFF_DIR. benches/trim.sp prints the DAC's differential current
i_p - i_n (nA) at codes 0, 64 and 127 at VDD = 1.08 and 1.32 V, V_ref, and the capacitance of one
unit capacitor of the integrators' square at this corner (c_unit_ff); its log is RUN_DIR/run.log.
The current is referred to OUT through design/ladder.py's transresistance for C_u = 5 units:

    OUT = -R_t (i_p - i_n),   R_t = (1 - C_u/(2 C1)) / (2 f_s C_u)

(a current into SUMP lowers OUTP, so code 0 gives the most positive OUT, code 127 the most
negative). Figures:
    lsb_mv            (OUT(0) - OUT(127)) / 127, the larger of the two supplies
    span_mv           the smaller reach from code 64, OUT(0) - OUT(64) or OUT(64) - OUT(127), the
                      smaller of the two supplies
    supply_shift_mv   |OUT(VDD 1.32) - OUT(VDD 1.08)| at codes 0, 64 and 127, the worst

The unit probe's square in the deck must be the DAC's C_ref square (cells in RUN_DIR), else the
figures would be referred to the wrong C_u. Any missing line or file, a garbled number, a code
order that runs the wrong way, or a segment that had not settled stops with exit status 1 and
prints no figure.
"""
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "design"))
import ladder  # noqa: E402

NAMES = ("i_c0_lo_na", "i_c64_lo_na", "i_c127_lo_na", "i_c0_hi_na", "i_c64_hi_na", "i_c127_hi_na",
         "i_c127_early_na", "i_c0_step_na", "vref_lo_v", "vref_hi_v", "c_unit_ff")
# a segment one microsecond before its measured one must agree within this share of an LSB
SETTLE_LSB = 0.05


class TrimError(Exception):
    pass


def read_figures(text):
    """The deck's 'name = number' lines; a name printed twice with different values is refused."""
    out = {}
    for line in text.splitlines():
        m = re.match(r"^\s*([a-z0-9_]+)\s*=\s*(\S+)\s*$", line.strip().lower())
        if not m or m.group(1) not in NAMES:
            continue
        try:
            v = float(m.group(2))
        except ValueError:
            raise TrimError("%s: not a number: %r" % (m.group(1), m.group(2)))
        if v != v or v in (float("inf"), float("-inf")):
            raise TrimError("%s is not finite" % m.group(1))
        if m.group(1) in out and out[m.group(1)] != v:
            raise TrimError("%s printed twice with different values" % m.group(1))
        out[m.group(1)] = v
    missing = [n for n in NAMES if n not in out]
    if missing:
        raise TrimError("run.log lacks %s" % ", ".join(missing))
    return out


def cap_square(text, pattern):
    """(w, l) in um of the cap_cmim instance whose line matches pattern (a regex on the name)."""
    for line in text.lower().splitlines():
        if re.match(pattern, line.strip()) and "cap_cmim" in line:
            w = re.search(r"\bw\s*=\s*([0-9.]+)u\b", line)
            l_ = re.search(r"\bl\s*=\s*([0-9.]+)u\b", line)
            if not (w and l_):
                raise TrimError("cannot read w and l of %r" % line.strip())
            return float(w.group(1)), float(l_.group(1))
    raise TrimError("no cap_cmim line matching %r" % pattern)


def check_unit(run_dir):
    """The deck's unit probe XCU has the square of the DAC's C_ref (XCr in gailad_dac_sc)."""
    deck = os.path.join(run_dir, "run.sp")
    if not os.path.isfile(deck):
        raise TrimError("deck not found: %s" % deck)
    text = open(deck, encoding="utf-8", errors="replace").read()
    cells = text
    for name in os.listdir(run_dir):
        if name.endswith(".spice"):
            cells += "\n" + open(os.path.join(run_dir, name), encoding="utf-8", errors="replace").read()
    probe = cap_square(text, r"^xcu\s")
    cref = cap_square(cells, r"^xcr\s")
    if probe != cref:
        raise TrimError("unit probe %s um is not C_ref's square %s um" % (probe, cref))
    return probe


def figures(f, fs=ladder.FS):
    """Span, LSB and supply shift (mV at OUT) from the deck's figures."""
    c_unit = f["c_unit_ff"] * 1e-15
    if not (1e-15 < c_unit < 1e-12):
        raise TrimError("unit capacitance %.4g fF is not plausible" % f["c_unit_ff"])
    cu = ladder.CU_UNITS * c_unit
    rt = ladder.dac_transresistance(cu, fs=fs)
    out = {k: -rt * f[k] * 1e-9 * 1e3 for k in f if k.startswith("i_c")}    # mV at OUT
    res = {"r_t_kohm": rt / 1e3, "c_u_ff": cu * 1e15, "vref_lo_v": f["vref_lo_v"], "vref_hi_v": f["vref_hi_v"]}
    lsbs, spans = [], []
    for sup in ("lo", "hi"):
        o0, o64, o127 = (out["i_c%d_%s_na" % (c, sup)] for c in (0, 64, 127))
        if not (o0 > o64 > o127):
            raise TrimError("VDD %s: OUT at codes 0, 64, 127 is %.4g, %.4g, %.4g mV: not in order "
                            "(code 0 must give the most positive OUT)" % (sup, o0, o64, o127))
        lsb = (o0 - o127) / 127.0
        span = min(o0 - o64, o64 - o127)
        res["lsb_%s_mv" % sup] = lsb
        res["span_%s_mv" % sup] = span
        res["mid_%s_lsb" % sup] = o64 / lsb
        lsbs.append(lsb)
        spans.append(span)
    res["lsb_mv"] = max(lsbs)
    res["span_mv"] = min(spans)
    lsb = min(lsbs)
    early = abs(out["i_c127_early_na"] - out["i_c127_hi_na"])
    if early > SETTLE_LSB * lsb:
        raise TrimError("code 127 at 1.32 V still moving after the supply step: %.4g mV in 1 us" % early)
    shifts = {
        "shift_c127_mv": out["i_c127_hi_na"] - out["i_c127_lo_na"],
        "shift_c64_mv": out["i_c64_hi_na"] - out["i_c64_lo_na"],
        "shift_c0_mv": out["i_c0_step_na"] - out["i_c0_hi_na"],
    }
    res.update(shifts)
    res["supply_shift_mv"] = max(abs(v) for v in shifts.values())
    return res


def measure(run_dir):
    log = os.path.join(run_dir, "run.log")
    if not os.path.isfile(log):
        raise TrimError("log not found: %s" % log)
    f = read_figures(open(log, encoding="utf-8", errors="replace").read())
    w, l_ = check_unit(run_dir)
    res = figures(f)
    res["c_unit_w_um"] = w
    return res


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    run_dir = argv[0] if argv else os.environ.get("SIGNOFF_DIR", "")
    if not run_dir:
        print("trim.py: no RUN_DIR and no $SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        res = measure(run_dir)
    except (TrimError, OSError, ValueError) as e:
        print("trim.py: %s" % e, file=sys.stderr)
        return 1
    for k, v in res.items():
        print("%s = %.6g" % (k, v))
    return 0


if __name__ == "__main__":
    sys.exit(main())
