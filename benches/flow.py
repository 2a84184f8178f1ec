#!/usr/bin/env python3
"""gailad flow bench (command bench, runs once): the calibration logic through the kit's stock
OpenROAD-flow-scripts (flow/run.sh: flow/config.mk, flow/gailad_cal.sdc), routed, timed at the
slow (1.08 V, 125 C) and fast (1.32 V, -40 C) corners with the SDC's 5 % derate.

Runs flow/run.sh in $SIGNOFF_DIR/flow (or build/flow), then reads the flow's reports:
  reports/.../6_finish.rpt   the stock final report: 'worst slack max' (setup) and the slack of
                             each path of 'report_checks -path_delay min' (hold)
  reports/.../6_corners.rpt  flow/run.sh's session on the routed design: the worst setup and hold
                             slack at each corner, and the power at typical (1.2 V, 25 C)
  logs/.../5_2_route.json    detailedroute__route__drc_errors, the detailed router's count
  reports/.../5_route_drc.rpt  the router's violation list, which must hold as many entries
  logs/.../6_report.json     finish__design__instance__area__stdcell
Prints setup_slack_ns and hold_slack_ns (the worse corner; each must agree with the stock report
within its 0.01 ns rounding), the slack at each corner, route_violations, logic_power_uw and
logic_current_ua (the typical power over 1.2 V) and stdcell_area_um2. A failed flow, or a missing,
garbled or disagreeing report, exits 1 with no figure.
Usage: python3 benches/flow.py [--reports FOLDER]  (FOLDER: a flow run's folder, read without
running the flow)
"""
import json
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SUB = os.path.join("ihp-sg13g2", "gailad_cal", "base")
CORNERS = ("slow", "fast")
VDD_TYP = 1.2                 # V, the typical corner of the power report
STOCK_ROUNDING = 0.0051       # ns: the stock report prints two decimals
NUM = r"-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"


class FlowError(Exception):
    pass


def read(path):
    if not os.path.isfile(path):
        raise FlowError("missing report %s" % path)
    with open(path) as f:
        return f.read()


def section(text, title):
    """The body of the stock report's section headed 'finish TITLE' (up to the next '=====')."""
    m = re.search(r"^finish %s\n-+\n(.*?)(?=^=====|\Z)" % re.escape(title), text, re.M | re.S)
    if not m:
        raise FlowError("the final report has no section 'finish %s'" % title)
    return m.group(1)


def parse_finish(text):
    """(worst setup slack, worst hold slack) in ns from the stock 6_finish.rpt."""
    ws = re.findall(r"^worst slack max (%s)$" % NUM, section(text, "report_worst_slack"), re.M)
    if len(ws) != 1:
        raise FlowError("expected one 'worst slack max' line, found %d" % len(ws))
    body = section(text, "report_checks -path_delay min")
    holds = re.findall(r"^\s*(%s)\s+slack \((?:MET|VIOLATED)\)\s*$" % NUM, body, re.M)
    if not holds:
        raise FlowError("no hold path with a slack in 'report_checks -path_delay min'")
    return float(ws[0]), min(float(h) for h in holds)


def parse_corners(text):
    """({(corner, 'setup'|'hold'): slack ns}, typical total power W) from 6_corners.rpt."""
    slacks = {}
    for c, kind, val in re.findall(r"^corner (\w+) (setup|hold)_slack_ns (\S+) \S+$", text, re.M):
        if c not in CORNERS:
            raise FlowError("unknown corner %s in the corner report" % c)
        if (c, kind) in slacks:
            raise FlowError("%s slack at %s given twice" % (kind, c))
        try:
            slacks[(c, kind)] = float(val)
        except ValueError:
            raise FlowError("garbled slack %r at %s" % (val, c))
    missing = [(c, k) for c in CORNERS for k in ("setup", "hold") if (c, k) not in slacks]
    if missing:
        raise FlowError("the corner report lacks %s" % ", ".join("%s %s" % m for m in missing))
    m = re.search(r"^power at typ.*\n((?:.*\n)*)", text, re.M)
    if not m:
        raise FlowError("the corner report has no typical power section")
    tot = re.findall(r"^Total\s+(%s)\s+(%s)\s+(%s)\s+(%s)\s+100\.0%%\s*$" % (NUM, NUM, NUM, NUM),
                     m.group(1), re.M)
    if len(tot) != 1:
        raise FlowError("expected one 'Total' line in the typical power report, found %d" % len(tot))
    total = float(tot[0][3])
    parts = sum(float(x) for x in tot[0][:3])
    if not total > 0 or abs(parts - total) > 0.02 * total:
        raise FlowError("the typical power's total %g W disagrees with its parts %g W" % (total, parts))
    return slacks, total


