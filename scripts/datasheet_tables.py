#!/usr/bin/env python3
"""Generator of the datasheet's figure tables (docs/datasheet.md).

    python3 scripts/datasheet_tables.py SIGNOFF_DIR LABEL [--doc PATH]

SIGNOFF_DIR is the folder that `signoff run` leaves its outputs in (build/signoff after
`make signoff`); it must hold gailad/ (signoff/gailad.toml) and gailad_integ1/
(signoff/gailad_integ1.toml). LABEL names that run in the datasheet, for example
"CI run of commit abc1234, 2026-12-25". The script rewrites every block of docs/datasheet.md
between `<!-- tables:NAME begin -->` and `<!-- tables:NAME end -->`, and nothing else.

What it reads, and only that:
- gailad/report.json and gailad_integ1/report.json: verdicts, each row's status and text, the
  pending reasons, notes, DRC, LVS, extraction and the planted faults;
- gailad/spec/values.csv and gailad_integ1/spec/values.csv: every figure that signoff judged;
- the run folders gailad/spec/BENCH/WHERE/: cells.spice (whether the drawn INTEG1's extraction
  stood in its schematic) and the lines "name = number" that the bench printed (post.log,
  command.log, run.log). Those give the figures that signoff does not judge but the datasheet
  shows beside them (offset before calibration at the nominal corners, each sample of a row that
  was not judged, the noise terms, the supply in each mode, the trim span in the whole bench), and
  the figures of a row whose other runs stopped (marked as such in the tables).

Every status word comes from the report; this script judges nothing. Limits and units come from
signoff/gailad.limits.toml, signoff/gailad.toml and signoff/gailad_integ1.limits.toml.

A missing file, a figure that is neither in the outputs nor explained by the report (a row that
passed but has no value, a run folder without its printed figure and without a failed item), an
unreadable report or values file, or a marker missing from the datasheet: the script prints why,
exits 1 and writes nothing.
"""
import argparse
import csv
import json
import math
import os
import re
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GENERATOR = "scripts/datasheet_tables.py"
VERDICTS = ("PASS", "OPEN", "FAIL", "PARTIAL", "ERROR")
STATUSES = ("pass", "fail", "error", "n/a")
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
PRINTED = re.compile(r"^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
NUMBER = re.compile(r"^[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?$")
MINUS = "\u2212"

# section 6: the electrical characteristics, in the order printed
CORNER_ROWS = [
    ("gain_100k", "gain at 100 kHz less its design value"),
    ("gain_500k", "gain at 500 kHz less its design value"),
    ("atten_2mhz", "attenuation at 2 MHz below the DC gain"),
    ("function", "gain at 100 kHz after calibration, less its design value"),
    ("offset_after", "output offset after calibration, magnitude"),
    ("dm_phase_margin", "DM phase margin, lowest of the OTAs, DAC servo, bandgap"),
    ("cm_phase_margin", "CM phase margin, lowest of the three CMFB loops"),
    ("startup", "bias and bandgap start-up, 1 \u00b5s and 1 ms ramps"),
    ("trim_span", "trim reach from mid-code at OUT (project's row)"),
    ("trim_lsb", "trim step at OUT (project's row)"),
    ("trim_supply_shift", "OUT move for a VDD step at full code (project's row)"),
    ("noise", "output noise DC to 1 MHz, estimate (section 8)"),
    ("supply", "supply current, both rails (section 9)"),
]
# number format by unit; signed units print their sign
# decimals by unit; a figure whose row has a lower and an upper limit (an error) prints its sign
FORMATS = {"dB": 3, "mV": 3, "deg": 1, "us": 2, "cycles": 0, "uVrms": 1, "mA": 3, "uA": 1, "%": 3, "count": 0, "ns": 3}
UNIT_WORDS = {"us": "\u00b5s", "uVrms": "\u00b5Vrms", "uA": "\u00b5A", "deg": "\u00b0", "um2": "\u00b5m\u00b2"}


class TableError(Exception):
    """The outputs cannot give a table: missing, garbled or unexplained."""


def num(value, unit, signed=False):
    """A figure in the datasheet's digits; signed figures carry + or the minus sign."""
    if unit not in FORMATS:
        raise TableError("no number format for unit %r" % unit)
    fmt = "%%%s.%df" % ("+" if signed else "", FORMATS[unit])
    text = fmt % value
    if signed and text.lstrip("+-").strip("0.") == "":
        text = "%%.%df" % FORMATS[unit] % abs(value)
    return text.replace("-", MINUS)


def signed(r):
    """A row with both limits (an error about zero), or a slack (ns), prints its sign."""
    return (r.get("min") is not None and r.get("max") is not None) or r.get("unit") == "ns"


def unit_word(unit):
    return UNIT_WORDS.get(unit, unit)


# ---- reading ----------------------------------------------------------------------------------

def read_json(path):
    if not os.path.isfile(path):
        raise TableError("%s: missing" % path)
    try:
        with open(path) as f:
            report = json.load(f)
    except (OSError, ValueError) as e:
        raise TableError("%s: not a JSON report (%s)" % (path, e))
    if not isinstance(report, dict) or report.get("verdict") not in VERDICTS or not isinstance(report.get("checks"), dict):
        raise TableError("%s: no verdict or no checks" % path)
    for name, check in report["checks"].items():
        if not isinstance(check, dict) or check.get("status") not in STATUSES or not isinstance(check.get("items"), list) \
                or not isinstance(check.get("notes", []), list):
            raise TableError("%s: check %s is garbled" % (path, name))
        for item in check["items"]:
            if not isinstance(item, dict) or not isinstance(item.get("name"), str) \
                    or item.get("status") not in STATUSES or not isinstance(item.get("text"), str):
                raise TableError("%s: an item of check %s is garbled" % (path, name))
    if not isinstance(report.get("figures", {}), dict):
        raise TableError("%s: figures are garbled" % path)
    return report


def read_values(path):
    """{(row, where): (value, unit, netlist)} from signoff's spec/values.csv."""
    if not os.path.isfile(path):
        raise TableError("%s: missing" % path)
    with open(path, newline="") as f:
        rows = list(csv.reader(f))
    if not rows or rows[0] != VALUES_HEADER:
        raise TableError("%s: header is not %s" % (path, ",".join(VALUES_HEADER)))
    values = {}
    for n, r in enumerate(rows[1:], 2):
        if len(r) != 5 or not NUMBER.match(r[2]) or not math.isfinite(float(r[2])) or r[4] not in ("schematic", "layout", "configured"):
            raise TableError("%s line %d: garbled (%s)" % (path, n, ",".join(r)))
        if (r[0], r[1]) in values and values[(r[0], r[1])][0] != float(r[2]):
            raise TableError("%s line %d: %s at %s given twice" % (path, n, r[0], r[1]))
        values[(r[0], r[1])] = (float(r[2]), r[3], r[4])
    return values


def read_printed(folder):
    """{name: value} of the 'name = number' lines a run printed (post.log, command.log, run.log)."""
    out = {}
    for log in ("run.log", "command.log", "post.log"):
        path = os.path.join(folder, log)
        if not os.path.isfile(path):
            continue
        with open(path, errors="replace") as f:
            for line in f:
                m = PRINTED.match(line)
                if m:
                    v = float(m.group(2))
                    if not math.isfinite(v):
                        raise TableError("%s: %s is not finite" % (path, m.group(1)))
                    out.setdefault(m.group(1), v)
    return out


def stop_reason(folder):
    """The line of a run's log that says why it stopped, or ''."""
    for log in ("run.log", "command.log", "post.log"):
        path = os.path.join(folder, log)
        if os.path.isfile(path):
            with open(path, errors="replace") as f:
                for line in f:
                    m = re.search(r"Timestep too small; time = (\S+?),", line)
                    if m and NUMBER.match(m.group(1)):
                        return "stopped at %.3g \u00b5s (timestep too small)" % (float(m.group(1)) * 1e6)
            with open(path, errors="replace") as f:
                for line in f:
                    if re.match(r"\s*(Error|error|Traceback)", line):
                        return "stopped: %s" % line.strip()[:80]
    return ""


def load_limits():
    rows, corners = {}, []
    for name in ("signoff/gailad.limits.toml", "signoff/gailad.toml", "signoff/gailad_integ1.limits.toml"):
        path = os.path.join(ROOT, name)
        try:
            with open(path, "rb") as f:
                conf = tomllib.load(f)
        except (OSError, tomllib.TOMLDecodeError) as e:
            raise TableError("%s: %s" % (path, e))
        if name.startswith("signoff/gailad.limits"):
            corners = [c["name"] for c in conf.get("corner", [])]
        for r in conf.get("spec", []):
            rows[r["name"]] = r
    if not corners:
        raise TableError("signoff/gailad.limits.toml: no corners")
    return rows, corners


def limit_text(r):
    unit = unit_word(r.get("unit", ""))
    unit = unit if unit == "\u00b0" else " " + unit
    lo, hi = r.get("min"), r.get("max")
    if lo is not None and hi is not None and lo == -hi:
        return "\u00b1%g%s" % (hi, unit)
    parts = []
    if lo is not None:
        parts.append("\u2265 %g" % lo)
    if hi is not None:
        parts.append("\u2264 %g" % hi)
    return (", ".join(parts) + unit).replace("-", MINUS)


# ---- one sign-off run --------------------------------------------------------------------------

class Cell:
    def __init__(self, value=None, source="", why="", logged=False, folder=""):
        self.value, self.source, self.why, self.logged, self.folder = value, source, why, logged, folder


class Run:
    def __init__(self, top, limits, corners):
        self.top = top
        self.base = os.path.abspath(os.path.dirname(top)) + os.sep
        self.limits, self.corners = limits, corners
        self.report = read_json(os.path.join(top, "report.json"))
        self.values = read_values(os.path.join(top, "spec", "values.csv"))
        spec = self.report["checks"].get("spec")
        if spec is None:
            raise TableError("%s: the report has no spec check" % os.path.join(top, "report.json"))
        self.items = {i["name"]: i for i in spec["items"]}
        self.notes = spec.get("notes", [])
        self._printed = {}

    # where the row's runs are
    def wheres(self, row):
        r = self.limits[row]
        if r.get("samples"):
            return ["%s sample %d" % (self.corners[0], k + 1) for k in range(r["samples"])]
        return list(r.get("corners", self.corners))

    def folder(self, bench, where):
        return os.path.join(self.top, "spec", bench, where.replace(" ", "_"))

    def printed(self, bench, where):
        key = (bench, where)
        if key not in self._printed:
            self._printed[key] = read_printed(self.folder(bench, where))
        return self._printed[key]

    def source(self, bench, where, netlist):
        """'schematic', 'schematic, INTEG1 extracted', 'extracted' or 'RTL', from the run's own files."""
        if netlist == "layout":
            return "extracted"
        if netlist == "configured":
            return "RTL" if bench == "logic" else "configured netlist"
        path = os.path.join(self.folder(bench, where), "cells.spice")
        if not os.path.isfile(path):
            raise TableError("%s: missing (which netlists the run used)" % path)
        with open(path, errors="replace") as f:
            head = f.read(20000)
        return "schematic, INTEG1 extracted" if re.search(r"(?m)^\* gailad_integ1, extracted", head) else "schematic"

    def clean(self, text):
        """A report's text with the run's own folder written as build/signoff/."""
        return text.replace(self.base, "build/signoff/")

    def status(self, row):
        """(word, text, pending) of a row from the report."""
        item = self.items.get(row)
        if item is not None:
            word = {"pass": "met", "fail": "not met", "error": "not judged", "n/a": "n/a"}[item["status"]]
            if item["status"] == "fail" and item["text"].startswith("there is no [[bench]] named"):
                word = "not met: not yet run"
            return word, self.clean(item["text"]), self.clean(item.get("pending", ""))
        for note in self.notes:
            m = re.match(r"stretch row %s, ([^:]+): (.*)$" % re.escape(row), note)
            if m:
                return "printed (stretch): " + m.group(1), self.clean(m.group(2)), ""
        return None, "", ""

    def cell(self, row, where):
        r = self.limits[row]
        bench, name = r["figure"].split(".", 1)
        if (row, where) in self.values:
            value, _, netlist = self.values[(row, where)]
            return Cell(value, self.source(bench, where, netlist))
        word, text, _ = self.status(row)
        if word is None:
            raise TableError("%s at %s: no value in spec/values.csv and no item or note in the report" % (row, where))
        if word == "met" or word.startswith("printed (stretch): met"):
            raise TableError("%s at %s: the report says met but spec/values.csv has no value" % (row, where))
        folder = self.folder(bench, where)
        if not os.path.isdir(folder):
            return Cell(why="not run: " + text)
        got = self.printed(bench, where)
        if name in got:
            return Cell(got[name], self.source(bench, where, "schematic"), logged=True, folder=folder)
        return Cell(why=stop_reason(folder) or "no value printed", folder=folder)

    def extra(self, bench, where, name):
        """A figure the bench printed beside its judged ones (never judged by signoff)."""
        got = self.printed(bench, where)
        if name not in got:
            raise TableError("%s: no line '%s = number'" % (self.folder(bench, where), name))
        return got[name]


# ---- tables -----------------------------------------------------------------------------------

def rel(path, top):
    return os.path.relpath(path, os.path.dirname(top))


class Notes:
    """Numbered notes under a table."""

    def __init__(self):
        self.lines = []

    def add(self, text):
        if text not in self.lines:
            self.lines.append(text)
        return "[%d]" % (self.lines.index(text) + 1)

    def render(self):
        return ["", *["[%d] %s" % (k + 1, t) for k, t in enumerate(self.lines)]] if self.lines else []


def show(cell, unit, notes, run, sign=False):
    if cell.value is None:
        if cell.why.startswith("not run: "):
            return "not yet run " + notes.add(cell.why[len("not run: "):].rstrip(".") + ".")
        return "no value " + notes.add("%s (%s)." % (cell.why, rel(cell.folder, run.top)) if cell.folder else cell.why)
    text = num(cell.value, unit, sign)
    if cell.logged:
        text += " " + notes.add("Read from the run's own log; signoff did not judge the row, as another of its runs gave no value.")
    return text


def status_text(run, row, notes):
    word, text, pending = run.status(row)
    if word == "met":
        return "met"
    if word is None:
        raise TableError("%s: no item or note in the report" % row)
    out = word + " " + notes.add("%s: %s" % (row, text))
    if pending:
        out += ", pending " + notes.add("signoff/pending as that run read it, %s: %s" % (row, pending))
    return out


def table_corners(run, label):
    notes = Notes()
    c = run.corners
    lines = ["| characteristic | limit | %s | bench | source | status |" % " | ".join(c), "|---" * (len(c) + 5) + "|"]
    for row, words in CORNER_ROWS:
        r = run.limits[row]
        bench = r["figure"].split(".")[0]
        unit = r.get("unit", "")
        cells, sources = [], []
        for corner in c:
            if corner in run.wheres(row):
                cell = run.cell(row, corner)
                cells.append(show(cell, unit, notes, run, signed(r)))
                if cell.source:
                    sources.append(cell.source)
            else:
                cells.append("\u2014")
        source = "; ".join(dict.fromkeys(sources)) or "\u2014"
        lines.append("| %s (%s) | %s | %s | %s | %s | %s |" % (words, unit_word(unit), limit_text(r), " | ".join(cells), bench, source,
                                                             status_text(run, row, notes)))
    lines += notes.render()
    return lines


def table_timing(run, label):
    notes = Notes()
    r = run.limits["cal_cycles"]
    lines = ["| figure | limit | %s | source | status |" % " | ".join(run.corners), "|---" * (len(run.corners) + 4) + "|"]
    cells, sources = [], []
    for corner in run.corners:
        cell = run.cell("cal_cycles", corner)
        cells.append(show(cell, "cycles", notes, run))
        sources.append(cell.source)
    lines.append("| CLK cycles from RST_N rising to DONE (whole) | %s | %s | %s | %s |" % (
        limit_text(r), " | ".join(cells), "; ".join(dict.fromkeys(s for s in sources if s)) or "\u2014",
        status_text(run, "cal_cycles", notes)))
    for what, name, fmt in (("final trim code", "final_code", "%.0f"), ("ERR", "err", "%.0f")):
        vals = []
        for corner in run.corners:
            got = run.printed("whole", corner)
            vals.append(fmt % got[name] if name in got else "no value")
        lines.append("| %s (whole, printed, not a row) | \u2014 | %s | as above | printed |" % (what, " | ".join(vals)))
    for row, words in (("logic_reset", "outputs unknown after reset, Icarus (logic)"),
                       ("logic_bench", "failed checks of the self-checking logic bench (logic)")):
        r = run.limits[row]
        cell = run.cell(row, "tt")
        lines.append("| %s | %s | %s | %s | %s |" % (words, limit_text(r), show(cell, "count", notes, run),
                                                      " | ".join("\u2014" for _ in run.corners[1:]),
                                                      (cell.source or "\u2014") + " | " + status_text(run, row, notes)))
    lines += notes.render()
    return lines


def table_offset(run, label):
    notes = Notes()
    after, before = run.limits["offset_after_mismatch"], run.limits["offset_before"]
    wheres = run.wheres("offset_after_mismatch")
    if wheres != run.wheres("offset_before"):
        raise TableError("offset_after_mismatch and offset_before name different samples")
    lines = ["| sample (fixed seed, %s) | offset before (mV) | offset after (mV) | final code | source |" % run.corners[0],
             "|---|---|---|---|---|"]
    got_after, got_before = [], []
    for where in wheres:
        ca, cb = run.cell("offset_after_mismatch", where), run.cell("offset_before", where)
        printed = run.printed("whole", where) if os.path.isdir(run.folder("whole", where)) else {}
        code = "%.0f" % printed["final_code"] if "final_code" in printed and ca.value is not None else "\u2014"
        lines.append("| %s | %s | %s | %s | %s |" % (where.split("sample ")[-1], show(cb, "mV", notes, run), show(ca, "mV", notes, run),
                                                     code, ca.source or cb.source or "\u2014"))
        if ca.value is not None:
            got_after.append((ca.value, where))
        if cb.value is not None:
            got_before.append((cb.value, where))
    lines.append("")
    ran = len(got_after)
    if ran:
        wa, wb = worst(got_after), worst(got_before)
        lines.append("Over the %d of %d samples that gave a value: after calibration at most %s mV (sample %s; limit %s), "
                     "before calibration at most %s mV (sample %s; stretch limit %s)." % (
                         ran, len(wheres), num(wa[0], "mV"), wa[1].split("sample ")[-1], limit_text(after),
                         num(wb[0], "mV"), wb[1].split("sample ")[-1], limit_text(before)))
    else:
        lines.append("No sample gave a value.")
    lines.append("Row offset_after_mismatch: %s. Row offset_before: %s." % (
        status_text(run, "offset_after_mismatch", notes), status_text(run, "offset_before", notes)))
    nominal = ["%s %s" % (corner, num(run.extra("whole", corner, "offset_before_mv"), "mV")) for corner in run.corners]
    lines.append("Offset before calibration at the nominal corners (printed by the whole bench beside offset_after, "
                 "not judged): %s mV." % ", ".join(nominal))
    lines += notes.render()
    return lines


def worst(pairs):
    """The largest magnitude; the first of equals."""
    best = None
    for value, where in pairs:
        if best is None or abs(value) > abs(best[0]):
            best = (value, where)
    return best


def table_noise(run, label):
    notes = Notes()
    cell = run.cell("noise", "tt")
    lines = ["| term at OUT, DC to 1 MHz, tt (noise) | \u00b5Vrms |", "|---|---|"]
    if cell.value is None:
        lines.append("| total | %s |" % show(cell, "uVrms", notes, run))
    else:
        for words, name in (("kT/C of every sampling capacitor", "ktc_uvrms"), ("OTA1 and OTA2", "ota12_uvrms"),
                            ("OTA3 (hold phase read at OUT)", "ota3_uvrms"), ("all three OTAs", "ota_uvrms"),
                            ("trim DAC current noise", "dac_uvrms")):
            lines.append("| %s | %s |" % (words, num(run.extra("noise", "tt", name), "uVrms")))
        lines.append("| **total (root sum of squares), limit %s** | **%s** |" % (limit_text(run.limits["noise"]), num(cell.value, "uVrms")))
    lines.append("")
    lines.append("Source: %s; status: %s." % (cell.source or "\u2014", status_text(run, "noise", notes)))
    lines += notes.render()
    return lines


def table_supply(run, label):
    notes = Notes()
    cell = run.cell("supply", "tt")
    lines = ["| figure, tt (whole) | mA |", "|---|---|"]
    lines.append("| calibrating (2 \u00b5s after RST_N rises to 1 \u00b5s before DONE) | %s |" % num(run.extra("whole", "tt", "idd_cal_ma"), "mA"))
    lines.append("| running (after DONE, passing the 100 kHz tone) | %s |" % num(run.extra("whole", "tt", "idd_run_ma"), "mA"))
    lines.append("| **row supply: the larger, VDD and VDDH together, limit %s** | **%s** |" % (limit_text(run.limits["supply"]),
                                                                                          show(cell, "mA", notes, run)))
    lines.append("")
    lines.append("Source: %s; status: %s." % (cell.source or "\u2014", status_text(run, "supply", notes)))
    flow = os.path.join(run.top, "spec", "flow")
    if os.path.isdir(flow):
        got = run.printed("flow", "tt")
        if "logic_current_ua" not in got:
            raise TableError("%s: the flow ran but printed no 'logic_current_ua = number'" % run.folder("flow", "tt"))
        lines.append("The logic's share (flow power report, not in the figure above): %s \u00b5A." % num(got["logic_current_ua"], "uA"))
    else:
        lines.append("The logic's share: not yet run (the run has no flow bench; the logic is not transistors in ngspice, "
                     "so the figure above does not hold it).")
    flow_rows = []
    for row in ("flow_setup", "flow_hold", "flow_route"):
        c = run.cell(row, "tt")
        flow_rows.append("%s %s (%s)" % (row, show(c, run.limits[row].get("unit", ""), notes, run, signed(run.limits[row])),
                                         status_text(run, row, notes)))
    lines.append("The logic through the kit's OpenROAD flow: %s." % "; ".join(flow_rows))
    lines += notes.render()
    return lines


def table_integ1(integ, label):
    notes = Notes()
    rep = integ.report
    checks = rep["checks"]
    for name in ("drc", "lvs", "pex", "spec"):
        if name not in checks:
            raise TableError("%s: the report has no %s check" % (os.path.join(integ.top, "report.json"), name))
    area = rep.get("figures", {}).get("gailad_integ1.area_um2")
    if not isinstance(area, (int, float)):
        raise TableError("%s: no figure gailad_integ1.area_um2" % os.path.join(integ.top, "report.json"))

    def item_text(check):
        its = [i for i in checks[check]["items"] if i["name"] == "gailad_integ1"]
        if len(its) != 1:
            raise TableError("%s: check %s has no item gailad_integ1" % (os.path.join(integ.top, "report.json"), check))
        return "%s (%s)" % (its[0]["text"], {"pass": "pass", "fail": "FAIL", "error": "ERROR", "n/a": "n/a"}[its[0]["status"]])

    lines = ["| figure | value | source |", "|---|---|---|",
             "| area (bounding box) | %s \u00b5m\u00b2 | GDS from layout/gailad_integ1.py |" % ("{:,.0f}".format(area)),
             "| DRC | %s | signoff drc |" % item_text("drc"),
             "| LVS | %s | signoff lvs |" % item_text("lvs"),
             "| extraction | %s | signoff pex |" % item_text("pex")]
    r = integ.limits["integ1_transfer"]
    cells = [show(integ.cell("integ1_transfer", c), "%", notes, integ, True) for c in integ.corners]
    lines.append("| transfer coefficient less 5/16 (integ1), %s; limit %s | %s | %s |" % (
        ", ".join(integ.corners), limit_text(r), ", ".join(cells),
        "; ".join(dict.fromkeys(integ.cell("integ1_transfer", c).source for c in integ.corners if integ.cell("integ1_transfer", c).source))))
    for fault in checks.get("faults", {}).get("items", []):
        lines.append("| planted fault %s | %s: %s | signoff faults |" % (fault["name"], {"pass": "caught", "fail": "NOT caught"}.get(
            fault["status"], fault["status"]), fault["text"].replace("|", "/")))
    lines.append("")
    lines.append("Row integ1_transfer: %s. Verdict of signoff/gailad_integ1.toml in this run: SIGNOFF %s." % (
        status_text(integ, "integ1_transfer", notes), rep["verdict"]))
    lines += notes.render()
    return lines


def table_model(run, label):
    notes = Notes()
    lines = ["| figure | limit | %s | status |" % " | ".join(run.corners), "|---" * (len(run.corners) + 3) + "|"]
    for row, words in (("model_agreement", "model less transistors, gain at 500 kHz, magnitude (model)"),
                       ("sfdr", "SFDR, 0.6 Vpp diff. 100 kHz tone, on the model (stretch)")):
        r = run.limits[row]
        cells = []
        for corner in run.corners:
            if corner in run.wheres(row):
                cells.append(show(run.cell(row, corner), r.get("unit", ""), notes, run, signed(r)))
            else:
                cells.append("\u2014")
        lines.append("| %s | %s | %s | %s |" % (words, limit_text(r), " | ".join(cells), status_text(run, row, notes)))
    lines += notes.render()
    return lines


def table_run(run, integ, label):
    lines = ["The tables of sections 5 to 11 read that run's build/signoff/gailad/report.json, spec/values.csv "
             "and the run folders under spec/, and build/signoff/gailad_integ1/report.json and spec/values.csv. "
             "Do not edit them by hand; the generator rewrites everything between the `tables:` markers.", "",
             "Verdicts of that run: signoff/gailad.toml SIGNOFF %s; signoff/gailad_integ1.toml SIGNOFF %s." % (
                 run.report["verdict"], integ.report["verdict"])]
    unlisted = []
    for top, rep in ((run, run.report), (integ, integ.report)):
        for cname, check in rep["checks"].items():
            for item in check["items"]:
                if item["status"] in ("fail", "error") and not item.get("pending"):
                    unlisted.append("%s %s:%s (%s): %s" % (rep["name"], cname, item["name"], item["status"], top.clean(item["text"])))
            if check["status"] in ("fail", "error") and not check["items"]:
                unlisted.append("%s %s (%s): %s" % (rep["name"], cname, check["status"], "; ".join(check.get("notes", [])) or "no item"))
    if unlisted:
        lines.append("")
        lines.append("Failures of that run that are not on the pending list:")
        lines.append("")
        lines += ["- " + u.replace("|", "/") for u in unlisted]
    return lines


TABLES = {
    "run": lambda run, integ, label: table_run(run, integ, label),
    "timing": lambda run, integ, label: table_timing(run, label),
    "corners": lambda run, integ, label: table_corners(run, label),
    "offset": lambda run, integ, label: table_offset(run, label),
    "noise": lambda run, integ, label: table_noise(run, label),
    "supply": lambda run, integ, label: table_supply(run, label),
    "integ1": lambda run, integ, label: table_integ1(integ, label),
    "model": lambda run, integ, label: table_model(run, label),
}


def rewrite(doc_text, blocks, label):
    out = doc_text
    for name, lines in blocks.items():
        begin, end = "<!-- tables:%s begin -->" % name, "<!-- tables:%s end -->" % name
        if out.count(begin) != 1 or out.count(end) != 1 or out.index(begin) > out.index(end):
            raise TableError("the datasheet needs exactly one '%s' before one '%s'" % (begin, end))
        head, rest = out.split(begin)
        _, tail = rest.split(end)
        body = "\n".join(["", "<!-- generated by %s; do not edit -->" % GENERATOR,
                          "*Generated by `%s` from the %s.*" % (GENERATOR, label), "", *lines, ""])
        out = head + begin + body + "\n" + end + tail
    left = set(re.findall(r"<!-- tables:(\w+) begin -->", out)) - set(blocks)
    if left:
        raise TableError("the datasheet has blocks this generator does not make: %s" % ", ".join(sorted(left)))
    return out


def make(signoff_dir, label, doc):
    limits, corners = load_limits()
    run = Run(os.path.join(signoff_dir, "gailad"), limits, corners)
    integ = Run(os.path.join(signoff_dir, "gailad_integ1"), limits, corners)
    if run.report.get("name") != "gailad" or integ.report.get("name") != "gailad_integ1":
        raise TableError("%s: reports of gailad and gailad_integ1 expected" % signoff_dir)
    blocks = {name: fn(run, integ, label) for name, fn in TABLES.items()}
    if not os.path.isfile(doc):
        raise TableError("%s: missing" % doc)
    with open(doc) as f:
        text = f.read()
    new = rewrite(text, blocks, label)
    tmp = doc + ".tmp"
    with open(tmp, "w") as f:
        f.write(new)
    os.replace(tmp, doc)


def main(argv):
    p = argparse.ArgumentParser(description="Rewrite the datasheet's figure tables from a sign-off run.")
    p.add_argument("signoff_dir", help="folder holding gailad/ and gailad_integ1/ (build/signoff)")
    p.add_argument("label", help='the run, as the datasheet names it, e.g. "CI run of commit abc1234"')
    p.add_argument("--doc", default=os.path.join(ROOT, "docs", "datasheet.md"))
    a = p.parse_args(argv)
    if not a.label.strip():
        print("datasheet_tables.py: the run label is empty", file=sys.stderr)
        return 1
    try:
        make(a.signoff_dir, a.label.strip(), a.doc)
    except TableError as e:
        print("datasheet_tables.py: %s; nothing written" % e, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