def parse_route(metrics_text, drc_text):
    """Detailed-route violations: the router's metric, checked against its violation list."""
    try:
        metrics = json.loads(metrics_text)
    except ValueError as e:
        raise FlowError("the route metrics are not JSON: %s" % e)
    n = metrics.get("detailedroute__route__drc_errors")
    if not isinstance(n, int) or n < 0:
        raise FlowError("the route metrics have no count detailedroute__route__drc_errors")
    listed = len(re.findall(r"^\s*violation type:", drc_text, re.M))
    if listed != n:
        raise FlowError("the router counts %d violations but its list holds %d" % (n, listed))
    return n


def parse_area(report_json_text):
    try:
        metrics = json.loads(report_json_text)
    except ValueError as e:
        raise FlowError("the final metrics are not JSON: %s" % e)
    a = metrics.get("finish__design__instance__area__stdcell")
    if not isinstance(a, (int, float)) or not a > 0:
        raise FlowError("the final metrics have no finish__design__instance__area__stdcell")
    return float(a)


def worst(slacks, kind, stock):
    """The worse corner's slack of one kind; it must agree with the stock report's figure."""
    w = min(slacks[(c, kind)] for c in CORNERS)
    if abs(w - stock) > STOCK_ROUNDING:
        raise FlowError("%s slack %.3f ns at the worse corner disagrees with the stock report's %.2f"
                        % (kind, w, stock))
    return w


def figures(run_dir):
    rep = os.path.join(run_dir, "reports", SUB)
    logs = os.path.join(run_dir, "logs", SUB)
    setup_stock, hold_stock = parse_finish(read(os.path.join(rep, "6_finish.rpt")))
    slacks, power = parse_corners(read(os.path.join(rep, "6_corners.rpt")))
    route = parse_route(read(os.path.join(logs, "5_2_route.json")),
                        read(os.path.join(rep, "5_route_drc.rpt")))
    area = parse_area(read(os.path.join(logs, "6_report.json")))
    out = [("setup_slack_ns", worst(slacks, "setup", setup_stock)),
           ("hold_slack_ns", worst(slacks, "hold", hold_stock))]
    for c in CORNERS:
        out += [("setup_slack_%s_ns" % c, slacks[(c, "setup")]),
                ("hold_slack_%s_ns" % c, slacks[(c, "hold")])]
    out += [("route_violations", route), ("logic_power_uw", power * 1e6),
            ("logic_current_ua", power / VDD_TYP * 1e6), ("stdcell_area_um2", area)]
    return out


def main(argv):
    try:
        if len(argv) == 2 and argv[0] == "--reports":
            run_dir = argv[1]
        elif not argv:
            base = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build")
            run_dir = os.path.join(base, "flow")
            r = subprocess.run(["bash", os.path.join(ROOT, "flow", "run.sh"), run_dir],
                               timeout=1800)
            if r.returncode != 0:
                raise FlowError("flow/run.sh failed (exit %d)" % r.returncode)
        else:
            raise FlowError("usage: flow.py [--reports FOLDER]")
        figs = figures(run_dir)
    except (FlowError, subprocess.TimeoutExpired, OSError) as e:
        print("flow.py: %s" % e, file=sys.stderr)
        return 1
    print("flow: kit's stock OpenROAD-flow-scripts, ihp-sg13g2, rtl/gailad_cal.sv, routed; "
          "slow 1.08 V 125 C and fast 1.32 V -40 C with 5 %% derate; power at typ 1.2 V 25 C; "
          "reports in %s" % run_dir)
    for name, val in figs:
        print("%s = %s" % (name, val if isinstance(val, int) else "%.4g" % val))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
